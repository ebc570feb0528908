/* Made by tests/sta/trim_library.py build/lib/opwear_sky130_fd_sc_hd__tt_025C_1v80_aged.lib tests/cases/liberty/inputiso0n_1_aged.lib --cell sky130_fd_sc_hd__lpflow_inputiso0n_1 --points 3; do not edit. */
/* sky130_fd_sc_hd__lpflow_inputiso0n_1 of opwear_sky130_fd_sc_hd__tt_025C_1v80_aged.lib, with the first 3 points of every index and table. */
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
        index_1("1, 2, 3");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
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
        index_1("0.0100000000, 0.0230506000, 0.0531329000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810");
    }
    lu_table_template ("del_1_9_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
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
            rise_capacitance : 0.0009347831899;
            fall_capacitance : 0.0008950024419;
            capacitance : 0.0009148928159;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
            clock : "false";
        }
        pin ("SLEEP_B") {
            direction : "input";
            rise_capacitance : 0.0009557605012;
            fall_capacitance : 0.000901083717;
            capacitance : 0.0009284221091;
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
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.05639900622, 0.05986998728, 0.0649658205", \
                        "0.06092739901, 0.06439613633, 0.069487474", \
                        "0.07176208949, 0.07520513711, 0.08025498324");
                }
                ocv_sigma_cell_rise ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.0009135525215, 0.0009496980192, 0.001006299638", \
                        "0.001004911546, 0.001038504073, 0.00109134273", \
                        "0.001245290582, 0.001275644603, 0.001322400953");
                }
                cell_fall ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.0801559127, 0.08293199678, 0.08679824674", \
                        "0.08511726039, 0.08787974406, 0.09173314371", \
                        "0.09829314656, 0.1010444254, 0.1048789589");
                }
                ocv_sigma_cell_fall ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.002135924545, 0.002173088558, 0.002222382679", \
                        "0.002194941669, 0.002232254322, 0.002280879224", \
                        "0.002377209866, 0.002414498516, 0.002463618488");
                }
                rise_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.01669941413, 0.01996482886, 0.0251326571", \
                        "0.0166986948, 0.01996577641, 0.02513456389", \
                        "0.01672127377, 0.01999506907, 0.02517268275");
                }
                ocv_sigma_rise_transition ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.0002074320668, 0.0002629463474, 0.000358145663", \
                        "0.0002074345557, 0.0002628852907, 0.0003580846635", \
                        "0.0002052508592, 0.0002611282155, 0.0003566305821");
                }
                fall_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.01478554859, 0.01648824385, 0.01900818094", \
                        "0.01478568711, 0.01648862977, 0.01900919687", \
                        "0.01478726809, 0.01649204546, 0.01901824148");
                }
                ocv_sigma_fall_transition ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.0002916291955, 0.0003020230656, 0.0003171538286", \
                        "0.0002915926825, 0.0003019073578, 0.0003169636564", \
                        "0.0002912200983, 0.00030114112, 0.0003155590712");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.05969915455, 0.06316898592, 0.06826473771", \
                        "0.06421367154, 0.06768314687, 0.07277637262", \
                        "0.07368702779, 0.07714234108, 0.08221103636");
                }
                ocv_sigma_cell_rise ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.0008814383414, 0.0009195053342, 0.0009786244416", \
                        "0.0009728683862, 0.001008725027, 0.001064433932", \
                        "0.00128082568, 0.001311399265, 0.001358303");
                }
                cell_fall ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.09310984331, 0.09592511185, 0.09983177283", \
                        "0.0986965773, 0.1015055889, 0.1054136915", \
                        "0.112547269, 0.1153507191, 0.1192460438");
                }
                ocv_sigma_cell_fall ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.002553014665, 0.002591196355, 0.002640477908", \
                        "0.002633506182, 0.002671412383, 0.002720681824", \
                        "0.002842242384, 0.002880231504, 0.002928184324");
                }
                rise_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.01669767244, 0.01996524414, 0.02513322677", \
                        "0.01669834809, 0.01996546148, 0.02513390332", \
                        "0.01671309821, 0.01998308888, 0.02515660489");
                }
                ocv_sigma_rise_transition ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.0002073646822, 0.0002629476583, 0.0003581539072", \
                        "0.0002073601099, 0.0002629349051, 0.0003581136541", \
                        "0.0002059737994, 0.000261743923, 0.000357150238");
                }
                fall_transition ("del_1_9_9") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.01546936669, 0.01718686653, 0.0197222499", \
                        "0.01546959712, 0.01718693474, 0.01972285425", \
                        "0.0154698732, 0.0171879983, 0.0197256737");
                }
                ocv_sigma_fall_transition ("del_1_9_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0008079201693, 0.00130547");
                    values("0.0003145708706, 0.000320924704, 0.0003299047417", \
                        "0.0003145383823, 0.0003208960217, 0.0003297945804", \
                        "0.0003144837002, 0.0003206257808, 0.0003292255627");
                }
            }
        }
    }
}
