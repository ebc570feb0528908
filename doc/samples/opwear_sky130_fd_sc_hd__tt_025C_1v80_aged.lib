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
/* Left out: sky130_fd_sc_hd__lpflow_inputiso0n_1 SLEEP_B->X left out, its sigma misses the Monte Carlo check: fall_transition at 1.5 ns and 14.4 fF (largest slew) written 0.8373 ps against 0.6003 ps, simultaneous interval [0.4960, 0.7049] */
/* Left out: sky130_fd_sc_hd__lpflow_inputiso0n_1 A->X left out with its cell, whose other arcs are left out */
/* Left out: cell sky130_fd_sc_hd__lpflow_inputiso0n_1, as an arc of it is. */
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
                    values("0.01154269611, 0.01269133421, 0.01671319173, 0.02146412814, 0.03022104588, 0.04675178696, 0.07846653812, 0.1397707594, 0.2585536865, 0.3550022779, 0.4890573639, 0.9365817065", \
                        "0.01749611348, 0.01889791668, 0.02272407435, 0.02738493919, 0.03616995331, 0.05280389652, 0.08462976428, 0.1460296969, 0.2649136784, 0.3612847737, 0.4955527465, 0.9426574186", \
                        "0.02659978131, 0.02882948135, 0.03528267909, 0.04140401662, 0.05041655697, 0.06702064505, 0.09892977507, 0.160442893, 0.2794403458, 0.3758820944, 0.5100624315, 0.9572420681", \
                        "0.04122740791, 0.04495630361, 0.05567047054, 0.06569107687, 0.08011904318, 0.1004108673, 0.1322655411, 0.193806626, 0.3129014918, 0.4094024883, 0.5436556206, 0.9910950943", \
                        "0.05144235927, 0.05629908665, 0.07022952651, 0.08320530121, 0.101748912, 0.1275242699, 0.1629754305, 0.2244984529, 0.3435859147, 0.4401038769, 0.5743847592, 1.02190834", \
                        "0.0642884842, 0.07055675803, 0.08862102233, 0.1054706688, 0.1294542846, 0.1625333518, 0.2073850184, 0.2712884261, 0.3902710063, 0.4867785662, 0.6210692512, 1.068646373", \
                        "0.08062033842, 0.08860383575, 0.111872083, 0.133711413, 0.1648517183, 0.20756926, 0.2648558223, 0.3420483722, 0.4613470281, 0.5577777732, 0.6920400275, 1.13961273", \
                        "0.1019988813, 0.1119826562, 0.1414696878, 0.16948733, 0.2097914982, 0.2651173342, 0.3388482611, 0.4370233501, 0.5694158453, 0.6658341234, 0.7999803212, 1.247427572", \
                        "0.1304063003, 0.1426820798, 0.1794692412, 0.214990556, 0.2668647626, 0.3384499617, 0.4338299838, 0.559788279, 0.7264367371, 0.8303152218, 0.9642769807, 1.411318415", \
                        "0.1482498151, 0.161793252, 0.2026649877, 0.2424335215, 0.3009941574, 0.3822304993, 0.4907539098, 0.6337652772, 0.8218499552, 0.9383290639, 1.076152833, 1.522916575", \
                        "0.1586931, 0.1729058254, 0.2158769124, 0.2578679359, 0.3196664502, 0.4058945064, 0.521634529, 0.6739702806, 0.874237475, 0.9978421803, 1.14155027, 1.588225734", \
                        "0.169207373, 0.1841001942, 0.229364439, 0.2737295493, 0.3396019594, 0.4315626448, 0.554976978, 0.7175184852, 0.9302762839, 1.061329842, 1.213496003, 1.660551509");
                }
                ocv_sigma_cell_rise ("del_1_12_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("5.003028823e-05, 5.828031167e-05, 8.441427645e-05, 0.000113851546, 0.0001686476234, 0.000273158864, 0.0004743425081, 0.0008635988782, 0.001617859733, 0.002229629866, 0.003081665288, 0.005922398812", \
                        "0.0001009400079, 9.922309084e-05, 0.0001047954062, 0.0001351669004, 0.0001907836304, 0.0002960185614, 0.0004978740164, 0.0008876892544, 0.001642717874, 0.002254507461, 0.003106758739, 0.005949808381", \
                        "0.000223623769, 0.0002245014882, 0.0002250459144, 0.0002241786275, 0.0002428551156, 0.0003493252016, 0.0005522336758, 0.0009429588025, 0.001698754337, 0.002311011897, 0.003163547076, 0.006003276546", \
                        "0.00048955226, 0.0004936722042, 0.000500922666, 0.0005038124518, 0.0005049655798, 0.0005025547026, 0.000677908034, 0.001070174695, 0.001827284883, 0.002440126231, 0.003293239514, 0.006135317497", \
                        "0.0007190060371, 0.0007277475837, 0.0007445707243, 0.0007530010595, 0.0007588040784, 0.0007613615873, 0.0007933329062, 0.001186372163, 0.001944664504, 0.002557968573, 0.003411503583, 0.006254419943", \
                        "0.001048969475, 0.001065439413, 0.001100955914, 0.001121192762, 0.001137335693, 0.001147168421, 0.001151934462, 0.001362914893, 0.00212254647, 0.002736525, 0.003590674598, 0.006434678618", \
                        "0.001531101559, 0.00155513197, 0.00161771826, 0.001660004559, 0.001697366583, 0.001723529889, 0.001738713351, 0.001745567672, 0.002392237352, 0.003007050111, 0.003862104555, 0.006707694436", \
                        "0.002261277358, 0.002285042265, 0.00236947837, 0.002443172216, 0.002519684137, 0.002579905033, 0.002618564924, 0.002639124872, 0.00280286583, 0.003417160283, 0.004273200392, 0.007121207589", \
                        "0.003398859537, 0.00340797507, 0.003485581604, 0.003586395265, 0.003718736547, 0.003842156099, 0.0039298991, 0.003981515574, 0.004009422686, 0.004058711439, 0.004895538249, 0.007747405433", \
                        "0.004192430691, 0.004188001836, 0.004244859941, 0.004349761531, 0.004510583023, 0.004678557557, 0.004806673669, 0.004885718085, 0.004929580112, 0.00494155997, 0.005320411223, 0.008172487481", \
                        "0.004661958074, 0.004649196002, 0.004690612417, 0.004793663234, 0.004966889747, 0.005159892041, 0.005313407922, 0.005410501091, 0.005465194873, 0.005480421576, 0.005579657186, 0.008420518286", \
                        "0.00518765702, 0.005165538033, 0.005187989119, 0.005286071282, 0.005469520578, 0.00568882787, 0.005871597411, 0.005990299899, 0.00605823433, 0.006077507596, 0.006091123583, 0.00869575491");
                }
                cell_fall ("del_1_12_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("0.01205254457, 0.01328565059, 0.01762840011, 0.02273958194, 0.03200884032, 0.04925227311, 0.08212466439, 0.1455421831, 0.268450263, 0.367880816, 0.5066235041, 0.9690041536", \
                        "0.01613333476, 0.01758232814, 0.02195090894, 0.02704475992, 0.03646192617, 0.05394270869, 0.08702171261, 0.1505876231, 0.2735302451, 0.3731511875, 0.511816046, 0.974294001", \
                        "0.02175745755, 0.02397763522, 0.03076196587, 0.03749436351, 0.04758419569, 0.06514363325, 0.0984461933, 0.1622275963, 0.2853359799, 0.3850339037, 0.5237862664, 0.9861149321", \
                        "0.02847215355, 0.03198866373, 0.04262254172, 0.05309179748, 0.06876790035, 0.09142739682, 0.1253776936, 0.1892883881, 0.3125816124, 0.4123657123, 0.5512057552, 1.013770204", \
                        "0.03162221382, 0.03608632861, 0.04952029392, 0.06268059609, 0.0822962897, 0.1105707948, 0.1504369669, 0.2143177243, 0.3376237869, 0.4374383386, 0.5763166588, 1.038968898", \
                        "0.03374371913, 0.03942568975, 0.05646929701, 0.07310137998, 0.09777582779, 0.1331943654, 0.1829037552, 0.2527030218, 0.3758274925, 0.4756250294, 0.6145130979, 1.07721739", \
                        "0.03366141611, 0.04090248366, 0.06259668144, 0.0836894115, 0.1148789509, 0.1594283176, 0.2216020356, 0.3078953639, 0.4342232299, 0.5338691248, 0.6726894622, 1.13534702", \
                        "0.02966895243, 0.03883497578, 0.06632357779, 0.09305208915, 0.1325508801, 0.1887908173, 0.2668656059, 0.3746925874, 0.5232376846, 0.6228637618, 0.7614138967, 1.223778681", \
                        "0.01908415892, 0.03055862162, 0.06512605104, 0.09888404545, 0.1489776571, 0.2201269862, 0.3185647578, 0.4537917594, 0.6388988687, 0.7561064488, 0.8970164081, 1.358475339", \
                        "0.0102669188, 0.02304305683, 0.06164475561, 0.09945478954, 0.1557513439, 0.2357537129, 0.3463826187, 0.498031577, 0.704982028, 0.8357275036, 0.9894195911, 1.45037867", \
                        "0.005048271538, 0.01849846796, 0.05915848299, 0.09907067016, 0.1584464847, 0.2430704908, 0.360396604, 0.520942566, 0.7400936137, 0.8783461842, 1.040478434, 1.504185737", \
                        "-0.001711339394, 0.01246782631, 0.05545450345, 0.09769875398, 0.1608446779, 0.2507260155, 0.3750846357, 0.5452880897, 0.7768887973, 0.9229042887, 1.094265058, 1.563928124");
                }
                ocv_sigma_cell_fall ("del_1_12_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("8.395718878e-05, 9.516749956e-05, 0.000133107636, 0.000176084268, 0.0002520248943, 0.0003918364261, 0.0006578050014, 0.001170889362, 0.002164764541, 0.002963889557, 0.004092751727, 0.007820651096", \
                        "0.000150922665, 0.0001525608052, 0.0001638871021, 0.0002082166779, 0.0002867252997, 0.0004293569795, 0.0006974012154, 0.001211808626, 0.002206476688, 0.003012299476, 0.004133281271, 0.007871825853", \
                        "0.0003418638738, 0.0003447276066, 0.0003515593927, 0.0003555158511, 0.0003704196639, 0.000516915257, 0.0007886177513, 0.001305714592, 0.002302227995, 0.003108803176, 0.004231660221, 0.007970542983", \
                        "0.0007659914765, 0.0007736871728, 0.0007908530075, 0.0008016993007, 0.000811372498, 0.0008174325966, 0.000998132027, 0.001520990079, 0.002521448619, 0.003329508492, 0.004453610489, 0.008196969265", \
                        "0.001140350505, 0.001153842045, 0.001183650833, 0.001202351003, 0.00121991734, 0.001232162464, 0.001239939836, 0.001715957803, 0.002721078744, 0.003530600286, 0.004655879885, 0.008400961595", \
                        "0.001686801587, 0.001710986022, 0.001765533095, 0.001799930076, 0.001832629809, 0.001856662598, 0.001873168117, 0.002009817224, 0.003022367026, 0.003834429706, 0.004961730366, 0.008709654989", \
                        "0.00246913744, 0.002512092354, 0.002612724719, 0.002678859698, 0.002742561981, 0.002791262224, 0.002826097122, 0.002844397869, 0.003474919027, 0.004291599892, 0.005422822093, 0.00917673513", \
                        "0.003576626225, 0.003650012317, 0.003830912716, 0.0039573155, 0.00408354171, 0.004184370831, 0.004257175909, 0.00429848959, 0.004324606069, 0.004979312489, 0.006117582794, 0.009882536598", \
                        "0.005146246053, 0.005262242192, 0.005563684598, 0.005790776986, 0.006031593324, 0.006236995755, 0.006389536742, 0.006481774056, 0.006539747559, 0.00655527869, 0.007159408734, 0.01094749924", \
                        "0.006169902413, 0.006311328351, 0.006687757415, 0.006983003721, 0.007307893655, 0.007596560803, 0.007816539944, 0.00795330551, 0.008039304213, 0.008062944042, 0.008081462442, 0.01166735172", \
                        "0.006757383747, 0.00691235738, 0.007329633507, 0.007663339963, 0.008037730517, 0.008378124687, 0.008641456305, 0.00880770984, 0.008912331061, 0.008941566063, 0.008964081048, 0.01208615384", \
                        "0.007402760239, 0.007571828208, 0.008031964552, 0.008406813879, 0.008836045183, 0.009235572649, 0.009550061302, 0.009751809682, 0.00987912537, 0.00991518508, 0.009942882694, 0.01254978837");
                }
                rise_transition ("del_1_12_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("0.005124371154, 0.006395771296, 0.01119740106, 0.01734209524, 0.02925382061, 0.05235246016, 0.09716042615, 0.1840960945, 0.352780276, 0.4896217682, 0.680090333, 1.315205435", \
                        "0.007089712468, 0.007831592788, 0.01156855346, 0.01738400977, 0.02925378529, 0.05235246286, 0.09716046829, 0.1840957792, 0.3527796939, 0.4896219011, 0.6800910298, 1.315207081", \
                        "0.01198385076, 0.01334394053, 0.01761277605, 0.02140562567, 0.0308869052, 0.05235152483, 0.09716045371, 0.184095896, 0.3527797662, 0.4896219418, 0.6800916827, 1.315207932", \
                        "0.02101852009, 0.02303831156, 0.02902992066, 0.03495956572, 0.04421824307, 0.06016368319, 0.09888675213, 0.1840951919, 0.3527795415, 0.4896219785, 0.6800919509, 1.315208285", \
                        "0.02823888525, 0.03084077972, 0.03834645251, 0.04555019368, 0.05644729104, 0.07261660392, 0.1061130328, 0.1849422766, 0.3527792504, 0.4896219304, 0.6800918214, 1.315209098", \
                        "0.03776041138, 0.04118736484, 0.05092094612, 0.06001192501, 0.07329563151, 0.09280635097, 0.1230196756, 0.1928110774, 0.3527601651, 0.4896219244, 0.6800911178, 1.315208922", \
                        "0.05027480565, 0.05481632675, 0.06771803881, 0.07952109271, 0.09619530936, 0.1199173173, 0.1543955082, 0.2142332847, 0.3592670492, 0.4901517169, 0.6800787999, 1.315208612", \
                        "0.06677158432, 0.07262906339, 0.08959899277, 0.1052093342, 0.126815787, 0.1566396144, 0.1982153124, 0.2589669857, 0.3844758094, 0.5037011672, 0.6825474508, 1.315208844", \
                        "0.08892057238, 0.09624676491, 0.1181806414, 0.1388197176, 0.1675317034, 0.2060618768, 0.257524922, 0.3299857573, 0.4428811244, 0.5467758327, 0.7082731678, 1.315198655", \
                        "0.1029796579, 0.1110641569, 0.1356984712, 0.1592335224, 0.1923245875, 0.236512979, 0.2944539151, 0.3745085621, 0.4907388422, 0.5859360159, 0.7367776696, 1.318730336", \
                        "0.111023912, 0.1194404394, 0.1452577969, 0.1701221064, 0.2054449297, 0.2527111923, 0.3150027266, 0.3995519864, 0.520789356, 0.6114413397, 0.7567122015, 1.32472427", \
                        "0.1196520112, 0.1284928835, 0.1559336474, 0.1825772649, 0.2205748342, 0.2714146333, 0.3371343693, 0.4262616993, 0.552907491, 0.6415498785, 0.7804538405, 1.333561359");
                }
                ocv_sigma_rise_transition ("del_1_12_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("1.963791753e-05, 2.715768122e-05, 5.54075297e-05, 9.155770393e-05, 0.0001617350996, 0.0002979904881, 0.0005624642006, 0.001075709288, 0.002071650479, 0.002879271638, 0.004004168772, 0.007754353913", \
                        "3.037560301e-05, 1.764239488e-05, 2.802554128e-05, 9.139371029e-05, 0.0001617354602, 0.0002979905247, 0.0005624640383, 0.001075715323, 0.002071667054, 0.00287928518, 0.004004280045, 0.007754328565", \
                        "1.591042667e-05, 1.622563954e-05, 2.500170356e-05, 1.088753832e-05, 9.957611125e-05, 0.0002875656449, 0.0005624641925, 0.00107571474, 0.002071668648, 0.002879280525, 0.00400426482, 0.00775430389", \
                        "1.006612269e-05, 9.306135135e-06, 1.410382288e-05, 1.604879024e-05, 1.955438612e-05, 0.000120705777, 0.0004660940001, 0.001075942495, 0.002071670455, 0.002879275067, 0.004004260231, 0.007754292011", \
                        "5.524091502e-05, 4.37784453e-05, 2.091452544e-05, 1.448507248e-05, 1.579020774e-05, 2.211795544e-05, 0.0003237250501, 0.0009885607677, 0.002071796049, 0.002879380745, 0.00400433932, 0.007754270187", \
                        "0.000152641533, 0.0001366569978, 8.805455781e-05, 5.425129437e-05, 3.012070854e-05, 2.211620896e-05, 0.0001192079305, 0.0007741866567, 0.002057526203, 0.002879564146, 0.004004466249, 0.007754274716", \
                        "0.0003078399485, 0.0002984770907, 0.0002361996144, 0.0001706671184, 0.0001007982132, 5.276345102e-05, 3.507506665e-05, 0.0004572228609, 0.001734495294, 0.002774587852, 0.004005188033, 0.007754277517", \
                        "0.0005052311355, 0.0005222267365, 0.0004898069901, 0.000405639508, 0.0002767545174, 0.0001552844229, 8.198223055e-05, 6.018430462e-05, 0.001249198669, 0.002285418132, 0.003732238798, 0.007754280978", \
                        "0.000718081062, 0.0007841169829, 0.0008538127794, 0.0007998989596, 0.0006298998005, 0.0004033732572, 0.0002162308383, 0.0001139957636, 0.0005527804346, 0.001555813459, 0.002993446352, 0.007748220064", \
                        "0.0008208744817, 0.0009187175828, 0.001067883541, 0.001058410637, 0.0008948878589, 0.0006170094282, 0.000346658703, 0.0001773626204, 0.0001714368794, 0.001077784247, 0.002496726332, 0.007306706843", \
                        "0.0008696129499, 0.0009850229544, 0.001180678289, 0.001201782219, 0.001052036485, 0.0007532001935, 0.000435503803, 0.0002228228733, 0.0001271991819, 0.0008129437492, 0.00221009262, 0.007012438576", \
                        "0.0009158098561, 0.001049861246, 0.001296320033, 0.001353685679, 0.001226035548, 0.0009117108679, 0.0005438834013, 0.0002804461493, 0.0001552536447, 0.0005405543728, 0.001896204746, 0.006686310192");
                }
                fall_transition ("del_1_12_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("0.00448579779, 0.0056987449, 0.01028262467, 0.01616121699, 0.02757034802, 0.04971106303, 0.09267549463, 0.1760435887, 0.3378126319, 0.469016003, 0.6517090672, 1.260798069", \
                        "0.006138584639, 0.006954932706, 0.01066572754, 0.01612771153, 0.02757039926, 0.04971106398, 0.09267553589, 0.1760438311, 0.3378122441, 0.4690159472, 0.6517084545, 1.260796926", \
                        "0.01015806499, 0.01167290471, 0.01622563207, 0.020658394, 0.02957511258, 0.04988013016, 0.09267544664, 0.1760437425, 0.3378120959, 0.4690159254, 0.6517087857, 1.260796987", \
                        "0.01782355305, 0.02019328395, 0.02711150731, 0.03380586107, 0.04394498887, 0.05978341066, 0.09567329177, 0.1760814477, 0.3378120501, 0.4690159228, 0.6517090275, 1.260797018", \
                        "0.02379130034, 0.02680640802, 0.03547905392, 0.04374528894, 0.05607214656, 0.07426802531, 0.1052893225, 0.1783648823, 0.3378099923, 0.469015907, 0.6517075081, 1.26079685", \
                        "0.03179091667, 0.03565374171, 0.04664683227, 0.05698064928, 0.07214832055, 0.09418674094, 0.1263858106, 0.1899326091, 0.3386116308, 0.4690159187, 0.6517054321, 1.260796816", \
                        "0.04263704031, 0.047594354, 0.06162447113, 0.07465288743, 0.09346951869, 0.1204718661, 0.1592235931, 0.2178476149, 0.3505634961, 0.4721033344, 0.6518127283, 1.260796935", \
                        "0.05742617784, 0.06369588412, 0.0815333578, 0.09807571328, 0.1216968462, 0.1551765493, 0.2024210283, 0.2701389505, 0.3855055485, 0.4945392574, 0.6600330381, 1.2607968", \
                        "0.07780704023, 0.0856199676, 0.1081814144, 0.1292426308, 0.1592714062, 0.2011969004, 0.2592680109, 0.3414089404, 0.459759943, 0.5529571271, 0.6999854578, 1.262701382", \
                        "0.09085666175, 0.09950519556, 0.1247315694, 0.1484394681, 0.1823436682, 0.2294678285, 0.2941468024, 0.3850233869, 0.5147221968, 0.6030815101, 0.7390054013, 1.274707032", \
                        "0.09827613505, 0.1073024564, 0.1337544732, 0.1587403031, 0.1946959196, 0.2446434264, 0.3134591394, 0.4092604479, 0.545212772, 0.6349363226, 0.7651673768, 1.285946996", \
                        "0.1063816221, 0.1158914487, 0.1439636666, 0.170574653, 0.2088365534, 0.2619254389, 0.3341968887, 0.4350304524, 0.5776618594, 0.6712811215, 0.7961125984, 1.301099087");
                }
                ocv_sigma_fall_transition ("del_1_12_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859455765, 0.282311, 0.4286162702, 0.650743, 0.9879850707, 1.217365026, 1.351313264, 1.5");
                    index_2("0.0005, 0.00188259, 0.00708829, 0.01375417192, 0.0266887, 0.05178700692, 0.100488, 0.1949872733, 0.378354, 0.5270413572, 0.7341605804, 1.42457");
                    values("3.074300474e-05, 4.070266726e-05, 7.679981217e-05, 0.0001232213494, 0.0002132962189, 0.0003880544194, 0.0007271473448, 0.001385125724, 0.002661823225, 0.003697108884, 0.00513927978, 0.009946333175", \
                        "9.604601974e-06, 8.738572434e-06, 4.495242715e-05, 0.000121766731, 0.0002132962334, 0.0003880537652, 0.0007271427275, 0.001385113523, 0.002661839617, 0.003697110144, 0.005139288762, 0.009946421741", \
                        "3.1539527e-06, 3.599877861e-06, 4.241357797e-06, 7.032023235e-06, 0.0001189326372, 0.0003548760315, 0.000727142021, 0.001385117204, 0.002661849179, 0.003697128639, 0.005139258317, 0.009946361072", \
                        "1.735166198e-05, 1.576667625e-05, 1.366777796e-05, 1.259331051e-05, 1.186058091e-05, 0.0001011175256, 0.0005509162883, 0.001386113651, 0.002661853161, 0.003697131657, 0.005139247211, 0.009946391299", \
                        "4.630440154e-05, 4.2236551e-05, 3.225421951e-05, 2.634715873e-05, 2.294535257e-05, 2.080041203e-05, 0.0003241043951, 0.001188722265, 0.002662618582, 0.003697780746, 0.005139753003, 0.009946386492", \
                        "9.900958058e-05, 9.527555917e-05, 7.70859577e-05, 6.065744196e-05, 4.705206625e-05, 3.775455421e-05, 3.098986682e-05, 0.0008479543081, 0.002513095502, 0.00369881672, 0.005140510305, 0.009946379964", \
                        "0.000178058522, 0.0001825073053, 0.0001671644232, 0.000138495986, 0.0001051319489, 7.697931774e-05, 5.934348488e-05, 0.0003423710212, 0.002001643705, 0.003350002247, 0.005143699698, 0.009946386821", \
                        "0.0002829105818, 0.0003089328353, 0.0003236756081, 0.0002917601294, 0.0002320809303, 0.0001642191196, 0.0001165014559, 9.208164742e-05, 0.001227320204, 0.002575151864, 0.004450581024, 0.009946405272", \
                        "0.0004012926203, 0.0004659526131, 0.0005556456113, 0.0005490014592, 0.0004749747561, 0.000350781746, 0.0002433852867, 0.0001741245613, 0.0001837813777, 0.001409133859, 0.003279437016, 0.009517486915", \
                        "0.0004593887138, 0.0005508787265, 0.0007008154395, 0.000724947239, 0.0006591370644, 0.0005068391225, 0.000353474037, 0.0002426799618, 0.0001745910588, 0.000655504143, 0.002485412838, 0.00872173813", \
                        "0.000485687785, 0.0005928145056, 0.0007793586584, 0.0008248524453, 0.0007695950031, 0.0006056202296, 0.0004257484102, 0.0002877685461, 0.0002024493021, 0.000295643627, 0.00202537713, 0.008256582819", \
                        "0.0005089663354, 0.0006331210329, 0.0008611174443, 0.0009326050494, 0.0008930894829, 0.0007205075067, 0.0005123273451, 0.0003422681227, 0.0002353957822, 0.0002036629297, 0.001522446083, 0.007739965539");
                }
            }
        }
    }
}
