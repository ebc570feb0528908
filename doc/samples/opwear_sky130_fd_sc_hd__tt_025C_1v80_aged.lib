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
/* Left out: sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A->Y left out, its sigma misses the Monte Carlo with the review's seeds (samples 20261221, bootstrap 20261222, reference/montecarlo_review.toml): fall_transition at 0.8018 ns and 271.6 fF, inside a cell of the sigma grid across a valley of the transition sigma, written 0.3925 ps against 0.0988 ps, simultaneous interval [0.0745, 0.1261] */
/* Left out: cell sky130_fd_sc_hd__lpflow_clkinvkapwr_8, as an arc of it is. */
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
                    values("0.05639772236, 0.05986897176, 0.06496451955, 0.07247467593, 0.08370670596, 0.1277301582, 0.2389511532, 0.5274725723, 1.280026814", \
                        "0.06092705465, 0.06439544993, 0.06948699348, 0.07698499447, 0.08819666309, 0.1322139013, 0.2434780894, 0.5320126229, 1.284563143", \
                        "0.07176234966, 0.07520508838, 0.08025524271, 0.08769325205, 0.09883242666, 0.1427793948, 0.2541712071, 0.542827786, 1.295425295", \
                        "0.0933576407, 0.09691271416, 0.1021123731, 0.1097817422, 0.1209722785, 0.1648883484, 0.2763899975, 0.5652634815, 1.317985707", \
                        "0.1236152763, 0.1274290862, 0.1328788966, 0.1407082852, 0.1521804073, 0.1966619616, 0.3087604568, 0.5977478483, 1.350623366", \
                        "0.1410793708, 0.1452988161, 0.1511402007, 0.1593044046, 0.1710033289, 0.2154471287, 0.3277029168, 0.6170538351, 1.369983092", \
                        "0.1579672211, 0.1628641321, 0.1694889508, 0.1783813227, 0.1906084903, 0.2353035497, 0.3470756099, 0.6371567765, 1.390092426", \
                        "0.1713925364, 0.1771683153, 0.1849240419, 0.1951398045, 0.2085363936, 0.254139332, 0.3654587329, 0.6552942834, 1.408865153", \
                        "0.1764356744, 0.1832925456, 0.1924710991, 0.2044924553, 0.2199322292, 0.2679803178, 0.3789396822, 0.6681114618, 1.422364054");
                }
                ocv_sigma_cell_rise ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0009120407685, 0.0009481103605, 0.001004557708, 0.001096966722, 0.001256173515, 0.001537407109, 0.002028178193, 0.002859648044, 0.004236679655, 0.006489735475, 0.01015220421, 0.01608587218, 0.02568440761", \
                        "0.001003507318, 0.001036926469, 0.001089660123, 0.0011767375, 0.001327714616, 0.001597127503, 0.002074213123, 0.002892905271, 0.004259594193, 0.006505012768, 0.01016219609, 0.01609236447, 0.02568863707", \
                        "0.001243494581, 0.00127378092, 0.001320411693, 0.001395702025, 0.00152585319, 0.001763848277, 0.002202897779, 0.002985094851, 0.00432242585, 0.006546571994, 0.01018924149, 0.01610987963, 0.02570004213", \
                        "0.00160053796, 0.001619990666, 0.001653375229, 0.001711789048, 0.001818586452, 0.002022853586, 0.002416786968, 0.003148828844, 0.004440640417, 0.00662940737, 0.0102470686, 0.0161510111, 0.02573039271", \
                        "0.002397671922, 0.002411426014, 0.002446327455, 0.002447901063, 0.002497094813, 0.002641666305, 0.002956636126, 0.003586516532, 0.0047693434, 0.006863385294, 0.0104100968, 0.01626535126, 0.02581286226", \
                        "0.003557650497, 0.003566471442, 0.003581755403, 0.00360964527, 0.003664158107, 0.003781418847, 0.003953679538, 0.004442497541, 0.005452824911, 0.007367496827, 0.0107631885, 0.01650832595, 0.02598175598", \
                        "0.005321987871, 0.005327276408, 0.005337017757, 0.005355381622, 0.005391735366, 0.005468708307, 0.005639147976, 0.006006380925, 0.006741509856, 0.008380953635, 0.01149816814, 0.01701565007, 0.02632677331", \
                        "0.007973507322, 0.007976887594, 0.007983315887, 0.007995719355, 0.008020186468, 0.008071980189, 0.008188262981, 0.008454087188, 0.009056418255, 0.01028607067, 0.01297306423, 0.01806891204, 0.02704513099", \
                        "0.0119139297, 0.01192031096, 0.01192874434, 0.01194056689, 0.01195953952, 0.01199555165, 0.01207416786, 0.01225754104, 0.01268281119, 0.01366392528, 0.01574651631, 0.02018122515, 0.02853240907", \
                        "0.01770740612, 0.01772169947, 0.01774007031, 0.01776266541, 0.01778902002, 0.01782143772, 0.01787673913, 0.01800083834, 0.01829617016, 0.01899622319, 0.02062696259, 0.02415530596, 0.03150851939", \
                        "0.02616592914, 0.02619309441, 0.0262285547, 0.0262727231, 0.02632497476, 0.02637955214, 0.02643196613, 0.02651527287, 0.02671418316, 0.0272024238, 0.02837730936, 0.03112842803, 0.03711403838");
                }
                cell_fall ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.08015659364, 0.08293361991, 0.08680130923, 0.09210219248, 0.09932410974, 0.1231873488, 0.1744988143, 0.3013201384, 0.6309700124", \
                        "0.08511794904, 0.08788114672, 0.09173313103, 0.09701963382, 0.1042324004, 0.1280985366, 0.1794163676, 0.3062393164, 0.6358922911", \
                        "0.09829340402, 0.1010457698, 0.1048786541, 0.1101375933, 0.1173212378, 0.141166411, 0.1924959059, 0.3193283693, 0.6489879651", \
                        "0.1312799886, 0.1340137757, 0.1378209058, 0.1430460991, 0.1502009986, 0.1740529833, 0.2254495555, 0.352334259, 0.6820226215", \
                        "0.2023856805, 0.2054963583, 0.2097387061, 0.2154352095, 0.2230630803, 0.2478688623, 0.2996243299, 0.4265752305, 0.7562981923", \
                        "0.25475528, 0.2583352423, 0.2631752337, 0.269586531, 0.2779647943, 0.3041818811, 0.3573809273, 0.4845449301, 0.8141807583", \
                        "0.3217598384, 0.3259310791, 0.3315493029, 0.3389505423, 0.3484779355, 0.3769554942, 0.4316912405, 0.5599012818, 0.8893307909", \
                        "0.4076260134, 0.4125144928, 0.4190956673, 0.4277374739, 0.4387840279, 0.4707460913, 0.5279873918, 0.6566583719, 0.9867499069", \
                        "0.5179197589, 0.5236286188, 0.5313281074, 0.5414353583, 0.5543197375, 0.5910407072, 0.6523972103, 0.7822631787, 1.112367475");
                }
                ocv_sigma_cell_fall ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.002131399782, 0.002168507043, 0.002217653479, 0.002281738732, 0.00236665758, 0.002481603303, 0.002642102688, 0.002885326366, 0.003298746679, 0.004059291775, 0.005452283647, 0.007887267999, 0.01198310486", \
                        "0.002190533861, 0.002227487935, 0.002276196843, 0.002339815289, 0.002423981023, 0.002537704851, 0.002696440917, 0.002936494006, 0.003344498192, 0.00409701613, 0.005480628857, 0.007907119487, 0.0119963819", \
                        "0.002372841813, 0.00241003721, 0.002458995844, 0.002522291462, 0.002604669067, 0.002714534363, 0.002866729803, 0.003096332808, 0.003487343648, 0.00421485068, 0.005569120961, 0.007968521002, 0.012036816", \
                        "0.002564760733, 0.002602624719, 0.002652165565, 0.002715259034, 0.002795914088, 0.002901839324, 0.003047626216, 0.00326693839, 0.003641078439, 0.004343210898, 0.005666654068, 0.008036889343, 0.01208195478", \
                        "0.002881915622, 0.002920195247, 0.002969401827, 0.003030776833, 0.003107662604, 0.003207533004, 0.00334415485, 0.003548865724, 0.003898502102, 0.004561935836, 0.00583604709, 0.008157276605, 0.01216258651", \
                        "0.003622622695, 0.003635191007, 0.003660826113, 0.003701184396, 0.003758995721, 0.003840535762, 0.003957764751, 0.004137834557, 0.004448800802, 0.005048426446, 0.006232600421, 0.008455481607, 0.01237547893", \
                        "0.00541527498, 0.005415309691, 0.005416738136, 0.005422036191, 0.005435624719, 0.005462282806, 0.005474869793, 0.005574827657, 0.005810421825, 0.006298799287, 0.00730632155, 0.0093033656, 0.01300065791", \
                        "0.008044844907, 0.008045544901, 0.008046462206, 0.008048951068, 0.008056466486, 0.008074895515, 0.008112784388, 0.008188637054, 0.008343100812, 0.008627409235, 0.00940995215, 0.01107036874, 0.0143624899", \
                        "0.01191016397, 0.01191410736, 0.01191927719, 0.01192565646, 0.01193501661, 0.01195101584, 0.01198154627, 0.01203994694, 0.01215763932, 0.01241638424, 0.012947171, 0.01419796299, 0.0169427192", \
                        "0.01751471828, 0.01752730574, 0.01754273763, 0.01756142062, 0.01758429325, 0.0176131103, 0.01765110203, 0.01770687482, 0.01780173628, 0.01799163406, 0.01841534027, 0.01938025375, 0.02143113173", \
                        "0.02552365336, 0.02555096715, 0.02558547585, 0.02562790319, 0.02567906927, 0.02574043444, 0.0258130334, 0.02589679349, 0.02599722397, 0.0261515581, 0.02646062003, 0.02716238261, 0.02877751293");
                }
                rise_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01669947106, 0.01996455916, 0.02513266051, 0.03342409876, 0.04694139909, 0.1057358024, 0.262148753, 0.6714710652, 1.740176888", \
                        "0.0166986557, 0.01996611059, 0.02513456506, 0.03342810657, 0.04694712886, 0.1057371951, 0.2621487496, 0.6714710632, 1.740176886", \
                        "0.01672127644, 0.01999503992, 0.02517268489, 0.03347168979, 0.0469873119, 0.1057479857, 0.2621489438, 0.6714710651, 1.740176888", \
                        "0.01792580836, 0.02132126594, 0.02640995011, 0.03453439937, 0.04777375987, 0.1059014294, 0.2621529265, 0.6714710636, 1.740176886", \
                        "0.02105644655, 0.02404442734, 0.02885199869, 0.03668360166, 0.04966158293, 0.1077144901, 0.2629691091, 0.6714712031, 1.740176875", \
                        "0.0244854842, 0.02727478466, 0.03171947443, 0.03902272739, 0.05136490698, 0.1080430347, 0.2637596086, 0.6719230648, 1.740176451", \
                        "0.02942457316, 0.03224411481, 0.03646971878, 0.04318622816, 0.05457535391, 0.1090771887, 0.2640916286, 0.672796251, 1.740176873", \
                        "0.03594471576, 0.03904547612, 0.04345179978, 0.04990091413, 0.06031053549, 0.1113904897, 0.2641980807, 0.6735418889, 1.740927478", \
                        "0.04425066361, 0.04779901368, 0.05270591906, 0.05952263702, 0.06949608158, 0.1161919293, 0.2649331903, 0.6736834233, 1.741813615");
                }
                ocv_sigma_rise_transition ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0002066379817, 0.0002619214197, 0.0003567527904, 0.0005188986057, 0.000792519329, 0.001243378777, 0.001970136159, 0.00313226131, 0.004994711073, 0.007994996853, 0.01284130858, 0.02067243248, 0.03332648853", \
                        "0.000206574982, 0.0002618925779, 0.0003567056847, 0.0005188038592, 0.0007923997202, 0.001243259271, 0.001970073428, 0.003132249004, 0.004994710986, 0.007994996921, 0.0128413086, 0.02067243251, 0.0333264886", \
                        "0.0002045426402, 0.0002601399294, 0.0003552617922, 0.0005176822519, 0.0007914191062, 0.001242424849, 0.001969565983, 0.003132079048, 0.004994688022, 0.007994996101, 0.01284130856, 0.02067243251, 0.03332648853", \
                        "0.0001863255705, 0.000244788156, 0.0003434321532, 0.0005091694045, 0.0007857141412, 0.001239023072, 0.001967933938, 0.003131557729, 0.004994609456, 0.007994992543, 0.01284130857, 0.02067243248, 0.03332648859", \
                        "0.000198232952, 0.0002459945571, 0.0003371720363, 0.0004968576949, 0.0007678706414, 0.001219046275, 0.001958165456, 0.003128340157, 0.004994082938, 0.00799496764, 0.01284130841, 0.02067243251, 0.03332648863", \
                        "0.0001399840648, 0.0002061162006, 0.0003138242459, 0.0004921967636, 0.0007865722255, 0.001224918431, 0.001951840426, 0.003109143787, 0.00498690975, 0.007994619605, 0.01284130621, 0.02067243255, 0.03332648867", \
                        "6.691055071e-05, 0.000129321179, 0.0002453285943, 0.0004330641533, 0.0007360554964, 0.001224028481, 0.00196964924, 0.003127445596, 0.00498374614, 0.007960808948, 0.0128410627, 0.02067243252, 0.0333264887", \
                        "7.578904658e-05, 5.953582636e-05, 0.0001350404847, 0.000327844789, 0.0006507258848, 0.001158031706, 0.001945884387, 0.003169308432, 0.005006056998, 0.007992932031, 0.01281389197, 0.02067227837, 0.03332648871", \
                        "0.0001286847857, 0.000120081586, 9.087197398e-05, 0.0001847980156, 0.0005000237443, 0.001042573259, 0.001869905787, 0.003119573875, 0.00504606339, 0.008019131941, 0.01284441318, 0.02064804602, 0.03332642208", \
                        "0.0002043643502, 0.000212786604, 0.0002108238685, 0.0001851601236, 0.0003224011881, 0.0008379946958, 0.001726648274, 0.003042248817, 0.005008084186, 0.008061379638, 0.0128725372, 0.02067859022, 0.03330337865", \
                        "0.0003632731693, 0.0003783558377, 0.0003958009042, 0.0004027544458, 0.0003832678185, 0.0006141462102, 0.001461995632, 0.002881482864, 0.004942163667, 0.00803501502, 0.01291542955, 0.02070743634, 0.0333342271");
                }
                fall_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01478555632, 0.01648687765, 0.01900818416, 0.02278020482, 0.02852806993, 0.05144399747, 0.111511807, 0.2750493076, 0.7079266681", \
                        "0.01478568925, 0.01648734244, 0.01900920303, 0.02278243484, 0.028529975, 0.05144264261, 0.1115108711, 0.275049305, 0.7079266485", \
                        "0.01478727083, 0.01649084987, 0.01901824672, 0.0227996178, 0.02855337392, 0.05145672499, 0.1115128259, 0.2750493285, 0.7079266504", \
                        "0.01482135837, 0.01653943679, 0.01908653737, 0.02288855351, 0.02865205903, 0.05151822501, 0.1115256013, 0.2750495728, 0.7079266467", \
                        "0.01857326191, 0.02021974085, 0.02260858865, 0.02615242277, 0.031584788, 0.0533951889, 0.1121011529, 0.275104883, 0.70792684", \
                        "0.0226609304, 0.02443285658, 0.02691131336, 0.03043435312, 0.0356659411, 0.05688422298, 0.1144729725, 0.2755918534, 0.7079269267", \
                        "0.02806072311, 0.03004411047, 0.0327578214, 0.03648973922, 0.04172938967, 0.06196738841, 0.1177513795, 0.27718699, 0.7080113469", \
                        "0.0350638034, 0.03732296326, 0.04037949817, 0.04450708444, 0.05007329461, 0.06971040906, 0.1226486434, 0.279404874, 0.7091603072", \
                        "0.04383613174, 0.04641829771, 0.04990429749, 0.05458289068, 0.06074706526, 0.08081330911, 0.1305344807, 0.282183707, 0.7105724198");
                }
                ocv_sigma_fall_transition ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.000290983291, 0.0003013038806, 0.0003163911904, 0.0003480475634, 0.0004192604004, 0.000562878499, 0.0008297624192, 0.001305069927, 0.002118221685, 0.003450116216, 0.005581013573, 0.008985248435, 0.01445960503", \
                        "0.000290935968, 0.0003011984522, 0.0003161969256, 0.0003477948808, 0.0004190133144, 0.000562751017, 0.0008296998634, 0.001305062815, 0.002118234208, 0.003450127153, 0.00558101809, 0.008985250559, 0.01445960526", \
                        "0.0002905756767, 0.0003004191281, 0.0003147935481, 0.0003459382105, 0.0004174057669, 0.0005618013977, 0.0008292777852, 0.001304893059, 0.002118172543, 0.003450110886, 0.005581017081, 0.008985249965, 0.01445960497", \
                        "0.0002891721099, 0.0002982243884, 0.000311927364, 0.0003430155662, 0.0004152129737, 0.0005606156441, 0.0008287506671, 0.001304655057, 0.002118055638, 0.003450065903, 0.005581004289, 0.008985250973, 0.01445960444", \
                        "0.000280486518, 0.0002892558712, 0.0003034183479, 0.0003360762541, 0.000410567369, 0.0005580267119, 0.0008274314078, 0.001303955186, 0.002117674464, 0.003449912052, 0.005580972341, 0.008985257825, 0.01445960183", \
                        "6.231049077e-05, 7.603291824e-05, 0.0001300856698, 0.0002078210978, 0.0003255066669, 0.000505893855, 0.0007975743498, 0.001288139692, 0.002110121549, 0.003446877525, 0.005580122889, 0.008985131352, 0.01445959635", \
                        "0.0001113209569, 0.0001045969587, 7.790136213e-05, 6.555023397e-05, 0.0001791930971, 0.0003756575147, 0.0006919274287, 0.001208656256, 0.002064435611, 0.00342737007, 0.00557410906, 0.008984151795, 0.01445955101", \
                        "0.0001681100833, 0.0001781005855, 0.0001719222077, 0.0001283869839, 7.748374407e-05, 0.0002591593761, 0.0006060447332, 0.001147967475, 0.001995503512, 0.003371646576, 0.005531843208, 0.008976501361, 0.01445916474", \
                        "0.0002294409566, 0.0002533109327, 0.0002710313688, 0.000262688361, 0.0001977436121, 0.0001304259575, 0.0004290344356, 0.001002772135, 0.00191377883, 0.003318817012, 0.005506980484, 0.008948694475, 0.01443802092", \
                        "0.0003388342441, 0.0003691681237, 0.0004047618416, 0.0004288412826, 0.000414337869, 0.000325431331, 0.0002857965262, 0.0007701928883, 0.001716204079, 0.003203821609, 0.005487232518, 0.008938094763, 0.01443731738", \
                        "0.0005900235965, 0.0006187316124, 0.0006619782683, 0.00071018915, 0.0007396069075, 0.0007175664184, 0.0006089672863, 0.0006380975486, 0.001425620343, 0.002968092401, 0.005340041129, 0.008937172805, 0.01444420037");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.05969807561, 0.06316778333, 0.06826366899, 0.07577326184, 0.08700394908, 0.1310278791, 0.242251981, 0.530772049, 1.283324038", \
                        "0.06421332272, 0.06768271276, 0.07277603451, 0.08027953951, 0.09150107586, 0.1355301625, 0.246784416, 0.5353074098, 1.287851376", \
                        "0.0736869655, 0.07714229048, 0.08221090341, 0.08967724217, 0.1008537963, 0.1448487581, 0.2561926222, 0.5447879454, 1.297353856", \
                        "0.0930173773, 0.09656295939, 0.101731713, 0.1093133498, 0.120503518, 0.1644647199, 0.2759235713, 0.564685786, 1.317336116", \
                        "0.123655877, 0.1275139408, 0.1330352717, 0.1409525526, 0.1525017789, 0.1968968001, 0.3086289153, 0.5975482945, 1.350334449", \
                        "0.1425913602, 0.1467786914, 0.1526666421, 0.1609540369, 0.1728221323, 0.217471117, 0.32931234, 0.6183931321, 1.371241019", \
                        "0.1621451789, 0.1669071821, 0.1734450359, 0.182384727, 0.1948178033, 0.2400159839, 0.3517302576, 0.6411311811, 1.394016407", \
                        "0.1796157335, 0.1852062243, 0.1927869698, 0.2028915191, 0.2163832684, 0.2627395138, 0.3743728722, 0.663727082, 1.416855477", \
                        "0.1900927109, 0.1967485515, 0.2057263761, 0.2175794015, 0.2329696197, 0.2818265229, 0.3935706147, 0.6826419645, 1.436046925");
                }
                ocv_sigma_cell_rise ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0008799440898, 0.0009178974935, 0.0009768448914, 0.001072344608, 0.001235045412, 0.00152002436, 0.002014687083, 0.002849859636, 0.004229960708, 0.006485269493, 0.01014924254, 0.01608389936, 0.02568305614", \
                        "0.0009714288403, 0.001007179618, 0.001062721109, 0.001152872465, 0.001307143498, 0.001580105046, 0.002060897377, 0.002883141216, 0.004252838612, 0.006500494095, 0.01015917513, 0.01609031793, 0.02568720687", \
                        "0.001279563173, 0.001310092637, 0.001356840152, 0.001431893909, 0.001560975926, 0.001796151868, 0.002230134747, 0.003005947391, 0.004337136977, 0.006556344552, 0.0101954467, 0.01611366831, 0.02570225795", \
                        "0.001668059239, 0.001690007466, 0.001725750106, 0.001785558732, 0.001891694848, 0.002091500967, 0.002476021627, 0.003194958784, 0.004473188172, 0.006650569619, 0.0102599079, 0.01615822103, 0.02573393449", \
                        "0.00242521585, 0.002437945035, 0.002462318843, 0.002489505971, 0.002554009303, 0.00270282491, 0.003013436783, 0.003633189344, 0.004803313612, 0.006885297732, 0.01042254565, 0.0162712065, 0.02581440477", \
                        "0.003600455389, 0.003608978216, 0.003623594093, 0.003650118581, 0.003701884492, 0.003810310024, 0.00401871187, 0.004505554533, 0.005502783838, 0.007402034741, 0.01078389389, 0.01651866304, 0.02598507371", \
                        "0.005404671195, 0.005409983509, 0.005419511968, 0.005437216149, 0.005472301403, 0.00554652675, 0.005710755913, 0.006072066216, 0.006833279444, 0.008452656826, 0.01154724076, 0.01704508894, 0.02634189058", \
                        "0.008139084956, 0.00814187137, 0.008147579401, 0.008159033692, 0.008182479367, 0.008232732517, 0.008345887514, 0.008603856795, 0.00918711568, 0.01043825694, 0.01309145468, 0.01815056392, 0.02709587242", \
                        "0.01224487095, 0.01224691347, 0.01225057466, 0.01225812731, 0.01227397664, 0.01230815219, 0.01238533264, 0.01256432032, 0.01297771488, 0.0139292557, 0.01601153382, 0.02038642156, 0.02867512876", \
                        "0.01833006472, 0.0183355213, 0.01834277935, 0.01835248937, 0.01836700242, 0.01839277469, 0.01844627713, 0.01856941535, 0.0188588348, 0.01953894297, 0.02112053603, 0.02461174396, 0.03185902825", \
                        "0.02723972067, 0.02725403085, 0.02727278731, 0.02729618225, 0.02732419807, 0.02735687144, 0.02740142404, 0.02748677852, 0.02768547473, 0.02816381952, 0.02930251799, 0.03196840019, 0.03785639816");
                }
                cell_fall ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.09311013167, 0.09592306997, 0.09982971457, 0.1051853832, 0.1124895592, 0.1366505845, 0.1883352791, 0.3154482371, 0.6453072763", \
                        "0.09869448926, 0.1015053109, 0.1054113055, 0.1107672907, 0.1180740682, 0.1422444845, 0.1939345037, 0.3210495143, 0.6509118886", \
                        "0.1125375962, 0.1153442902, 0.1192432554, 0.1245885977, 0.1318839381, 0.1560488037, 0.2077490229, 0.3348725645, 0.664737725", \
                        "0.1459310568, 0.1487280408, 0.1526097843, 0.1579316059, 0.1651992905, 0.1893509078, 0.2410921515, 0.3682534189, 0.6981481874", \
                        "0.2216361599, 0.2246079393, 0.22867953, 0.2341920384, 0.2416494821, 0.2660710808, 0.3180060921, 0.4452601284, 0.7752095043", \
                        "0.27974721, 0.2831394876, 0.287730396, 0.2938420311, 0.301904147, 0.3276078366, 0.3805160322, 0.5078596725, 0.8377845503", \
                        "0.354359098, 0.3583104618, 0.3636191092, 0.3706222503, 0.3796713855, 0.4072397543, 0.461490685, 0.5896250445, 0.9194479966", \
                        "0.4501089756, 0.4547814664, 0.4610220842, 0.4691902785, 0.4796171578, 0.5101285191, 0.566456145, 0.6950840229, 1.025353881", \
                        "0.5727682112, 0.5783406704, 0.5857368066, 0.5953508752, 0.607525889, 0.6423253869, 0.7020183945, 0.8315927462, 1.161977057");
                }
                ocv_sigma_cell_fall ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.002547511849, 0.002585333207, 0.002634596864, 0.002697467791, 0.002779161334, 0.002888653374, 0.003040809532, 0.003269088231, 0.003654526827, 0.004369334665, 0.005704488293, 0.008083559757, 0.01213467336", \
                        "0.002627777223, 0.002665587149, 0.002714772558, 0.002777412241, 0.002858574798, 0.002966988933, 0.003117292411, 0.003341934391, 0.003720972881, 0.004425561927, 0.005747856577, 0.008114360226, 0.01215535998", \
                        "0.002836504587, 0.002874433914, 0.002923690409, 0.00298615315, 0.003066169468, 0.003171901799, 0.003316945831, 0.003532379624, 0.003895092958, 0.004573742209, 0.005862845883, 0.008196276421, 0.01221027688", \
                        "0.003039224551, 0.003077562343, 0.003127336277, 0.003189916644, 0.003269156459, 0.003372391937, 0.003512590207, 0.003719346401, 0.004067143395, 0.004721699647, 0.005978955287, 0.008279648077, 0.01226639814", \
                        "0.00335927354, 0.003398405626, 0.003448786396, 0.003511224668, 0.003588617652, 0.003687630561, 0.003820548312, 0.004015175163, 0.004341540939, 0.004960704093, 0.006169356649, 0.008418103211, 0.01236027364", \
                        "0.003901663546, 0.003939030196, 0.003986644458, 0.004044934578, 0.004116356246, 0.004207172967, 0.004328938639, 0.004506497774, 0.004803384839, 0.005371891871, 0.006506420617, 0.008670126181, 0.01253562836", \
                        "0.005449603878, 0.005449346229, 0.005451098374, 0.005455940234, 0.005456264375, 0.005485622464, 0.005559599981, 0.005693813999, 0.005937324106, 0.006418223824, 0.007409795809, 0.009386331142, 0.01306280916", \
                        "0.00811878882, 0.008117516, 0.008116792556, 0.008118381845, 0.008125608124, 0.008143754333, 0.008180555566, 0.008254939433, 0.008371520996, 0.008710610001, 0.009486881274, 0.01113199945, 0.01440761188", \
                        "0.0120673693, 0.01206749823, 0.01206823146, 0.0120703412, 0.01207569234, 0.01208863497, 0.01211644746, 0.01217161855, 0.01228612924, 0.01254079596, 0.01305173482, 0.01431534816, 0.01703393224", \
                        "0.01783908484, 0.01784454705, 0.017851687, 0.01786117962, 0.01787413825, 0.01789255021, 0.01792069463, 0.01796830647, 0.01805628441, 0.01824057348, 0.01865633941, 0.01959547067, 0.02164279062", \
                        "0.02615782931, 0.02617513133, 0.02619716194, 0.02622465545, 0.0262585333, 0.02630008167, 0.02635041623, 0.02641270927, 0.02649574881, 0.02663874428, 0.02693946689, 0.02762636352, 0.02920951363");
                }
                rise_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01669772412, 0.01996519559, 0.02513322618, 0.03342425136, 0.0469417153, 0.1057357968, 0.2621487559, 0.6714710696, 1.740176898", \
                        "0.01669834623, 0.0199653703, 0.02513390415, 0.03342617339, 0.0469443692, 0.105736209, 0.2621487368, 0.6714710669, 1.740176889", \
                        "0.0167131008, 0.01998310584, 0.0251566086, 0.03345244908, 0.04696878192, 0.1057424772, 0.2621488336, 0.6714710667, 1.740176903", \
                        "0.01762466515, 0.02088388475, 0.02599957718, 0.03414851536, 0.04746494345, 0.1058416022, 0.2621514009, 0.6714710682, 1.740176896", \
                        "0.02022456628, 0.0234019181, 0.0283874412, 0.03634226488, 0.04934096777, 0.1069796748, 0.2624958336, 0.671471123, 1.740176913", \
                        "0.02286316463, 0.02594313544, 0.0307553623, 0.03843688666, 0.0510410403, 0.107625615, 0.2628996683, 0.6716411893, 1.740176838", \
                        "0.02696118411, 0.03001731377, 0.03465613883, 0.04194633509, 0.05392776803, 0.1088691917, 0.2632662747, 0.6720159988, 1.740177029", \
                        "0.03269420946, 0.03596758092, 0.04067866088, 0.04769770474, 0.05891655542, 0.1112247643, 0.263706558, 0.6724232208, 1.74045948", \
                        "0.0402222281, 0.04393661045, 0.04911182919, 0.05636745704, 0.06712352621, 0.115807666, 0.2647185351, 0.6727145374, 1.740864362");
                }
                ocv_sigma_rise_transition ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0002065509166, 0.0002619339079, 0.0003567691288, 0.0005189018384, 0.0007925192774, 0.001243377153, 0.001970137165, 0.003132263238, 0.004994711626, 0.007994996822, 0.01284130853, 0.02067243241, 0.03332648849", \
                        "0.0002065771189, 0.0002619236992, 0.0003567293725, 0.0005188553701, 0.0007924572868, 0.001243324609, 0.001970117295, 0.003132264752, 0.004994713395, 0.007994996958, 0.01284130855, 0.02067243245, 0.03332648859", \
                        "0.0002052508976, 0.000260747611, 0.0003557728949, 0.0005181066799, 0.0007918281621, 0.001242805384, 0.001969814877, 0.00313216856, 0.004994701294, 0.007994996542, 0.01284130854, 0.0206724324, 0.03332648836", \
                        "0.0001905528139, 0.0002491206296, 0.0003472380369, 0.0005122107618, 0.0007879928365, 0.001240550172, 0.001968736911, 0.003131825538, 0.004994649918, 0.007994994195, 0.01284130852, 0.02067243241, 0.03332648848", \
                        "0.0001854958926, 0.0002408832696, 0.0003336675361, 0.0004963247571, 0.0007721866919, 0.001227000257, 0.001962330807, 0.003129733354, 0.004994310041, 0.007994978281, 0.01284130841, 0.02067243246, 0.03332648851", \
                        "0.0001644541813, 0.0002217083445, 0.0003195302468, 0.0004865030707, 0.0007690806723, 0.001218246923, 0.001951983344, 0.003119135988, 0.004990790344, 0.007994807734, 0.01284130739, 0.02067243243, 0.03332648841", \
                        "0.0001271038939, 0.00018433435, 0.0002832732609, 0.0004516625408, 0.0007355626703, 0.001204431041, 0.001947184591, 0.003118936783, 0.004987117944, 0.007981712351, 0.01284120877, 0.02067243238, 0.03332648827", \
                        "8.424286777e-05, 0.0001245691951, 0.0002175312573, 0.0003885943791, 0.0006791325253, 0.00115767311, 0.001922515531, 0.003125380436, 0.00499125637, 0.007991936265, 0.0128301925, 0.02067237809, 0.03332648829", \
                        "9.919140034e-05, 9.716176066e-05, 0.0001374065276, 0.000283670378, 0.0005768436335, 0.001073697984, 0.001864034531, 0.003090373249, 0.005000669683, 0.008000105285, 0.01284020346, 0.02066200688, 0.03332646966", \
                        "0.000150149434, 0.0001463508465, 0.0001393802041, 0.000183775372, 0.000419073708, 0.0009182424924, 0.001750625546, 0.003026229578, 0.004973952132, 0.008015305518, 0.01285017807, 0.0206721201, 0.03331619666", \
                        "0.0002553581531, 0.0002537717575, 0.000252704274, 0.0002487129106, 0.0003077997036, 0.0006903725106, 0.001530457234, 0.002888540711, 0.004914519126, 0.00799994046, 0.0128686796, 0.02068253362, 0.03332641608");
                }
                fall_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
                    values("0.01546937152, 0.01718552965, 0.01972225538, 0.02350337468, 0.02924844677, 0.0521099796, 0.1120685119, 0.2754519322, 0.7082269391", \
                        "0.01546959663, 0.01718512816, 0.01972285937, 0.02350409306, 0.02924892083, 0.05210876192, 0.1120678473, 0.2754518596, 0.7082268892", \
                        "0.01546987047, 0.01718644714, 0.01972567809, 0.02351085302, 0.02925917908, 0.05211578034, 0.1120689172, 0.2754518225, 0.7082268984", \
                        "0.01548043024, 0.01720440656, 0.01975530745, 0.02355549617, 0.02931590665, 0.0521577689, 0.112078919, 0.275452096, 0.7082269264", \
                        "0.0175138791, 0.0191485652, 0.02156168806, 0.02517742375, 0.03065144486, 0.05287917626, 0.1123164683, 0.2754850484, 0.7082307554", \
                        "0.02119113942, 0.022878919, 0.02529278735, 0.02881162921, 0.03413970018, 0.05576919486, 0.1138906153, 0.275743149, 0.7082506928", \
                        "0.02622996565, 0.02804025725, 0.03057572641, 0.03416365029, 0.03936527328, 0.06004561581, 0.1167520702, 0.2770157524, 0.7083609939", \
                        "0.03298470783, 0.0349698405, 0.03769481815, 0.04150111032, 0.04680723465, 0.0666042015, 0.1208356865, 0.278941193, 0.7092591891", \
                        "0.04169203052, 0.0439345349, 0.04693928699, 0.05108504331, 0.05673084268, 0.0763259168, 0.1274246429, 0.2812489637, 0.7104744728");
                }
                ocv_sigma_fall_transition ("del_1_11_13") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08066844981, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.5");
                    index_2("0.0005, 0.0008079201693, 0.00130547, 0.002109426804, 0.00340849, 0.005507565461, 0.00889933, 0.01437989124, 0.0232356, 0.0375449401, 0.0606665, 0.09802719487, 0.158396");
                    values("0.0003141680614, 0.0003204597412, 0.0003293856448, 0.0003533069548, 0.000417860104, 0.0005581919866, 0.0008246962575, 0.00130138186, 0.002116710917, 0.003450942076, 0.005583843927, 0.008989425892, 0.01446439194", \
                        "0.0003141712631, 0.0003204355051, 0.0003292999228, 0.0003531827295, 0.0004177418115, 0.0005581141225, 0.0008246522761, 0.001301374805, 0.002116720724, 0.003450949322, 0.00558384766, 0.008989426608, 0.01446439269", \
                        "0.0003140802729, 0.0003201739122, 0.000328721911, 0.0003522142077, 0.0004167634648, 0.000557471952, 0.0008243399902, 0.001301259111, 0.002116680575, 0.003450940594, 0.005583847458, 0.008989426555, 0.01446439126", \
                        "0.0003136646306, 0.0003194202057, 0.0003274105545, 0.0003505396712, 0.0004151967979, 0.0005564817821, 0.0008238874972, 0.001301070788, 0.00211659414, 0.003450907726, 0.005583831842, 0.008989425743, 0.01446439103", \
                        "0.0003108901572, 0.0003158133813, 0.0003231840673, 0.000346300115, 0.0004120268389, 0.0005547218457, 0.0008231028528, 0.001300723437, 0.00211640771, 0.003450832521, 0.005583818302, 0.008989428268, 0.01446438709", \
                        "0.0002718420054, 0.0002792721718, 0.0002903785946, 0.0003193673196, 0.0003927056354, 0.0005426430775, 0.0008162611457, 0.0012971156, 0.002114659919, 0.00345011335, 0.005583622793, 0.008989393084, 0.01446438175", \
                        "0.0001370367974, 0.0001143175508, 7.618215271e-05, 7.585019877e-05, 0.0001981606297, 0.0004054856644, 0.0007302561011, 0.00125074325, 0.002091987743, 0.003440485867, 0.005580526793, 0.008988739116, 0.01446426229", \
                        "0.0002369574347, 0.0002241227475, 0.0001900544176, 0.0001184869881, 9.05955012e-05, 0.0002981736342, 0.0006429649273, 0.001168689179, 0.002026082498, 0.003395506299, 0.00556050709, 0.008984422457, 0.01446362607", \
                        "0.0003580641975, 0.0003537563037, 0.0003341634872, 0.0002821021626, 0.0001700737799, 0.000138331893, 0.0004857287999, 0.001058005647, 0.001957236435, 0.003345248805, 0.005529638988, 0.008960800835, 0.01445658275", \
                        "0.0005162866334, 0.0005243883581, 0.0005178470796, 0.0004851642135, 0.0004056616365, 0.0002447712474, 0.000276323539, 0.0008459909059, 0.001791595627, 0.0032568569, 0.005501438366, 0.008956329618, 0.01444721758", \
                        "0.0007390617201, 0.0007729258494, 0.0007903406281, 0.000778543607, 0.0007270382855, 0.0006141992478, 0.0004172746639, 0.0005935428603, 0.00151977816, 0.003059895869, 0.005395227753, 0.008958092657, 0.01445692227");
                }
            }
        }
    }
}
