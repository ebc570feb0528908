/* Written by opwear derive tt_025C_1v80 tt_025C_1v80_aged.toml; do not edit. */
/* Kit corner tt_025C_1v80. */
/* BTI stress of 3.15576e+08 s (10 years of 365.25 days) at 25 C, by the charge-trapping method. */
/* Duty factors (share of the stress time held low) of sky130_fd_sc_hd__lpflow_clkinvkapwr_8: A 0.5 */
/* Duty factors (share of the stress time held low) of sky130_fd_sc_hd__lpflow_inputiso0n_1: A 0.5 SLEEP_B 0.5 */
/* Internal duty factors follow from these through each cell's logic, as the shift tables list. */
/* nmos: N_ot 200 /um2, eta0 0.25 mV um2, sigma0 10 mV; pmos: N_ot 200 /um2, eta0 0.25 mV um2, sigma0 10 mV. */
/* N_ot and eta0 are stated assumptions, not sky130 data. */
/* Trap time constants in decades of seconds: log10 tau_e,relax uniform on [1, 10], log10 tau_c,relax uniform on [9, 15], log10 tau_c,stress = log10 tau_e,relax + log10 0.1 + u, log10 tau_e,stress = log10 tau_e,relax + log10 100 + v, u and v independent and uniform on [-1, 1]. */
/* A stacked device is taken as stressed whenever its gate is at the stressing level. */
/* Left out: sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A->Y left out, its sigma misses the Monte Carlo check: rise_transition at 0.651 ns and 195 fF (least sigma against its neighbours) written 0.08253 ps against 0.06023 ps, simultaneous interval [0.04807, 0.07202]; fall_transition at 0.0531 ns and 13.8 fF (least sigma against its neighbours) written 0.00562 ps against 0.00707 ps, simultaneous interval [0.00573, 0.00845] */
/* Left out: cell sky130_fd_sc_hd__lpflow_clkinvkapwr_8, as every arc of it is. */
library ("opwear_sky130_fd_sc_hd__tt_025C_1v80_aged") {
    define(def_sim_opt, library, string);
    define(default_arc_mode, library, string);
    define(default_constraint_arc_mode, library, string);
    define(driver_model, library, string);
    define(leakage_sim_opt, library, string);
    define(min_pulse_width_mode, library, string);
    define(simulator, library, string);
    define(switching_power_split_model, library, string);
    define(sim_opt, timing, string);
    define(violation_delay_degrade_pct, timing, string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    lu_table_template ("del_1_9_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0n_1") {
        area : 6.256;
        cell_footprint : "sky130_fd_sc_hd__inputiso0n";
        is_isolation_cell : "true";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0009385977201;
            fall_capacitance : 0.0009023850755;
            capacitance : 0.0009204913978;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
            clock : "false";
        }
        pin ("SLEEP_B") {
            direction : "input";
            rise_capacitance : 0.0009595945552;
            fall_capacitance : 0.0009097459777;
            capacitance : 0.0009346702665;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
            clock : "false";
        }
        pin ("X") {
            direction : "output";
            function : "SLEEP_B&A";
            max_transition : 1.5;
            max_capacitance : 0.158396;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.05639903711, 0.05987002154, 0.06496599162, 0.07247618347, 0.08370835887, 0.12773177, 0.2389443907, 0.527416062, 1.279730931", \
                        "0.06092704311, 0.06439673602, 0.06948767384, 0.07698519017, 0.08819712289, 0.1322143786, 0.2434755983, 0.5319921232, 1.284426822", \
                        "0.07176226411, 0.07520563499, 0.08025543151, 0.08769296714, 0.09883245963, 0.1427794153, 0.2541711841, 0.5428289556, 1.295437846", \
                        "0.09335760844, 0.09691276694, 0.1021122073, 0.1097825399, 0.1209721913, 0.1648882814, 0.2763901722, 0.5652676862, 1.318009135", \
                        "0.1236150432, 0.1274287096, 0.1328788688, 0.1407077336, 0.1521802575, 0.1966618416, 0.3087601005, 0.5977488231, 1.350649432", \
                        "0.1410560404, 0.1452742466, 0.151117677, 0.1592812533, 0.1709827401, 0.2154269747, 0.3276841655, 0.6170325103, 1.369979026", \
                        "0.1579676602, 0.1628611128, 0.1694895489, 0.1783781617, 0.1906090029, 0.2353038099, 0.3470757679, 0.6371562412, 1.390100826", \
                        "0.1713981381, 0.1771657498, 0.1849287245, 0.1951368114, 0.2085362291, 0.2541346272, 0.365448236, 0.6552825017, 1.408852119", \
                        "0.1764350642, 0.1832791195, 0.1924708445, 0.2044821687, 0.2199317463, 0.267979979, 0.3789393181, 0.6681110709, 1.422363796");
                }
                ocv_sigma_cell_rise ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.0009135504114, 0.0009496893136, 0.001006322152, 0.0010990347, 0.001258832823, 0.002033586853, 0.004249406238, 0.01018389303, 0.02576417854", \
                        "0.001005050592, 0.001038422312, 0.001091357173, 0.001178761042, 0.00133030825, 0.002079558991, 0.004272288755, 0.01019400006, 0.02576856161", \
                        "0.001245291353, 0.001275652697, 0.00132240568, 0.001397961366, 0.001528631755, 0.002208326288, 0.004335165285, 0.01022124016, 0.02578283603", \
                        "0.002397621239, 0.002411368727, 0.002450979943, 0.002445155826, 0.002498596818, 0.002959925709, 0.004780486328, 0.01044132105, 0.02589449392", \
                        "0.005320106014, 0.005325366519, 0.005335214072, 0.005353689221, 0.00539025978, 0.005639219241, 0.006748193924, 0.01152593765, 0.02640731126", \
                        "0.007969158022, 0.007972653657, 0.007979189289, 0.007991677684, 0.008016341662, 0.008185511385, 0.00905903386, 0.01299606731, 0.0271235161", \
                        "0.01190445517, 0.01191089529, 0.01191950357, 0.01193155871, 0.01195072129, 0.01206639235, 0.01267954462, 0.01576234597, 0.02860405512", \
                        "0.01769589452, 0.01771004322, 0.01772823084, 0.01775063349, 0.01777691383, 0.01786486496, 0.01828728746, 0.02063311813, 0.03157014154", \
                        "0.02615918503, 0.02618586113, 0.02622062141, 0.02626384857, 0.02631507421, 0.02642043407, 0.02670357492, 0.02837739852, 0.03716368814");
                }
                cell_fall ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.08015645751, 0.08293281998, 0.08680147074, 0.09210299058, 0.09932419474, 0.1231875596, 0.1744882105, 0.3012364871, 0.6307103722", \
                        "0.08511828668, 0.08788042835, 0.09173305259, 0.09702018824, 0.1042323938, 0.1280986348, 0.1794114912, 0.3062066479, 0.6356972128", \
                        "0.09829328152, 0.1010443841, 0.1048786693, 0.1101383895, 0.1173214012, 0.1411665403, 0.1924941973, 0.3193138404, 0.6488918127", \
                        "0.1312801985, 0.1340138143, 0.1378207691, 0.143046555, 0.150200389, 0.1740529684, 0.2254495896, 0.3523339005, 0.6820331891", \
                        "0.2023868571, 0.2054954389, 0.209739528, 0.2154335803, 0.2230638064, 0.2478695478, 0.299624275, 0.4265760727, 0.7563059196", \
                        "0.254717779, 0.2582918837, 0.2631357966, 0.2695433772, 0.2779294683, 0.3041506939, 0.3573512214, 0.4845134269, 0.8141623917", \
                        "0.3217608652, 0.3259252174, 0.3315495606, 0.3389401484, 0.3484784473, 0.3769559737, 0.4316914313, 0.5599013591, 0.8893362391", \
                        "0.4075901055, 0.4124679382, 0.4190477158, 0.4276684748, 0.4387240672, 0.4706803732, 0.5279160497, 0.6565843428, 0.9866740521", \
                        "0.5179197899, 0.5236245621, 0.5313281315, 0.5414158775, 0.5543197765, 0.5910407261, 0.6523971597, 0.7822631415, 1.11236728");
                }
                ocv_sigma_cell_fall ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.002135755259, 0.00217318659, 0.002222457153, 0.002286634157, 0.00237162961, 0.00264748064, 0.003305081523, 0.005462144132, 0.01200562128", \
                        "0.002194998832, 0.002232074937, 0.002280994579, 0.002344645968, 0.002428882434, 0.002701753997, 0.003350940957, 0.005490839267, 0.01201906037", \
                        "0.002377230755, 0.002414524488, 0.002463705257, 0.002527028534, 0.002609375152, 0.002871955783, 0.003493732708, 0.005579668332, 0.01206063003", \
                        "0.002887860847, 0.002926125781, 0.002975398677, 0.003036757459, 0.003113689349, 0.003350476993, 0.003905874328, 0.005847086662, 0.0121857038", \
                        "0.005411756339, 0.0054121215, 0.005413838719, 0.005419118204, 0.005432815622, 0.005471022204, 0.005811927986, 0.007312596669, 0.01302227896", \
                        "0.008037946624, 0.008038243009, 0.008039643746, 0.008042547454, 0.008050358128, 0.008107199208, 0.008336369749, 0.009411013123, 0.01438014205", \
                        "0.01189662298, 0.01190104738, 0.01190638068, 0.01191320174, 0.01192301957, 0.0119704753, 0.01214785992, 0.01293460981, 0.01695294608", \
                        "0.01749323849, 0.01750583668, 0.01752152991, 0.01754046513, 0.01756374689, 0.01763145496, 0.01778317278, 0.01839984025, 0.02142992804", \
                        "0.02549939513, 0.0255262658, 0.02556046492, 0.02560258122, 0.0256534655, 0.02578662961, 0.02597025415, 0.02643530223, 0.02876326187");
                }
                rise_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01669911338, 0.01996514021, 0.02513270001, 0.03342437717, 0.04694138262, 0.1057358015, 0.2621487114, 0.6714710682, 1.740164645", \
                        "0.01669959749, 0.01996523663, 0.02513436568, 0.03342839474, 0.04694717788, 0.1057371933, 0.2621487078, 0.671471065, 1.740178422", \
                        "0.01672104263, 0.01999518169, 0.02517255072, 0.0334719465, 0.0469872966, 0.1057479832, 0.2621489002, 0.6714710692, 1.7401769", \
                        "0.01792635991, 0.02132397156, 0.02641001985, 0.03453539748, 0.04777380176, 0.10590142, 0.2621529129, 0.6714710641, 1.740176884", \
                        "0.02105643043, 0.02404605293, 0.02885202788, 0.03668529117, 0.04966159492, 0.1077143772, 0.2629691143, 0.6714711975, 1.740176875", \
                        "0.02448550655, 0.02727811584, 0.03172140091, 0.03902836329, 0.05136694793, 0.1080426295, 0.2637587433, 0.6719217103, 1.740176877", \
                        "0.02942459656, 0.03224750386, 0.03646967725, 0.0431916181, 0.05457528895, 0.1090771823, 0.2640916274, 0.6727962523, 1.740176877", \
                        "0.03592174304, 0.03902768512, 0.04343855276, 0.04989515427, 0.06029665342, 0.1113788999, 0.2641882056, 0.6735377842, 1.740925811", \
                        "0.04425073872, 0.04779193036, 0.0527059194, 0.0595342631, 0.06949616283, 0.1161919643, 0.2649331907, 0.6736834225, 1.741813631");
                }
                ocv_sigma_rise_transition ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.0002074336766, 0.0002629567411, 0.0003581495401, 0.0005208941611, 0.0007954727769, 0.001977076408, 0.005011987363, 0.01288564588, 0.03344165387", \
                        "0.0002072212946, 0.0002629303629, 0.0003581169241, 0.0005207992973, 0.0007953506564, 0.001977014301, 0.005011987231, 0.01288564575, 0.0334414973", \
                        "0.0002053909217, 0.0002610890068, 0.0003566369461, 0.0005196610261, 0.0007943600682, 0.001976501274, 0.005011963897, 0.01288564563, 0.03344149673", \
                        "0.0002010611984, 0.000245013469, 0.0003383790636, 0.0004986832527, 0.0007706594004, 0.001965033502, 0.00501134116, 0.01288564592, 0.03344149699", \
                        "6.781665982e-05, 0.0001309610519, 0.000246805354, 0.0004350138058, 0.0007390698935, 0.001978014542, 0.005000785165, 0.01288530557, 0.03344149695", \
                        "7.254389691e-05, 5.904917784e-05, 0.0001375190644, 0.0003305055338, 0.0006536447045, 0.001952928433, 0.005023264144, 0.01285788396, 0.03344149728", \
                        "0.0001254658151, 0.0001166594307, 8.974898868e-05, 0.0001881447656, 0.0005041232772, 0.001876836381, 0.005063603976, 0.01288856354, 0.03344063355", \
                        "0.0001998623253, 0.0002076332966, 0.0002055727963, 0.0001817499004, 0.0003255607179, 0.001733654162, 0.00502546276, 0.01291663437, 0.03341803044", \
                        "0.0003552811556, 0.0003693655195, 0.0003854846261, 0.0003918022167, 0.0003744323133, 0.00146969381, 0.004959496915, 0.0129601361, 0.03344904734");
                }
                fall_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01478553758, 0.01648806275, 0.01900800218, 0.02278249512, 0.02852800987, 0.05144401132, 0.111512595, 0.275048428, 0.7079267331", \
                        "0.01478568836, 0.01648859843, 0.01900919002, 0.02278460774, 0.02852997954, 0.05144265063, 0.1115116447, 0.2750483528, 0.7079266237", \
                        "0.0147868291, 0.01649206211, 0.01901821808, 0.02280188222, 0.02855345355, 0.05145669894, 0.1115135909, 0.2750483949, 0.7079266097", \
                        "0.01482081413, 0.01654071357, 0.01908676236, 0.02289110958, 0.02865232843, 0.05151822331, 0.1115258349, 0.2750488079, 0.707926615", \
                        "0.01857300386, 0.02021906619, 0.02260845417, 0.02615793882, 0.03158470334, 0.05339509794, 0.1121011714, 0.2751046852, 0.7079268196", \
                        "0.02265685006, 0.02442770728, 0.02691243373, 0.03044338752, 0.03567415625, 0.0568901568, 0.1144766328, 0.2755921245, 0.7079283468", \
                        "0.02806031581, 0.03003678524, 0.03275780607, 0.0364906332, 0.04172935972, 0.06196731851, 0.117751343, 0.2771869442, 0.7080112706", \
                        "0.03503249709, 0.03727927389, 0.0403428398, 0.04446610602, 0.05004516539, 0.06969479276, 0.1226373904, 0.2794029452, 0.7091596653", \
                        "0.04383610045, 0.04640740942, 0.04990428324, 0.05456450595, 0.06074706006, 0.08081329752, 0.1305344402, 0.2821836652, 0.7105724403");
                }
                ocv_sigma_fall_transition ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.0002916151668, 0.0003019567161, 0.0003171382533, 0.0003488599602, 0.0004202512306, 0.0008318534158, 0.002123335608, 0.005594113283, 0.01449324179", \
                        "0.000291564322, 0.0003018792942, 0.0003168831532, 0.0003486085555, 0.0004200382557, 0.0008317969568, 0.002123361547, 0.005594118578, 0.01449324081", \
                        "0.0002913238824, 0.0003011431013, 0.0003155209694, 0.0003467669912, 0.0004183887945, 0.000831366715, 0.002123286707, 0.005594112642, 0.01449326396", \
                        "0.0002797175433, 0.0002887862549, 0.0003032257321, 0.0003361762184, 0.0004110351191, 0.0008293090797, 0.002122766207, 0.005594064681, 0.01449326271", \
                        "0.0001077980553, 0.0001006227809, 7.41873092e-05, 6.499111547e-05, 0.0001787663457, 0.0006932091109, 0.002069887226, 0.005587050681, 0.01449320213", \
                        "0.0001654750691, 0.0001742737651, 0.0001674085605, 0.0001241283926, 7.701647084e-05, 0.0006072126016, 0.002000353947, 0.005544548367, 0.01449279319", \
                        "0.0002292634026, 0.0002511537335, 0.000267106639, 0.000258286986, 0.0001942986808, 0.0004312023688, 0.0019182896, 0.005519808029, 0.01447379123", \
                        "0.0003411560977, 0.0003696771678, 0.000402713862, 0.0004250323982, 0.0004106593734, 0.0002894300293, 0.001720477939, 0.005500136943, 0.01447077164", \
                        "0.0005851374614, 0.0006133283012, 0.0006548699867, 0.0007008569138, 0.0007289566093, 0.0006013021286, 0.001429469241, 0.005352819123, 0.01447797976");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.05969807727, 0.06316828807, 0.06826404125, 0.07577284842, 0.08700368201, 0.1310282084, 0.2422455027, 0.5307023891, 1.282890527", \
                        "0.06421365271, 0.06768319629, 0.0727763347, 0.08027965367, 0.09150143394, 0.1355305272, 0.2467861498, 0.5353147019, 1.287852475", \
                        "0.07368759581, 0.07714195658, 0.08221081709, 0.08967705152, 0.1008538825, 0.1448489107, 0.2561939846, 0.5448002453, 1.297455303", \
                        "0.09301702591, 0.09656346758, 0.1017317139, 0.1093132222, 0.120503504, 0.1644647095, 0.275923503, 0.5646889966, 1.317359867", \
                        "0.1236558518, 0.127513025, 0.1330351384, 0.1409521076, 0.1525015336, 0.1968965424, 0.3086288215, 0.5975487423, 1.350348545", \
                        "0.1425634962, 0.1467514632, 0.1526411183, 0.1609284724, 0.1727985532, 0.2174476519, 0.3292886055, 0.6183686038, 1.371224758", \
                        "0.1621626022, 0.1669222838, 0.1734620131, 0.1823988368, 0.19483468, 0.2400325242, 0.3517452444, 0.6411348193, 1.394020519", \
                        "0.1796110006, 0.1851963917, 0.192782136, 0.2028803184, 0.216375555, 0.262731535, 0.3743587229, 0.6637055768, 1.416823772", \
                        "0.1900932313, 0.1967389438, 0.2057266161, 0.2175712613, 0.2329700964, 0.2818300686, 0.3935748343, 0.6826456097, 1.436045716");
                }
                ocv_sigma_cell_rise ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.000881461824, 0.0009195164437, 0.0009786339038, 0.001074432654, 0.001237724963, 0.002020118867, 0.004242662636, 0.01018142754, 0.02576474004", \
                        "0.0009728721573, 0.001008704078, 0.001064439249, 0.001154897606, 0.001309741888, 0.002066249146, 0.004265633028, 0.01019109601, 0.02576937884", \
                        "0.001280768896, 0.001311461873, 0.001358352283, 0.001433679446, 0.001563291786, 0.00223519499, 0.004349613981, 0.01022693316, 0.02578272794", \
                        "0.002425248698, 0.002438109499, 0.002463669511, 0.0024875499, 0.002555341551, 0.003016840641, 0.004814492875, 0.01045370112, 0.02589618676", \
                        "0.00540308948, 0.005408476531, 0.005418025112, 0.005435886107, 0.005471198238, 0.005711106395, 0.006840076037, 0.01157496906, 0.02642241688", \
                        "0.008134392408, 0.008137265459, 0.008143113088, 0.008154693802, 0.008178348241, 0.008342830332, 0.009189372512, 0.01311421774, 0.02717367098", \
                        "0.01223214466, 0.0122343803, 0.01223829268, 0.01224610978, 0.0122621879, 0.01237442936, 0.01297170103, 0.01602509261, 0.02874607526", \
                        "0.0183128796, 0.01831837673, 0.01832562888, 0.0183353714, 0.01834994077, 0.01842944853, 0.0188447236, 0.02112059992, 0.03191731301", \
                        "0.02722534137, 0.02723929705, 0.02725750048, 0.02728035554, 0.02730778451, 0.02738299492, 0.02766768613, 0.02929405724, 0.03789880839");
                }
                cell_fall ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.09311035702, 0.09592048534, 0.0998294071, 0.1051849261, 0.112489709, 0.1366508929, 0.188319879, 0.3153488432, 0.6449714816", \
                        "0.09869465448, 0.1015033735, 0.1054116515, 0.110767164, 0.1180741845, 0.1422445827, 0.1939286101, 0.3210096337, 0.6506300459", \
                        "0.1125379995, 0.1153424037, 0.1192432152, 0.1245885744, 0.1318838686, 0.1560484907, 0.2077468628, 0.3348576949, 0.6646358179", \
                        "0.1459314516, 0.1487263596, 0.1526099716, 0.1579302976, 0.1651989854, 0.1893510182, 0.2410922079, 0.3682506811, 0.6981274979", \
                        "0.2216366517, 0.2246059677, 0.2286799887, 0.2341915439, 0.2416501963, 0.2660717245, 0.3180060447, 0.4452609419, 0.7752148485", \
                        "0.2797108006, 0.283097437, 0.2876948483, 0.2938033479, 0.3018741195, 0.3275815238, 0.380496453, 0.5078307003, 0.8377742495", \
                        "0.3543598632, 0.3583029214, 0.3636197792, 0.3706111279, 0.3796721499, 0.4072404182, 0.4614908684, 0.5896248521, 0.919455163", \
                        "0.4500401444, 0.4546988884, 0.4609364444, 0.4690825077, 0.4795291829, 0.5100472134, 0.5663770538, 0.6949998732, 1.025272757", \
                        "0.5727679907, 0.5783385155, 0.5857366209, 0.5953215072, 0.6075259557, 0.6423255205, 0.7020184483, 0.8315926071, 1.161976877");
                }
                ocv_sigma_cell_fall ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.002553140218, 0.00259108389, 0.002640402364, 0.002703320165, 0.002784977114, 0.003046957279, 0.00366146842, 0.005714619973, 0.0121582669", \
                        "0.002633404943, 0.002671318745, 0.002720584047, 0.002783217141, 0.002864410059, 0.00312341707, 0.003728118371, 0.005758527002, 0.01217781593", \
                        "0.002842043023, 0.002880121817, 0.002929434958, 0.002991839126, 0.003071970112, 0.003323091128, 0.003902267189, 0.005873990235, 0.01223490332", \
                        "0.003364926881, 0.003404147283, 0.003454588224, 0.003516988527, 0.003594460589, 0.003826727549, 0.004348830899, 0.006180486838, 0.0123827581", \
                        "0.005446845308, 0.005446699816, 0.005448489198, 0.005453048097, 0.005451496608, 0.005563442945, 0.005941600055, 0.007418461575, 0.01308454503", \
                        "0.008112287284, 0.008111482349, 0.008110960185, 0.008112747911, 0.008120104395, 0.008175427078, 0.008369795866, 0.009488682203, 0.01442568353", \
                        "0.01205453472, 0.01205506198, 0.01205616992, 0.01205853366, 0.01206431359, 0.01210563677, 0.01227674292, 0.01304959719, 0.01704464094", \
                        "0.01781665336, 0.01782267785, 0.01783037455, 0.01784029818, 0.01785373947, 0.01790128602, 0.01803753459, 0.01864067358, 0.02164138774", \
                        "0.02612351353, 0.02614135454, 0.026164092, 0.02619201153, 0.02622623244, 0.0263187633, 0.02646507069, 0.02691086937, 0.02919204938");
                }
                rise_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01669878684, 0.01996491645, 0.02513305411, 0.03342442091, 0.04694170265, 0.1057357978, 0.2621487128, 0.6714710666, 1.740173053", \
                        "0.01669905292, 0.01996551235, 0.02513383113, 0.03342653172, 0.04694434321, 0.1057362077, 0.2621486936, 0.6714710695, 1.740173465", \
                        "0.01671195681, 0.01998343891, 0.02515652814, 0.03345285568, 0.04696875981, 0.1057424778, 0.2621487901, 0.6714710636, 1.740176931", \
                        "0.01762446433, 0.02088675208, 0.025999494, 0.03414989632, 0.04746495017, 0.105841593, 0.2621513879, 0.671471068, 1.740176896", \
                        "0.02022448052, 0.0234030188, 0.02838741608, 0.03634330251, 0.04934094248, 0.1069796966, 0.2624958345, 0.6714711209, 1.740176912", \
                        "0.02286595155, 0.0259476618, 0.03075920962, 0.03844250378, 0.05104387051, 0.1076265761, 0.2628995473, 0.6716409765, 1.740176909", \
                        "0.0269590342, 0.03001707622, 0.03465408204, 0.04194797252, 0.0539262646, 0.1088685788, 0.2632661761, 0.6720159824, 1.740177028", \
                        "0.03267802674, 0.03595488086, 0.04066817605, 0.04769233167, 0.05890844188, 0.1112193243, 0.2636981103, 0.6724194946, 1.740458902", \
                        "0.04022216712, 0.04393250288, 0.04911181432, 0.05637380009, 0.06712352756, 0.1158073766, 0.2647184684, 0.672714528, 1.740864369");
                }
                ocv_sigma_rise_transition ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.0002073782732, 0.0002629391731, 0.0003581469473, 0.0005208877332, 0.0007954735575, 0.001977077601, 0.005011987979, 0.01288564577, 0.03344162276", \
                        "0.0002074143916, 0.0002629263485, 0.0003581007421, 0.0005208409924, 0.0007954137123, 0.001977057753, 0.005011989773, 0.01288564571, 0.03344174965", \
                        "0.0002060550868, 0.0002617152733, 0.0003571480687, 0.0005200865589, 0.0007947699059, 0.001976752675, 0.005011977307, 0.0128856459, 0.03344149937", \
                        "0.0001874000109, 0.0002415338343, 0.0003351045528, 0.0004983068537, 0.0007751228507, 0.001969222366, 0.005011573993, 0.01288564595, 0.03344149695", \
                        "0.0001281298713, 0.0001854775798, 0.0002847056731, 0.0004536464144, 0.0007385137877, 0.001954340799, 0.005004300237, 0.01288550589, 0.03344149676", \
                        "8.509131377e-05, 0.0001262063335, 0.0002194658384, 0.0003907250402, 0.0006820522508, 0.001929440343, 0.005008491145, 0.01287441833, 0.03344149678", \
                        "9.86164603e-05, 9.769442344e-05, 0.0001398070149, 0.000286799901, 0.0005802367503, 0.001870892796, 0.005017967311, 0.01288447653, 0.03344121656", \
                        "0.0001498354237, 0.0001456592415, 0.0001394919909, 0.0001867214735, 0.0004235617615, 0.00175751537, 0.004991168337, 0.01289443219, 0.03343108899", \
                        "0.0002531884641, 0.0002507707232, 0.0002485807966, 0.0002446543182, 0.0003082122525, 0.00153814489, 0.004931669346, 0.01291310233, 0.03344135978");
                }
                fall_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01546921823, 0.01718679331, 0.01972253242, 0.02350695546, 0.02924845193, 0.05210991697, 0.1120693009, 0.2754507824, 0.7082264953", \
                        "0.01546936921, 0.01718694322, 0.01972281222, 0.0235074834, 0.02924872097, 0.05210868496, 0.1120685454, 0.2754507139, 0.7082264574", \
                        "0.01546987604, 0.0171880381, 0.01972566841, 0.0235139805, 0.02925922083, 0.05211580024, 0.1120697062, 0.2754507129, 0.7082263546", \
                        "0.01548065995, 0.01720577427, 0.01975527917, 0.02355910435, 0.02931603446, 0.05215777393, 0.1120791521, 0.2754511925, 0.7082265256", \
                        "0.0175138823, 0.01914890591, 0.0215617011, 0.02518340391, 0.03065138214, 0.05287912471, 0.1123164937, 0.2754848084, 0.7082303434", \
                        "0.02118595557, 0.02287424539, 0.02529662581, 0.02882460172, 0.03414782578, 0.05577707985, 0.1138949821, 0.2757395373, 0.7082546318", \
                        "0.0262297621, 0.02803104396, 0.03057557459, 0.03416740493, 0.03936519608, 0.06004554296, 0.1167520647, 0.277015758, 0.7083605732", \
                        "0.03296067374, 0.03492928338, 0.03766731463, 0.04147391021, 0.04680323791, 0.06661154859, 0.1208377874, 0.2789429246, 0.7092638618", \
                        "0.04169202258, 0.04391987591, 0.04693933098, 0.05105543137, 0.05673083249, 0.07632589252, 0.1274246091, 0.2812489297, 0.7104744422");
                }
                ocv_sigma_fall_transition ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.0003145561181, 0.0003209174421, 0.0003298838771, 0.0003538578855, 0.0004186033663, 0.0008266661875, 0.002121786487, 0.005596927954, 0.01449805534", \
                        "0.000314541733, 0.0003208946414, 0.0003297935377, 0.0003537352116, 0.0004185438019, 0.0008266089432, 0.002121791778, 0.005596931054, 0.01449805056", \
                        "0.0003144504938, 0.0003206014383, 0.0003292297515, 0.0003528653572, 0.0004174699227, 0.0008263041148, 0.002121754809, 0.005596931869, 0.01449807308", \
                        "0.0003110984459, 0.0003161281643, 0.0003236241542, 0.000346844404, 0.0004127234841, 0.0008250137164, 0.002121504964, 0.005596909298, 0.01449804194", \
                        "0.0001337657082, 0.0001118973654, 7.506891407e-05, 7.53936758e-05, 0.0001976651772, 0.0007319144756, 0.002096739052, 0.005593493412, 0.01449792498", \
                        "0.0002303208601, 0.0002193324676, 0.0001869036507, 0.0001169218225, 9.077976726e-05, 0.000643374129, 0.00203063543, 0.005573462048, 0.01449727716", \
                        "0.0003466891354, 0.0003443437637, 0.0003278960686, 0.0002787842485, 0.00016917842, 0.0004860409629, 0.001961399013, 0.005542378961, 0.01448969513", \
                        "0.0005029885166, 0.0005103677847, 0.0005060989982, 0.0004784776603, 0.0004033443367, 0.0002788478856, 0.001794886577, 0.005511770969, 0.01448069078", \
                        "0.0007292944202, 0.0007575422244, 0.0007727090174, 0.0007643536341, 0.0007198749379, 0.0004185397045, 0.001522914869, 0.00540764195, 0.0144905199");
                }
            }
        }
    }
}
