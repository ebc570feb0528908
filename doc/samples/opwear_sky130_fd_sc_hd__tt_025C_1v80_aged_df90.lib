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
/* Left out: sky130_fd_sc_hd__lpflow_inputiso0n_1 A->X left out, its sigma misses the Monte Carlo with the review's seeds (samples 20261221, bootstrap 20261222, reference/montecarlo_review.toml): cell_rise at 0.0626 ns and 0.87 fF written 1.148 ps against 0.970 ps, simultaneous interval [0.806, 1.133] */
/* Left out: sky130_fd_sc_hd__lpflow_inputiso0n_1 SLEEP_B->X left out, its sigma misses the Monte Carlo check: fall_transition at 1.5 ns and 14.4 fF (largest slew) written 0.8608 ps against 0.6291 ps, simultaneous interval [0.5005, 0.7643] */
/* Left out: cell sky130_fd_sc_hd__lpflow_inputiso0n_1, as an arc of it is. */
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
    lu_table_template ("del_1_12_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
        area : 16.2656;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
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
            rise_capacitance : 0.01879088174;
            fall_capacitance : 0.01303828814;
            capacitance : 0.01591458494;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            clock : "false";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_transition : 1.5;
            max_capacitance : 1.42457;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!KAPWR+VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_12_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("0.01159356764, 0.01275082846, 0.01680973233, 0.02160881444, 0.030452601, 0.04713778456, 0.07913919196, 0.1409899469, 0.2608271839, 0.3581599184, 0.4933760464, 0.9448625121", \
                        "0.01761259134, 0.01901384568, 0.0228458209, 0.0275502419, 0.03641983998, 0.05321062533, 0.08532773307, 0.1472779897, 0.2672194428, 0.3644757031, 0.4999032111, 0.9509762763", \
                        "0.02688563224, 0.02911369203, 0.03556605752, 0.04168858685, 0.05073256131, 0.06749014777, 0.09969229998, 0.1617600423, 0.281819412, 0.3791483495, 0.5144895456, 0.9656333757", \
                        "0.04193886791, 0.04565905822, 0.05635928497, 0.06637236049, 0.08080170491, 0.1010939339, 0.1331950458, 0.1952906827, 0.3154518674, 0.4128426905, 0.5482585887, 0.9996684822", \
                        "0.05258751461, 0.05741748975, 0.07130385207, 0.08425769305, 0.1027972089, 0.1285657424, 0.1640233373, 0.2261404357, 0.346295646, 0.4437049217, 0.5791491108, 1.030645989", \
                        "0.06616565166, 0.07237552012, 0.09033173386, 0.1071231072, 0.1310812563, 0.1641334233, 0.2089876182, 0.2731774046, 0.3932269184, 0.4906264569, 0.6260803999, 1.077633629", \
                        "0.08374028407, 0.09161213483, 0.1146371477, 0.1363353282, 0.167376928, 0.2100220728, 0.2673014519, 0.3444771552, 0.4646811938, 0.5620051395, 0.6974274814, 1.1489792", \
                        "0.1071107057, 0.1169164001, 0.1459775083, 0.1737219208, 0.2137850483, 0.2689318234, 0.3426124044, 0.4407323024, 0.5732551809, 0.6706457262, 0.8059456396, 1.257372776", \
                        "0.1387204324, 0.1507428965, 0.1868726972, 0.2219132413, 0.2732586408, 0.3444357683, 0.4396182294, 0.5654384365, 0.7320859855, 0.8360316292, 0.9711139459, 1.422144591", \
                        "0.158784769, 0.1720310327, 0.2121105179, 0.2512748829, 0.3091206365, 0.389778051, 0.497974003, 0.6407671009, 0.8288321463, 0.9453162018, 1.083559629, 1.534345641", \
                        "0.1704002199, 0.1842914532, 0.2264210035, 0.2677577958, 0.3288511274, 0.4144746809, 0.5298005017, 0.6818952952, 0.8820381566, 1.005608374, 1.149437014, 1.600099394", \
                        "0.1825090016, 0.1970555, 0.2413773625, 0.28500172, 0.3499451477, 0.4411149814, 0.5640190712, 0.7262198565, 0.9389193517, 1.069963315, 1.222052845, 1.672727154");
                }
                ocv_sigma_cell_rise ("del_1_12_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("5.239945388e-05, 6.112839867e-05, 8.90529676e-05, 0.0001205616979, 0.0001789717367, 0.0002901931258, 0.0005042373176, 0.0009183578593, 0.001720744977, 0.002371530147, 0.003277842956, 0.006299722239", \
                        "0.0001049731897, 0.0001010543889, 0.0001100963528, 0.0001424926653, 0.0002018054955, 0.0003138579433, 0.0005286441552, 0.0009433638938, 0.001746592343, 0.002397416666, 0.003304060472, 0.006328350834", \
                        "0.0002325696621, 0.000233527125, 0.0002342828809, 0.0002335493131, 0.0002557106791, 0.0003690754996, 0.0005850226022, 0.001000740013, 0.00180480139, 0.002456141382, 0.003363092182, 0.006384121186", \
                        "0.0005081031335, 0.0005127783191, 0.0005210649148, 0.0005245124278, 0.0005261316973, 0.0005215479014, 0.0007153880746, 0.001132797343, 0.001938297146, 0.002590273343, 0.00349784765, 0.006521316452", \
                        "0.0007438424617, 0.000754039822, 0.0007735273515, 0.0007832960038, 0.0007901922394, 0.0007934454108, 0.000835055096, 0.001253392371, 0.002060196998, 0.002712681169, 0.003620716003, 0.006645090818", \
                        "0.001078989683, 0.001098939574, 0.00114101067, 0.001164546573, 0.001183340014, 0.001194909372, 0.001200714507, 0.001436550592, 0.002244899312, 0.002898130203, 0.003806841125, 0.006832404469", \
                        "0.001560314437, 0.001592095557, 0.001669483331, 0.001719634178, 0.00176344052, 0.001793814184, 0.001811552969, 0.001819751951, 0.002524843236, 0.003179037687, 0.004088763506, 0.007116074768", \
                        "0.002272708824, 0.002312710819, 0.002428992538, 0.002520197626, 0.00261137559, 0.002681602879, 0.002726428408, 0.002750309985, 0.002950705953, 0.003604703093, 0.004515632835, 0.007545662924", \
                        "0.003355827492, 0.003395445712, 0.0035369496, 0.003674709959, 0.003838841784, 0.003985162125, 0.004087359966, 0.004146951129, 0.004179222332, 0.004258315021, 0.005161406481, 0.008196053162", \
                        "0.00409956107, 0.00413503898, 0.004279109589, 0.004436615348, 0.004643507856, 0.004845468513, 0.004995518565, 0.005086757188, 0.005137363597, 0.005151217341, 0.005601905752, 0.008637448471", \
                        "0.004536536969, 0.004568925763, 0.004711174925, 0.004876558483, 0.005105050974, 0.005339290671, 0.005519718433, 0.005631894769, 0.005694899109, 0.005712487857, 0.0058613981, 0.008894955369", \
                        "0.00502369168, 0.005052316967, 0.005190539496, 0.005362079755, 0.005611636941, 0.005880835424, 0.006096517196, 0.006233863255, 0.006312077767, 0.006334306787, 0.006350071018, 0.009180658247");
                }
                cell_fall ("del_1_12_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("0.01186542093, 0.01307314285, 0.01732994025, 0.02234256283, 0.03143935542, 0.04837063857, 0.08065700162, 0.142948955, 0.2636804772, 0.3613417054, 0.4976326806, 0.9518530245", \
                        "0.01579126039, 0.01723774568, 0.02158711237, 0.02658237266, 0.03582236468, 0.05298314593, 0.08546918793, 0.1479044802, 0.2686674674, 0.3665037442, 0.5027335009, 0.9570284768", \
                        "0.02097733736, 0.02319322257, 0.02996813286, 0.03669419629, 0.04676152232, 0.06399495458, 0.09669511868, 0.1593370568, 0.2802597045, 0.3781706232, 0.5144835642, 0.9686273181", \
                        "0.02670132133, 0.03020761491, 0.04081838018, 0.05127209696, 0.06693640054, 0.08958466576, 0.1231607958, 0.1859186216, 0.3070150495, 0.4050078085, 0.5414042019, 0.995772274", \
                        "0.02895504046, 0.03339974791, 0.04679362806, 0.05992801741, 0.07952622977, 0.1077826931, 0.1476425447, 0.2105075546, 0.331609166, 0.4296289178, 0.5660597487, 1.020510859", \
                        "0.02976276394, 0.0354085011, 0.05237490564, 0.06895653541, 0.09359645935, 0.1289794638, 0.1786769357, 0.248225164, 0.3691347074, 0.4671319702, 0.6035669163, 1.058062826", \
                        "0.02777410642, 0.03494493852, 0.05647562623, 0.07746336359, 0.108569068, 0.1530464331, 0.2151984035, 0.3014642035, 0.4265030633, 0.524342524, 0.6606988743, 1.115137483", \
                        "0.02101021603, 0.03005559354, 0.05724823837, 0.08377611518, 0.1230913036, 0.1791747214, 0.2571890652, 0.3649535882, 0.5134905571, 0.6117777502, 0.747847172, 1.20197404", \
                        "0.00642878545, 0.01771400464, 0.05178632214, 0.08517567961, 0.1348644208, 0.2056783712, 0.3039362359, 0.4390255185, 0.6241182374, 0.7413295939, 0.8810601567, 1.334259658", \
                        "-0.005052163647, 0.007492760484, 0.04547799595, 0.08281487314, 0.1385579101, 0.2180896055, 0.3284344497, 0.47987429, 0.6867921999, 0.8175379842, 0.9711698933, 1.424532243", \
                        "-0.01192568355, 0.001276598506, 0.04128758633, 0.0806954003, 0.1395205084, 0.2236513854, 0.3406131051, 0.5009295755, 0.7199528977, 0.858166793, 1.020271096, 1.477343818", \
                        "-0.02027547955, -0.006375365581, 0.0358570841, 0.07750954737, 0.1399273189, 0.2291672505, 0.3530960671, 0.522983393, 0.7545148339, 0.9005178894, 1.071797338, 1.536081712");
                }
                ocv_sigma_cell_fall ("del_1_12_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("6.811732535e-05, 7.723712376e-05, 0.0001077077917, 0.0001422098489, 0.0002031433938, 0.0003152207517, 0.0005283735196, 0.0009395939703, 0.001736193448, 0.002376735885, 0.003281410961, 0.006270632131", \
                        "0.000125412326, 0.0001267856155, 0.0001335565287, 0.0001691726528, 0.0002321890433, 0.0003465799796, 0.0005614593355, 0.0009737839749, 0.001771056077, 0.002417110499, 0.003316011381, 0.006312603996", \
                        "0.0002837852415, 0.0002862734204, 0.0002921198896, 0.0002955266949, 0.0003021662157, 0.000419762877, 0.0006376669096, 0.001052211157, 0.001851021414, 0.002497573115, 0.00339765982, 0.006394864149", \
                        "0.0006356806018, 0.0006421704521, 0.000656761845, 0.0006660943488, 0.000674510979, 0.0006799173922, 0.000812571579, 0.001231922467, 0.002034023031, 0.002681796682, 0.003582916699, 0.006583604676", \
                        "0.0009460490202, 0.0009574167469, 0.0009827510537, 0.0009988226774, 0.001013981416, 0.001024762747, 0.001031562665, 0.001394687412, 0.002200617365, 0.002849615667, 0.003751704329, 0.006753845888", \
                        "0.001398104861, 0.001418394076, 0.001464744092, 0.001494380197, 0.001522652749, 0.001543748558, 0.00155815469, 0.001640001184, 0.002451985257, 0.003103122194, 0.004006912876, 0.007011448746", \
                        "0.002045099264, 0.002080506732, 0.002165095132, 0.002221934501, 0.002277150492, 0.002320131286, 0.002350406468, 0.002366613013, 0.002829612959, 0.003484598068, 0.004391669166, 0.007401173181", \
                        "0.002964568195, 0.003023692392, 0.003171620014, 0.003278185897, 0.00338682422, 0.00347511464, 0.003539080684, 0.003575789615, 0.00359827123, 0.00405841115, 0.004971285457, 0.007989992548", \
                        "0.00428028741, 0.00436904126, 0.004606960686, 0.00479328694, 0.004996659605, 0.005174724656, 0.005308444469, 0.005390248634, 0.005440751786, 0.005454497039, 0.005840777743, 0.008878225462", \
                        "0.005146112222, 0.005251869188, 0.005542772382, 0.005780509477, 0.006050965574, 0.006299002378, 0.006491078607, 0.006612342929, 0.006687536837, 0.006708587759, 0.006724544874, 0.009478543587", \
                        "0.005645300949, 0.005759861334, 0.006078817568, 0.006344749178, 0.006654049018, 0.006944938935, 0.007174344525, 0.007321596687, 0.007413207258, 0.007439217914, 0.007458934093, 0.009827791647", \
                        "0.00619531313, 0.006318882578, 0.006666760112, 0.006962443699, 0.007314051403, 0.007653398826, 0.007926587944, 0.008105028316, 0.008216695953, 0.008248770241, 0.008273069317, 0.01021443062");
                }
                rise_transition ("del_1_12_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("0.005152027247, 0.006433712559, 0.01127442446, 0.0174696843, 0.0294792455, 0.05276785248, 0.09794455627, 0.1855959354, 0.3556688863, 0.4936785492, 0.6856727709, 1.326015311", \
                        "0.007069977968, 0.007828499463, 0.01161649387, 0.01753827652, 0.02947919684, 0.05276785655, 0.09794461659, 0.1855955115, 0.3556681369, 0.4936786664, 0.6856737447, 1.326017921", \
                        "0.01200374017, 0.01336424847, 0.0176312459, 0.0214320971, 0.0310356981, 0.05274391006, 0.09794459727, 0.1855956658, 0.3556682086, 0.4936786852, 0.6856745588, 1.326019216", \
                        "0.02100981023, 0.02303929049, 0.0290454996, 0.03498026478, 0.0442354829, 0.06034756479, 0.09953973004, 0.1855950946, 0.3556679108, 0.493678691, 0.6856749364, 1.32601959", \
                        "0.02814512352, 0.03076657207, 0.03832147023, 0.04554967247, 0.05646215492, 0.07252704299, 0.1065734783, 0.1863232188, 0.35566778, 0.4936786619, 0.6856749497, 1.326020754", \
                        "0.03753618049, 0.04098483386, 0.05079805638, 0.05994078339, 0.07327779607, 0.09281684878, 0.1231856593, 0.1938964848, 0.3556274842, 0.4936786381, 0.6856742547, 1.32602051", \
                        "0.04986075371, 0.05439890618, 0.06736321545, 0.07925106974, 0.09606424812, 0.1198744614, 0.1543951945, 0.214875457, 0.361684292, 0.4940691328, 0.6856661106, 1.32602008", \
                        "0.06614425164, 0.07195752614, 0.08892188704, 0.1046128821, 0.126442938, 0.1564421262, 0.1981534037, 0.2589664782, 0.3862021728, 0.5069291651, 0.6877505215, 1.326020395", \
                        "0.08810407804, 0.09532457366, 0.1170846728, 0.137713539, 0.1666217616, 0.2054433118, 0.2572830532, 0.3299251035, 0.4435792361, 0.5489532739, 0.7124484693, 1.326084743", \
                        "0.1020728085, 0.1100151423, 0.1343718889, 0.1578283511, 0.1910605493, 0.2355707534, 0.294035641, 0.3743663259, 0.4906648554, 0.5874039564, 0.7402464348, 1.328906917", \
                        "0.1100536631, 0.1183260871, 0.1438838766, 0.1686979836, 0.2041686576, 0.2517853333, 0.3144701976, 0.3993023496, 0.5206896522, 0.6125047007, 0.7598006091, 1.334624807", \
                        "0.1186612153, 0.1273188795, 0.1543650651, 0.1808496469, 0.2189040595, 0.2700605096, 0.3364551587, 0.4259788649, 0.5528092896, 0.6421825086, 0.7830448358, 1.342859737");
                }
                ocv_sigma_rise_transition ("del_1_12_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("2.106916323e-05, 2.908526464e-05, 5.916365443e-05, 9.76647738e-05, 0.0001724028351, 0.0003175170699, 0.0005991865624, 0.001145806275, 0.002206516303, 0.003066651236, 0.004264598841, 0.008258752829", \
                        "3.027062856e-05, 1.666548456e-05, 3.08796291e-05, 9.761116748e-05, 0.0001724033101, 0.0003175172084, 0.0005991865447, 0.001145807733, 0.002206515804, 0.003066647867, 0.004264766307, 0.008258653046", \
                        "1.37912598e-05, 1.410585307e-05, 3.03741829e-05, 1.033166287e-05, 0.0001084220112, 0.0003100230706, 0.0005991864046, 0.001145808656, 0.002206523192, 0.00306664228, 0.004264774886, 0.008258620144", \
                        "1.206413281e-05, 9.703380721e-06, 1.208354823e-05, 1.40353266e-05, 2.336192973e-05, 0.0001338143564, 0.0005015249233, 0.001146058671, 0.002206521515, 0.003066635747, 0.004264770116, 0.008258626288", \
                        "5.636462484e-05, 4.604812567e-05, 2.377866896e-05, 1.544482207e-05, 1.541581925e-05, 1.907389911e-05, 0.000352655652, 0.001060394003, 0.00220665878, 0.003066753652, 0.00426485834, 0.008258607523", \
                        "0.0001450763182, 0.0001322421059, 8.922807837e-05, 5.717839683e-05, 3.312521307e-05, 2.366561277e-05, 0.0001382451303, 0.0008362316371, 0.002198356037, 0.003066949163, 0.00426499729, 0.00825861156", \
                        "0.0002796048487, 0.0002753070813, 0.0002263909542, 0.0001683020099, 0.0001030135834, 5.577999497e-05, 3.809517714e-05, 0.0005046603055, 0.001864651448, 0.002971935869, 0.004265797171, 0.00825861441", \
                        "0.0004436346641, 0.0004650644556, 0.0004521905233, 0.0003845991634, 0.0002708321604, 0.0001567780653, 8.621477843e-05, 7.826773945e-05, 0.001357259942, 0.002460461083, 0.004000727734, 0.008258612128", \
                        "0.0006137428505, 0.0006788150655, 0.0007635105432, 0.0007339241484, 0.0005966170386, 0.0003939298413, 0.0002178779137, 0.000118228112, 0.0006268850521, 0.001697592955, 0.003228331425, 0.008259548066", \
                        "0.0006931632179, 0.0007856983335, 0.0009420227188, 0.0009572875221, 0.0008354223201, 0.0005941774459, 0.0003443419564, 0.0001811865509, 0.0002168249981, 0.00119678468, 0.002709006515, 0.007829729797", \
                        "0.0007299406616, 0.0008375105834, 0.001034953534, 0.001079650934, 0.0009753667587, 0.0007205552013, 0.0004298657641, 0.0002261060966, 0.0001355257583, 0.0009180248163, 0.002409217031, 0.007522031049", \
                        "0.0007640727568, 0.0008875332856, 0.001129470986, 0.001208253399, 0.001129060913, 0.0008665991386, 0.0005336250356, 0.0002828153489, 0.0001636054206, 0.0006291811845, 0.002080696668, 0.007181034608");
                }
                fall_transition ("del_1_12_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("0.004418018081, 0.005611005332, 0.01011559619, 0.01589233946, 0.02710472892, 0.0488639217, 0.09108810173, 0.1730198832, 0.3320010852, 0.4609172216, 0.6404895592, 1.239083536", \
                        "0.006138157336, 0.00697832943, 0.01057244606, 0.01589301574, 0.02710474311, 0.04886392299, 0.09108810897, 0.1730199332, 0.3320010201, 0.4609171507, 0.6404893064, 1.239082657", \
                        "0.01016017992, 0.01167538407, 0.0162291357, 0.0206898264, 0.02932702583, 0.04911651066, 0.09108808377, 0.1730199234, 0.3320010047, 0.4609170943, 0.6404894377, 1.23908283", \
                        "0.0178095847, 0.02018375526, 0.02711049061, 0.03380893755, 0.04394984862, 0.05959267134, 0.09449719596, 0.1730224127, 0.3320009611, 0.4609170941, 0.6404895391, 1.239082866", \
                        "0.02373316, 0.02675745387, 0.03545573146, 0.04373589471, 0.05607431996, 0.07427575527, 0.1046273389, 0.175811626, 0.3319995426, 0.4609171097, 0.6404885475, 1.239082832", \
                        "0.03166714148, 0.03553790959, 0.04656849522, 0.05692897146, 0.07212879361, 0.09418562109, 0.1263886127, 0.1881506904, 0.3331781405, 0.4609171101, 0.6404871151, 1.239082795", \
                        "0.04241330881, 0.04735906806, 0.06140968321, 0.07447951551, 0.09337799642, 0.1204338577, 0.1592174309, 0.2172316526, 0.3462912968, 0.4648412266, 0.6404907605, 1.239082828", \
                        "0.05708905105, 0.0633155996, 0.08112183333, 0.09769749632, 0.1214480796, 0.1550320205, 0.2023683578, 0.2701331624, 0.3829907342, 0.489028713, 0.6504586455, 1.239082782", \
                        "0.07736810348, 0.0850833918, 0.1074849437, 0.1285178216, 0.1586587616, 0.2007591063, 0.2590826237, 0.3413494556, 0.4597436375, 0.5500976358, 0.6930832896, 1.242107952", \
                        "0.09037604706, 0.09889279494, 0.1238750382, 0.147505638, 0.1814879374, 0.2288051978, 0.2938339476, 0.3848992802, 0.5146812124, 0.601948461, 0.7339167198, 1.255911312", \
                        "0.09778532356, 0.106678778, 0.1329000775, 0.1578253557, 0.1938504254, 0.2440020798, 0.3130644605, 0.4090575143, 0.5451224767, 0.6346647614, 0.7610407721, 1.268101008", \
                        "0.1058738963, 0.1152114111, 0.1429399082, 0.1694127979, 0.2076982206, 0.2609766931, 0.3336977893, 0.4347983823, 0.5775729615, 0.6712057667, 0.7932389884, 1.284520637");
                }
                ocv_sigma_fall_transition ("del_1_12_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("2.46390422e-05, 3.25084105e-05, 6.133062253e-05, 9.843708358e-05, 0.000170441132, 0.0003101330891, 0.0005811829123, 0.001107119821, 0.00212769685, 0.002955233583, 0.004107972808, 0.007950484275", \
                        "8.65649893e-07, 9.528911426e-06, 3.336586928e-05, 9.129791057e-05, 0.000170442181, 0.0003101327315, 0.0005811814047, 0.00110712868, 0.002127673665, 0.002955206355, 0.004107940622, 0.00795055152", \
                        "2.308670756e-06, 2.629456957e-06, 3.151282275e-06, 1.065304901e-05, 8.922555052e-05, 0.000277997632, 0.000581180068, 0.001107121946, 0.002127663569, 0.002955195217, 0.004107940721, 0.007950474412", \
                        "1.500599764e-05, 1.311553858e-05, 1.012748195e-05, 8.938618841e-06, 8.356492618e-06, 6.792006691e-05, 0.0004274226645, 0.001107848493, 0.002127673507, 0.002955201593, 0.004107941927, 0.007950492305", \
                        "4.137416976e-05, 3.744195275e-05, 2.693701714e-05, 2.049892977e-05, 1.666723664e-05, 1.470709478e-05, 0.0002393205666, 0.0009308976872, 0.00212821556, 0.002955670055, 0.004108304511, 0.007950477915", \
                        "8.797561359e-05, 8.509359439e-05, 6.827227703e-05, 5.202652588e-05, 3.747263612e-05, 2.795610391e-05, 2.069248153e-05, 0.000648025754, 0.001980343041, 0.002956408322, 0.004108847452, 0.007950478712", \
                        "0.0001557802957, 0.0001615661204, 0.0001503074564, 0.0001241056347, 9.061322919e-05, 6.154235835e-05, 4.422061177e-05, 0.0002305802528, 0.001555424246, 0.002634166339, 0.004107343377, 0.007950478839", \
                        "0.0002418655755, 0.0002677410376, 0.0002884198313, 0.0002631575169, 0.0002076047176, 0.0001414884967, 9.296426964e-05, 6.829442549e-05, 0.0009129914661, 0.001990562411, 0.003491003076, 0.007950491668", \
                        "0.0003344123136, 0.0003958336374, 0.0004879811941, 0.0004912255145, 0.0004290858833, 0.0003145164475, 0.0002069572367, 0.0001365686465, 0.0001059784837, 0.001023977715, 0.002518100649, 0.007509252697", \
                        "0.0003766141105, 0.0004617634523, 0.00060901192, 0.0006432034449, 0.0005936221364, 0.000457872707, 0.0003078377296, 0.0001966057355, 0.0001316659487, 0.0004128129816, 0.001859476674, 0.006848101981", \
                        "0.00039448823, 0.000493275995, 0.0006734950465, 0.0007284769303, 0.0006911886201, 0.0005479871184, 0.0003742480983, 0.0002368888263, 0.0001546999364, 0.0001614212123, 0.001478941743, 0.006461693286", \
                        "0.0004091113932, 0.0005226820127, 0.0007398430883, 0.0008194558076, 0.0007993639459, 0.0006521426556, 0.0004537798264, 0.0002861040394, 0.0001824747852, 0.000153040661, 0.001065448453, 0.006032611116");
                }
            }
        }
    }
}
