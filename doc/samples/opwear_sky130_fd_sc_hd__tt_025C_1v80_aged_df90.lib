/* Written by opwear derive tt_025C_1v80 tt_025C_1v80_aged_df90.toml; do not edit. */
/* Kit corner tt_025C_1v80. */
/* BTI stress of 3.15576e+08 s (10 years of 365.25 days) at 25 C, by the charge-trapping method. */
/* Duty factors (share of the stress time held low) of sky130_fd_sc_hd__lpflow_clkinvkapwr_8: A 0.9 */
/* Duty factors (share of the stress time held low) of sky130_fd_sc_hd__lpflow_inputiso0n_1: A 0.9 SLEEP_B 0.9 */
/* Internal duty factors follow from these through each cell's logic, as the shift tables list. */
/* nmos: N_ot 200 /um2, eta0 0.25 mV um2, sigma0 10 mV; pmos: N_ot 200 /um2, eta0 0.25 mV um2, sigma0 10 mV. */
/* N_ot and eta0 are stated assumptions, not sky130 data. */
/* Trap time constants in decades of seconds: log10 tau_e,relax uniform on [1, 10], log10 tau_c,relax uniform on [9, 15], log10 tau_c,stress = log10 tau_e,relax + log10 0.1 + u, log10 tau_e,stress = log10 tau_e,relax + log10 100 + v, u and v independent and uniform on [-1, 1]. */
/* A stacked device is taken as stressed whenever its gate is at the stressing level. */
/* Left out: sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A->Y left out, its sigma misses the Monte Carlo with the review's seeds (samples 20261221, bootstrap 20261222, reference/montecarlo_review.toml): fall_transition at 0.8018 ns and 271.6 fF, inside a cell of the sigma grid across a valley of the transition sigma, written 0.2880 ps against 0.0840 ps, simultaneous interval [0.0682, 0.0990] */
/* Left out: cell sky130_fd_sc_hd__lpflow_clkinvkapwr_8, as an arc of it is. */
library ("opwear_sky130_fd_sc_hd__tt_025C_1v80_aged_df90") {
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
    lu_table_template ("del_1_11_13") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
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
            rise_capacitance : 0.0009369325005;
            fall_capacitance : 0.0009023848827;
            capacitance : 0.0009196586916;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
            clock : "false";
        }
        pin ("SLEEP_B") {
            direction : "input";
            rise_capacitance : 0.0009579183117;
            fall_capacitance : 0.0009087269887;
            capacitance : 0.0009333226502;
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
                    values("0.05474912149, 0.05812130342, 0.06306861299, 0.07035074261, 0.08122178396, 0.1237175933, 0.2309863239, 0.509260841, 1.235096322", \
                        "0.05919838048, 0.06256810058, 0.06751055858, 0.07477967231, 0.08562959495, 0.1281187288, 0.2354304115, 0.5137188842, 1.239551717", \
                        "0.06983157978, 0.07317362375, 0.07807301401, 0.08528131624, 0.09606009235, 0.1384853304, 0.245926701, 0.5243366624, 1.250216848", \
                        "0.09036893679, 0.09382755544, 0.09887877238, 0.1063022025, 0.117209587, 0.1596382504, 0.2671831879, 0.5458004287, 1.27179991", \
                        "0.1180280887, 0.1217782961, 0.1271111855, 0.1347394503, 0.1458714971, 0.1888192543, 0.2970161104, 0.5757367672, 1.301880269", \
                        "0.1330405031, 0.1372405801, 0.1430163499, 0.15101938, 0.1624112697, 0.2053650238, 0.3135834041, 0.5927528129, 1.31894419", \
                        "0.1462907241, 0.1511812554, 0.1577910085, 0.1666016975, 0.1785894014, 0.2218704552, 0.3296263315, 0.6094653098, 1.335658305", \
                        "0.154378252, 0.1601453866, 0.1678985556, 0.1780814467, 0.1913579633, 0.2357049704, 0.3430301003, 0.6224945959, 1.349396459", \
                        "0.1516661648, 0.1584952187, 0.1676671685, 0.1796530299, 0.1950391059, 0.2421357354, 0.3491609156, 0.6279736201, 1.355496254");
                }
                ocv_sigma_cell_rise ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0007047542076, 0.0007293614317, 0.0007676924675, 0.0008301980259, 0.000937875266, 0.001129117218, 0.001466109404, 0.002042629655, 0.003003827131, 0.004582410226, 0.007153264416, 0.01132188763, 0.01806762376", \
                        "0.0007833161011, 0.0008060369572, 0.0008417105339, 0.0009003190979, 0.001001701714, 0.001183361182, 0.001508599425, 0.00207361722, 0.003025233551, 0.004596652899, 0.007162536694, 0.01132786601, 0.0180714864", \
                        "0.0009909404674, 0.00101159019, 0.001042939367, 0.001092879303, 0.001178458177, 0.001335327983, 0.001628883739, 0.002161685483, 0.003086130259, 0.004637257681, 0.007189108912, 0.01134516677, 0.01808281776", \
                        "0.001313180261, 0.00132371719, 0.001343643175, 0.001380034517, 0.001447661111, 0.001578364612, 0.001834891925, 0.002323271085, 0.003204560452, 0.004720602927, 0.007247000882, 0.01138587829, 0.01811236507", \
                        "0.001979491135, 0.001988005602, 0.002002459403, 0.00202170792, 0.002037240699, 0.002121511707, 0.002319291891, 0.002727010746, 0.003514792708, 0.004943867641, 0.007402340337, 0.0114935728, 0.01818858206", \
                        "0.002947151693, 0.002952473254, 0.00296183952, 0.002978936228, 0.003012338194, 0.00308205673, 0.003187983814, 0.003487931288, 0.004140647628, 0.005416372949, 0.0077366905, 0.01172308912, 0.01834616661", \
                        "0.004413923196, 0.004416985569, 0.00442288576, 0.00443409034, 0.004456247175, 0.004503075951, 0.004607096057, 0.004841076254, 0.005285838646, 0.006345490193, 0.008426528381, 0.01220393141, 0.0186723556", \
                        "0.006612712654, 0.006615205397, 0.006619441687, 0.00662727987, 0.006642368814, 0.006673836347, 0.006744326673, 0.006906310413, 0.007277135577, 0.008041064314, 0.009781856892, 0.01319426681, 0.01935382243", \
                        "0.009873902517, 0.009879494009, 0.009886750008, 0.009896097587, 0.009909219941, 0.00993184121, 0.009979434094, 0.01009037274, 0.01034955264, 0.01095364695, 0.01225657352, 0.01514075683, 0.02075442969", \
                        "0.01466714379, 0.01467926154, 0.01469492568, 0.01471420839, 0.01473627191, 0.01476015825, 0.0147949487, 0.01486941426, 0.0150478977, 0.01547379798, 0.01647928855, 0.01870081434, 0.02350683984", \
                        "0.02168030449, 0.02170166109, 0.0217300309, 0.02176572425, 0.0218083886, 0.02185367683, 0.02189263347, 0.02194327541, 0.02206121842, 0.02235536144, 0.02307043983, 0.02477006457, 0.02856122554");
                }
                cell_fall ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.08117446134, 0.08397327963, 0.08787045839, 0.0932088887, 0.1004773186, 0.1244703189, 0.1759806527, 0.3032350431, 0.6339915935", \
                        "0.08611584793, 0.08890009325, 0.0927808404, 0.09810371862, 0.105362006, 0.1293558835, 0.180872392, 0.3081283354, 0.63888715", \
                        "0.09932882877, 0.1021033791, 0.1059663253, 0.1112625054, 0.1184911044, 0.1424599883, 0.1939863295, 0.3212508716, 0.6520153939", \
                        "0.1324959591, 0.1352533508, 0.1390911668, 0.1443530971, 0.1515505945, 0.1755186196, 0.2271088144, 0.354425117, 0.6852179231", \
                        "0.2046182084, 0.2077368168, 0.2119947172, 0.2177064696, 0.2253549144, 0.2502170422, 0.3021062987, 0.4294909258, 0.7603203743", \
                        "0.25803221, 0.2616158818, 0.2664732356, 0.272900655, 0.2813043244, 0.3075753386, 0.360911912, 0.4884635797, 0.8192094519", \
                        "0.3267021358, 0.3308670139, 0.3364994204, 0.3439124708, 0.3534702553, 0.3819892414, 0.4368412337, 0.5654633206, 0.8959634015", \
                        "0.4151925425, 0.4200502981, 0.4266229436, 0.4352605742, 0.4463363126, 0.4783253085, 0.5356434524, 0.6647002274, 0.9958586758", \
                        "0.529786323, 0.5354297283, 0.5430848812, 0.5531565711, 0.5660565242, 0.6027733719, 0.6641254092, 0.7943288305, 1.125542876");
                }
                ocv_sigma_cell_fall ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.002293040346, 0.002332930017, 0.002385170214, 0.002452700075, 0.002541415032, 0.002660487713, 0.00282556276, 0.003072942047, 0.003490355112, 0.004258987596, 0.005675462044, 0.00816617697, 0.01237093938", \
                        "0.002353341499, 0.002392832892, 0.002444795013, 0.002511912363, 0.002599814091, 0.002717766188, 0.002881129919, 0.003125459111, 0.003537619073, 0.004298265373, 0.005705211668, 0.008187089564, 0.01238496325", \
                        "0.002543495397, 0.002583326812, 0.002635531215, 0.002702402322, 0.002788744643, 0.002902949365, 0.003059877149, 0.003293863115, 0.003689016378, 0.004424151804, 0.005800466892, 0.008253544015, 0.01242884809", \
                        "0.002744825179, 0.002785307611, 0.002838133909, 0.002905109686, 0.002989991074, 0.003100568724, 0.003251139615, 0.003474830101, 0.003852960807, 0.004562040139, 0.005906050141, 0.008327947347, 0.01247808837", \
                        "0.003076784057, 0.003117989703, 0.003170912462, 0.003236458748, 0.003317850654, 0.003422550579, 0.003563980766, 0.003773087974, 0.004126367275, 0.004795958609, 0.006088460644, 0.008458286727, 0.01256549874", \
                        "0.003820946508, 0.003840351394, 0.003872724185, 0.003919558686, 0.003983523429, 0.004071027186, 0.004193970724, 0.0043790565, 0.004694444383, 0.005300279752, 0.006501431117, 0.008769478254, 0.01278730217", \
                        "0.005702188523, 0.005702605834, 0.005704170958, 0.005709434808, 0.005723132598, 0.005744466347, 0.005758660402, 0.005867097256, 0.006108947732, 0.006603996965, 0.007626001102, 0.009661007247, 0.01344574323", \
                        "0.00846586091, 0.008466988637, 0.008468552112, 0.008471720389, 0.00847977199, 0.008498787796, 0.008537488854, 0.008614463441, 0.008759614455, 0.009054557838, 0.00984843889, 0.01153509324, 0.01489457931", \
                        "0.01251581592, 0.01252148036, 0.01252830949, 0.01253650422, 0.0125476852, 0.0125655901, 0.01259806215, 0.01265831159, 0.01277810223, 0.01303993364, 0.01356348016, 0.01484037308, 0.01763171281", \
                        "0.01836122801, 0.01837687583, 0.01839604666, 0.01841897269, 0.01844655749, 0.01848056077, 0.01852384013, 0.01858415817, 0.01868270671, 0.01887600408, 0.01930464932, 0.02028113535, 0.02235898709", \
                        "0.02665383899, 0.02668619549, 0.02672755536, 0.02677844901, 0.026839775, 0.02691288821, 0.02699849062, 0.02709452503, 0.02720386468, 0.02736414782, 0.02767800313, 0.02838858633, 0.03002725798");
                }
                rise_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01629125162, 0.01945656049, 0.02445822314, 0.03247296218, 0.04552957034, 0.1023353742, 0.2535815489, 0.6494646079, 1.683082504", \
                        "0.01629130586, 0.01945769869, 0.02446028619, 0.03247759531, 0.04553608224, 0.1023370396, 0.2535815513, 0.6494646059, 1.683082502", \
                        "0.01632076059, 0.01949493508, 0.02450632231, 0.03252828697, 0.04558165209, 0.1023492766, 0.2535817949, 0.6494646078, 1.683082505", \
                        "0.01759586761, 0.02081608229, 0.02582495908, 0.03369969909, 0.04648223569, 0.1025557873, 0.2535879493, 0.6494646066, 1.683082503", \
                        "0.02098202801, 0.0238395045, 0.02843184603, 0.03593296495, 0.04838641776, 0.104303814, 0.2544655179, 0.6494663329, 1.683082491", \
                        "0.02455960599, 0.02725643585, 0.03150576908, 0.03846568019, 0.05024238542, 0.10469873, 0.2552100229, 0.6500052353, 1.68308225", \
                        "0.02954523057, 0.03234387352, 0.03645297773, 0.04288339463, 0.05370779669, 0.1058609064, 0.2554401204, 0.6508246516, 1.683082477", \
                        "0.03601910032, 0.03913484631, 0.0435199751, 0.04982009962, 0.05975714817, 0.1083953285, 0.255606402, 0.6515087341, 1.683911313", \
                        "0.04420742571, 0.04780158545, 0.05273519908, 0.05952011738, 0.06922193179, 0.1135942514, 0.2564414805, 0.651553977, 1.684743006");
                }
                ocv_sigma_rise_transition ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0001469901044, 0.000184530203, 0.0002495605134, 0.0003617384319, 0.0005522085927, 0.0008672614685, 0.001375917572, 0.002189399209, 0.003492559627, 0.005591101617, 0.008980518245, 0.01445741421, 0.02330733904", \
                        "0.000146949035, 0.0001844636674, 0.0002494911785, 0.0003616359792, 0.0005521060822, 0.0008671643937, 0.001375865791, 0.002189387847, 0.003492559262, 0.005591101639, 0.008980518259, 0.01445741424, 0.02330733906", \
                        "0.0001445202306, 0.0001823455235, 0.0002478558086, 0.0003604661834, 0.0005511960532, 0.0008664500864, 0.001375442124, 0.002189243209, 0.00349253845, 0.005591100804, 0.008980518241, 0.01445741423, 0.02330733903", \
                        "0.0001291562827, 0.0001682066726, 0.0002365120126, 0.0003522690672, 0.0005457607709, 0.0008632395663, 0.001373897275, 0.00218873573, 0.003492456429, 0.005591096688, 0.008980518218, 0.01445741423, 0.02330733906", \
                        "0.0001263173337, 0.0001759753854, 0.0002351245019, 0.0003458724724, 0.000534802116, 0.0008459012177, 0.001364897659, 0.002185667526, 0.003491922678, 0.005591068666, 0.008980518008, 0.01445741424, 0.02330733907", \
                        "8.964120406e-05, 0.0001355549435, 0.0002110434967, 0.0003360004319, 0.0005514883582, 0.0008546873572, 0.001363495885, 0.002174785333, 0.003483948714, 0.005590640969, 0.008980514837, 0.01445741425, 0.02330733906", \
                        "4.732782849e-05, 7.766343341e-05, 0.0001554522176, 0.0002883238109, 0.000502339821, 0.0008460596563, 0.001381624891, 0.002187184014, 0.003487126969, 0.005571150021, 0.00898009735, 0.01445741415, 0.02330733917", \
                        "7.209120614e-05, 5.636593458e-05, 7.949277899e-05, 0.0002047123438, 0.0004330802355, 0.0007932614453, 0.001349930856, 0.002208661381, 0.003503286018, 0.005592562313, 0.008964521171, 0.01445696825, 0.02330733896", \
                        "0.0001106438, 0.0001115194728, 9.497499926e-05, 0.0001173919822, 0.0003170136592, 0.0006992662046, 0.001288158662, 0.002171564513, 0.00352507973, 0.005612429655, 0.008985948061, 0.01444370817, 0.02330689333", \
                        "0.0001921270402, 0.00020071829, 0.0002062673417, 0.0001934221497, 0.0002278456961, 0.0005459463669, 0.001170837778, 0.002107499272, 0.003495055212, 0.00563600092, 0.009007631832, 0.01446518182, 0.02329468159", \
                        "0.0003626785867, 0.0003697332875, 0.0003855344115, 0.0003996765648, 0.0003886244025, 0.000451954459, 0.0009738703777, 0.001973884368, 0.00343903822, 0.005615786238, 0.009031824394, 0.01448747794, 0.02331635796");
                }
                fall_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01498588117, 0.01669886685, 0.01922455491, 0.02299661756, 0.02873785494, 0.05167281501, 0.1118995086, 0.2759590911, 0.7102460106", \
                        "0.01498579197, 0.01669915074, 0.01922535322, 0.02299870369, 0.02873969911, 0.0516716279, 0.1118986202, 0.2759591193, 0.7102459881", \
                        "0.01498701673, 0.01670176331, 0.01923281095, 0.02301384466, 0.0287615308, 0.05168553978, 0.1119006243, 0.275959145, 0.7102459848", \
                        "0.01501425718, 0.01674285202, 0.01929360045, 0.02309657984, 0.02885584154, 0.05174667396, 0.1119135257, 0.2759594051, 0.7102459839", \
                        "0.01865180504, 0.02031543511, 0.02271535818, 0.02626545157, 0.03168967745, 0.05350045928, 0.1124106048, 0.2760077921, 0.7102461506", \
                        "0.02271343609, 0.02451424543, 0.02702096091, 0.03055874701, 0.03578398108, 0.05700679431, 0.1147439993, 0.2764449348, 0.710246322", \
                        "0.0280590472, 0.03008242714, 0.03284636524, 0.03660698337, 0.04184572298, 0.06207104162, 0.1180242564, 0.2780180298, 0.7102881737", \
                        "0.03493184047, 0.03723902945, 0.04037039959, 0.0445547735, 0.0501544102, 0.06976868831, 0.1228563997, 0.2802407552, 0.7114317021", \
                        "0.04351051947, 0.04614299797, 0.04972491562, 0.05448482184, 0.06072638115, 0.0807631585, 0.1306043426, 0.2829483873, 0.7128291334");
                }
                ocv_sigma_fall_transition ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0003137289611, 0.0003246486784, 0.0003396621657, 0.0003701261237, 0.000439907479, 0.0005842989403, 0.0008563767748, 0.001344457484, 0.002181804898, 0.003554137505, 0.005749542246, 0.009256477592, 0.01489588668", \
                        "0.0003137053494, 0.0003246552494, 0.0003395308651, 0.0003698105578, 0.000439714491, 0.0005841546502, 0.0008563165331, 0.001344451254, 0.002181815902, 0.003554149151, 0.005749547779, 0.009256478586, 0.01489588822", \
                        "0.0003134437561, 0.0003239470893, 0.0003381727614, 0.0003679980267, 0.0004380350204, 0.0005831221207, 0.0008558482864, 0.001344268067, 0.002181749752, 0.003554130293, 0.005749545981, 0.009256479146, 0.01489588797", \
                        "0.0003121639722, 0.000322011793, 0.0003354816125, 0.0003650235109, 0.0004357025098, 0.0005817998769, 0.0008552650814, 0.001344008477, 0.002181625446, 0.003554082228, 0.00574954084, 0.009256479107, 0.01489588614", \
                        "0.000304268749, 0.0003134748579, 0.0003270714128, 0.0003579870811, 0.0004308733799, 0.0005791349537, 0.0008539613822, 0.001343344606, 0.002181265417, 0.003553936787, 0.005749502455, 0.009256484821, 0.01489588401", \
                        "7.361184191e-05, 0.0001133335222, 0.0001630308733, 0.0002354648658, 0.0003488027237, 0.0005287820901, 0.0008252978736, 0.001328325202, 0.002174167627, 0.003551110119, 0.00574872074, 0.009256370284, 0.01489587881", \
                        "0.0001044534567, 9.84813066e-05, 7.106168465e-05, 5.857868594e-05, 0.0001781871078, 0.000383261078, 0.0007110335679, 0.001245118546, 0.002129670421, 0.003532346337, 0.005742987387, 0.009255446842, 0.01489583686", \
                        "0.0001582813463, 0.0001702215546, 0.000166877458, 0.0001247086631, 7.142996179e-05, 0.0002633691219, 0.0006222880787, 0.001178202136, 0.00205583129, 0.003474492298, 0.005700780654, 0.00924843857, 0.01489548696", \
                        "0.0002158373311, 0.0002407635788, 0.000262278893, 0.0002595672197, 0.0001978070483, 0.0001289892155, 0.0004396024006, 0.001032816106, 0.001973128651, 0.003417725633, 0.00567446521, 0.009218783772, 0.01487814271", \
                        "0.0003245461587, 0.0003534744622, 0.0003908829592, 0.0004212966077, 0.0004151739764, 0.0003297939278, 0.0002902867384, 0.0007935555044, 0.001771233111, 0.003304742724, 0.005656055336, 0.009208665609, 0.01487242229", \
                        "0.0005738155666, 0.0005997477025, 0.0006419842732, 0.0006941437984, 0.0007330818629, 0.0007210866371, 0.0006134407643, 0.0006491874089, 0.00147288642, 0.003065911533, 0.005507962595, 0.009210384405, 0.0148798726");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.05801755285, 0.06138865831, 0.06633597934, 0.07361751277, 0.08448744934, 0.1269843693, 0.2342559547, 0.5125288352, 1.238362012", \
                        "0.06240369541, 0.06577422197, 0.07071881858, 0.07799382125, 0.08885414378, 0.1313556697, 0.2386569844, 0.5169333308, 1.242759278", \
                        "0.07158323672, 0.07493835156, 0.07985738531, 0.08709472089, 0.09791057347, 0.1403817657, 0.2477741384, 0.5261226374, 1.251970855", \
                        "0.08993265649, 0.09338955517, 0.09842078279, 0.1057744978, 0.1166500438, 0.1591108573, 0.2666156636, 0.5451261722, 1.271056386", \
                        "0.1179801207, 0.1217670716, 0.1271713354, 0.1348936186, 0.146116189, 0.1890253973, 0.2968299438, 0.5754876836, 1.301546802", \
                        "0.1344366928, 0.1385807418, 0.1443812046, 0.1525006841, 0.1640679058, 0.2072704236, 0.3151370931, 0.5939890705, 1.320104777", \
                        "0.1502313105, 0.1549780815, 0.161477892, 0.1703052665, 0.1824885228, 0.2263102794, 0.3340631603, 0.6132149503, 1.339362757", \
                        "0.1620991746, 0.1676806883, 0.1752526114, 0.1853117696, 0.1986515487, 0.2437729229, 0.3514704182, 0.6305177317, 1.35693972", \
                        "0.164413131, 0.1710467242, 0.1800176286, 0.1918408867, 0.2071715318, 0.2550682939, 0.3629504482, 0.6417130625, 1.368388243");
                }
                ocv_sigma_cell_rise ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0006774061077, 0.0007035476824, 0.0007438780543, 0.0008088354936, 0.000919313168, 0.001113633463, 0.001453939818, 0.002033721881, 0.002997688125, 0.004578327961, 0.007150590013, 0.01132012256, 0.01806643201", \
                        "0.0007569749816, 0.0007815078447, 0.0008193741727, 0.0008803618014, 0.0009842686326, 0.001168697589, 0.001496945469, 0.002064982187, 0.003019236636, 0.004592647686, 0.00715988542, 0.01132609994, 0.01807027105", \
                        "0.001025401492, 0.001046245215, 0.001077782567, 0.001127661817, 0.001212464206, 0.001366979501, 0.00165598448, 0.002182705625, 0.003101082849, 0.00464722697, 0.007195436506, 0.01134902756, 0.01808506311", \
                        "0.001364030792, 0.00137740779, 0.001400004622, 0.001438350021, 0.001506323873, 0.001634497906, 0.001884473033, 0.002362794924, 0.003232946835, 0.004739212218, 0.007258308816, 0.01139218897, 0.0181154171", \
                        "0.002002214144, 0.002010139786, 0.002023584685, 0.002047045119, 0.002080469062, 0.002170903008, 0.002366660444, 0.002767070012, 0.003544773169, 0.004963639949, 0.007413766046, 0.01149908269, 0.01819017763", \
                        "0.002984046212, 0.002989226743, 0.002998174795, 0.003014447132, 0.003046158363, 0.003112388508, 0.003240384436, 0.003543052062, 0.004185961256, 0.005448931654, 0.007756987583, 0.01173380476, 0.01835026297", \
                        "0.004486197416, 0.0044892856, 0.004494939697, 0.004505669242, 0.004526989876, 0.004572136838, 0.004672357555, 0.004897160437, 0.005368291453, 0.006412617726, 0.008474416942, 0.01223390716, 0.01868867653", \
                        "0.006757728017, 0.006759206737, 0.006762461426, 0.006769271477, 0.006783404293, 0.006813820601, 0.006882454775, 0.007039653019, 0.007398346257, 0.008179083126, 0.009893778239, 0.01327450843, 0.01940537889", \
                        "0.01016037329, 0.01016196994, 0.01016452732, 0.01016936295, 0.01017918473, 0.01020000662, 0.01024666516, 0.01035525123, 0.01060728446, 0.01119237191, 0.01249641, 0.0153336874, 0.0208932548", \
                        "0.01519167297, 0.01519660121, 0.01520311498, 0.01521147756, 0.01522256247, 0.01523978851, 0.01527279336, 0.01534721103, 0.01552262066, 0.01593673717, 0.01691076299, 0.01910788241, 0.02383090927", \
                        "0.02254656337, 0.02255889172, 0.02257518496, 0.02259569472, 0.02262023822, 0.02264733124, 0.02267893749, 0.02273156876, 0.02285156672, 0.0231403145, 0.02383420329, 0.02548002737, 0.0292055908");
                }
                cell_fall ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.09442962073, 0.09727127521, 0.1012157334, 0.1066142321, 0.1139689178, 0.1382638713, 0.190153555, 0.3177034103, 0.6486707054", \
                        "0.1000166717, 0.1028562162, 0.1067999301, 0.1121984899, 0.119555081, 0.1438590602, 0.1957543316, 0.3233061034, 0.6542761259", \
                        "0.1139089669, 0.116744553, 0.1206816083, 0.1260701511, 0.1334154442, 0.1577118738, 0.2096161954, 0.3371757649, 0.6681484034", \
                        "0.1474752972, 0.1503022991, 0.154223471, 0.1595892008, 0.1669065048, 0.1911840164, 0.2431256395, 0.3707219678, 0.7017221204", \
                        "0.2240186614, 0.2270049937, 0.2310989928, 0.2366322346, 0.2441132159, 0.2685896035, 0.3207023205, 0.4483917245, 0.7794477648", \
                        "0.2831745019, 0.2865827712, 0.2912040354, 0.2973410464, 0.3054356061, 0.3312016715, 0.3842413076, 0.5119949141, 0.8430295746", \
                        "0.3594261465, 0.3633918953, 0.3687377548, 0.3757697916, 0.3848621702, 0.4124903695, 0.4668687138, 0.5953904034, 0.9263179849", \
                        "0.4577075216, 0.4623793154, 0.468648022, 0.4768456685, 0.4873339936, 0.517912732, 0.5743439485, 0.703366237, 1.034711822", \
                        "0.5844824771, 0.5900244624, 0.5974270873, 0.6070604267, 0.6193104493, 0.6541782205, 0.7139281011, 0.8438632253, 1.17535531");
                }
                ocv_sigma_cell_fall ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.002743714964, 0.002784434257, 0.002837249175, 0.00290398632, 0.002989641589, 0.003103380625, 0.003259994462, 0.003492256763, 0.00388095195, 0.004601364675, 0.005955228998, 0.008383999917, 0.01253845717", \
                        "0.002827688529, 0.002868366466, 0.002921118143, 0.002987640574, 0.003072812813, 0.003185502198, 0.00334034739, 0.00356910924, 0.003951425593, 0.004661481021, 0.006002006606, 0.008417445041, 0.01256102", \
                        "0.003047219845, 0.003088076901, 0.003140894312, 0.003207307212, 0.003291481238, 0.003401671761, 0.003551400888, 0.003771025304, 0.004137043426, 0.004820731271, 0.006126639007, 0.008506818705, 0.01262112464", \
                        "0.003260751615, 0.003301964569, 0.003355308879, 0.003421990865, 0.003505545697, 0.003613359995, 0.003758379218, 0.003969525043, 0.004320609674, 0.004979738845, 0.006252484573, 0.008597781644, 0.01268264324", \
                        "0.003596973827, 0.003639139648, 0.00369331455, 0.003760157359, 0.003842217987, 0.003946181948, 0.004084076424, 0.004283067264, 0.004612725788, 0.005235927895, 0.006458242922, 0.008748460214, 0.01278519979", \
                        "0.004158070591, 0.00419930952, 0.004251449656, 0.004314919081, 0.004391673243, 0.004488119708, 0.004615051984, 0.004797246082, 0.005097497395, 0.005669955813, 0.006816350977, 0.009017628455, 0.01297279604", \
                        "0.005740264522, 0.005739922468, 0.005742249263, 0.005741366966, 0.005745856997, 0.005785305475, 0.005867476783, 0.006008412344, 0.006257237287, 0.006743876364, 0.007748140431, 0.009759824665, 0.01352036122", \
                        "0.008549429577, 0.008548233967, 0.008547673042, 0.008549290608, 0.008556606001, 0.008575056307, 0.00861231725, 0.008687570898, 0.008801140854, 0.009148236471, 0.009934761482, 0.01160542179, 0.01494723022", \
                        "0.01269490961, 0.01269585669, 0.01269732094, 0.01270017765, 0.01270640448, 0.01272029802, 0.0127491967, 0.01280563647, 0.01292182681, 0.01317935206, 0.01369067751, 0.01497295726, 0.01773678917", \
                        "0.01873247292, 0.01873991314, 0.01874934584, 0.01876135843, 0.0187770988, 0.01879858411, 0.01882987247, 0.01888062326, 0.01897115323, 0.01915823278, 0.01957863623, 0.02051334483, 0.02260204651", \
                        "0.02738684545, 0.02740840093, 0.02743563983, 0.02746925971, 0.02751021779, 0.02755978746, 0.02761868933, 0.02768777912, 0.0277765554, 0.02792376427, 0.02822862867, 0.02892375685, 0.03052830892");
                }
                rise_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.0162904541, 0.01945692238, 0.02445852168, 0.03247309595, 0.04552979989, 0.102335324, 0.2535815492, 0.6494646123, 1.683082515", \
                        "0.01629086932, 0.01945726645, 0.02445947035, 0.0324754004, 0.04553290254, 0.1023358718, 0.2535815317, 0.6494646096, 1.683082506", \
                        "0.01631019372, 0.01948035872, 0.02448745946, 0.03250635042, 0.04556088628, 0.1023430848, 0.2535816586, 0.6494646093, 1.683082519", \
                        "0.0172984345, 0.02045022887, 0.02541480008, 0.03329551637, 0.04614145182, 0.1024749921, 0.2535855742, 0.6494646112, 1.683082513", \
                        "0.0200519545, 0.02311881241, 0.0279217526, 0.0355791791, 0.04808432487, 0.1036280988, 0.2539624876, 0.6494653132, 1.68308253", \
                        "0.02284105389, 0.02582001099, 0.03044672094, 0.037816161, 0.04990390462, 0.1043381155, 0.2543601417, 0.6496715284, 1.683082484", \
                        "0.02705270208, 0.0300564129, 0.03455210904, 0.04155281493, 0.05300132734, 0.1056946653, 0.254700474, 0.6500310829, 1.683082518", \
                        "0.03280264901, 0.03607744862, 0.04073765794, 0.04756197502, 0.05830419566, 0.1082627118, 0.2551874733, 0.6504185145, 1.683400179", \
                        "0.04026908885, 0.04401809938, 0.04920553424, 0.05640133849, 0.06684003452, 0.1132370288, 0.2563047658, 0.6506704055, 1.683789482");
                }
                ocv_sigma_rise_transition ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0001469621385, 0.0001845214708, 0.0002495691492, 0.0003617369413, 0.000552212759, 0.0008672620101, 0.001375919565, 0.002189401132, 0.003492560151, 0.00559110161, 0.008980518216, 0.01445741417, 0.02330733899", \
                        "0.0001469396942, 0.0001845078188, 0.000249520714, 0.000361685074, 0.0005521558055, 0.0008672173348, 0.001375901686, 0.002189401231, 0.003492561333, 0.005591101708, 0.008980518233, 0.0144574142, 0.02330733905", \
                        "0.0001453112816, 0.0001830970922, 0.0002484325113, 0.0003608969121, 0.0005515603922, 0.0008667668978, 0.001375645445, 0.002189317809, 0.00349255015, 0.005591101281, 0.008980518231, 0.01445741417, 0.02330733894", \
                        "0.0001309175345, 0.0001714569882, 0.0002398493791, 0.0003550650317, 0.0005478610944, 0.0008646268829, 0.001374622725, 0.002188982917, 0.003492496307, 0.005591098549, 0.008980518209, 0.01445741418, 0.02330733898", \
                        "0.0001272934168, 0.0001692308973, 0.0002318297562, 0.0003440861557, 0.0005362939866, 0.0008531041937, 0.001368749688, 0.002187007369, 0.003492154978, 0.005591080765, 0.008980518069, 0.01445741418, 0.02330733898", \
                        "0.0001120041924, 0.0001509909024, 0.0002184653593, 0.00033455427, 0.0005336969054, 0.000848048081, 0.001361943932, 0.00217997985, 0.003488308291, 0.005590874654, 0.008980516567, 0.01445741417, 0.02330733894", \
                        "8.45409739e-05, 0.0001216473314, 0.0001892770463, 0.0003065934406, 0.0005053863837, 0.0008343860306, 0.001360152528, 0.002179116264, 0.003487541993, 0.005583151372, 0.008980347158, 0.01445741411, 0.02330733889", \
                        "6.630318925e-05, 8.325514732e-05, 0.0001393729385, 0.0002560131806, 0.0004598553562, 0.0007968388617, 0.00133535168, 0.002179548462, 0.003490223363, 0.005589858095, 0.008973786947, 0.01445725628, 0.02330733891", \
                        "8.801797368e-05, 8.414535293e-05, 9.510441456e-05, 0.0001791739083, 0.0003784123562, 0.0007285749056, 0.001287563563, 0.002152190474, 0.003493779746, 0.005596053325, 0.008980930902, 0.01445124398, 0.02330721221", \
                        "0.0001333357703, 0.0001318416341, 0.0001273215516, 0.0001363985227, 0.0002675165335, 0.0006058033175, 0.001194320131, 0.002098629992, 0.00347125903, 0.00560418147, 0.008988813318, 0.01445849069, 0.023301324", \
                        "0.0002448896479, 0.000240892904, 0.0002414249416, 0.0002412591479, 0.0002535166633, 0.000455564109, 0.001021284119, 0.001983675896, 0.00342011336, 0.005590733932, 0.008999840469, 0.01446678023, 0.02330864968");
                }
                fall_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01572505979, 0.01744995866, 0.01998646447, 0.0237626759, 0.02949387907, 0.05236131039, 0.1124673271, 0.2763661327, 0.7105485449", \
                        "0.0157256372, 0.01744979146, 0.01998706817, 0.02376342925, 0.02949436774, 0.05236020286, 0.1124666894, 0.2763660237, 0.7105484991", \
                        "0.01572570791, 0.01745066483, 0.01998910842, 0.02376907314, 0.0295036241, 0.05236701314, 0.1124677665, 0.2763660084, 0.7105484975", \
                        "0.01573277604, 0.01746420055, 0.02001369544, 0.02380851077, 0.02955616836, 0.05240821611, 0.112477877, 0.2763663045, 0.7105485463", \
                        "0.01764523024, 0.01928871051, 0.02170189722, 0.02531468935, 0.03075919821, 0.05302841535, 0.11268118, 0.2763936329, 0.7105517717", \
                        "0.02132819078, 0.02303654887, 0.02546469065, 0.02898300588, 0.03428925971, 0.05591071629, 0.1141818599, 0.2766153371, 0.7105712884", \
                        "0.02635341079, 0.02820102347, 0.03077416131, 0.03436922551, 0.03954430692, 0.06018480784, 0.1170457289, 0.277860225, 0.7106707216", \
                        "0.03301350837, 0.0350610897, 0.0378676186, 0.04171471002, 0.04702485443, 0.06674588764, 0.1210929092, 0.279793196, 0.711538308", \
                        "0.04155150314, 0.04388159248, 0.04701973963, 0.05124984749, 0.0569524913, 0.07643554136, 0.1275999672, 0.2820516756, 0.7127419943");
                }
                ocv_sigma_fall_transition ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0003402846582, 0.0003471793043, 0.0003555887617, 0.0003774399114, 0.0004394479055, 0.0005795147594, 0.0008507869533, 0.001340194799, 0.00217988011, 0.003554777983, 0.005752374966, 0.009260756594, 0.01490081493", \
                        "0.0003402805457, 0.000347144728, 0.0003555466629, 0.0003773092922, 0.0004393238527, 0.0005794538534, 0.0008507391701, 0.0013401881, 0.002179887425, 0.003554785075, 0.005752376839, 0.009260759536, 0.0149008163", \
                        "0.0003402043856, 0.0003469372072, 0.0003550586431, 0.0003764062621, 0.000438332994, 0.0005787385294, 0.0008504092017, 0.0013400597, 0.00217984762, 0.003554775253, 0.005752378127, 0.00926075826, 0.01490081453", \
                        "0.0003398836263, 0.0003463154303, 0.0003538554167, 0.0003747910188, 0.0004367312705, 0.0005777080042, 0.0008499219573, 0.001339858227, 0.002179754135, 0.003554740729, 0.005752360369, 0.009260759787, 0.01490081345", \
                        "0.000337494008, 0.0003430621723, 0.000349796113, 0.000370482126, 0.000433334196, 0.0005757305475, 0.0008490370317, 0.001339480232, 0.002179552076, 0.003554661057, 0.005752347116, 0.00926075757, 0.01490081406", \
                        "0.0003037231211, 0.0003108588593, 0.0003204185964, 0.0003459896501, 0.0004155945405, 0.0005646897441, 0.0008428841777, 0.001336289231, 0.002178018783, 0.003554029492, 0.005752178904, 0.009260730256, 0.01490080588", \
                        "0.00013672832, 0.000113329276, 7.340383387e-05, 6.951190289e-05, 0.0002011668414, 0.0004181720891, 0.0007566109671, 0.00129079832, 0.002156211033, 0.003544912654, 0.005749285455, 0.00926012508, 0.01490069436", \
                        "0.0002363097601, 0.0002255498856, 0.0001928167945, 0.0001191743717, 8.410638366e-05, 0.0003015932271, 0.0006593874321, 0.001201415084, 0.00208718016, 0.003498691526, 0.005730387587, 0.009256073226, 0.01490008994", \
                        "0.0003513892349, 0.0003519595724, 0.0003373978413, 0.0002889554246, 0.0001751040934, 0.0001342849375, 0.0004954693227, 0.001087890326, 0.002016685755, 0.003446366335, 0.005697301345, 0.009231049583, 0.01489391206", \
                        "0.0004955190237, 0.0005118609508, 0.000515031989, 0.0004916335402, 0.0004179164271, 0.0002534114026, 0.0002777226664, 0.0008686357405, 0.001846357473, 0.003357650021, 0.00566459248, 0.009226946547, 0.01488250389", \
                        "0.000697416111, 0.0007400364681, 0.0007716515737, 0.0007761390301, 0.000738265477, 0.0006316417128, 0.0004261148501, 0.0006052451276, 0.001567118901, 0.003156976328, 0.005562526679, 0.009230787853, 0.01489265842");
                }
            }
        }
    }
}
