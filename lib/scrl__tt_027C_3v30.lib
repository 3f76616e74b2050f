/* Written by scrl.characterise from ngspice runs on the netlists of signoff extract. */
library ("scrl__tt_027C_3v30") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 3.3;
    nom_temperature : 27;
    operating_conditions ("tt_027C_3v30") {
        process : 1;
        voltage : 3.3;
        temperature : 27;
    }
    default_operating_conditions : "tt_027C_3v30";
    voltage_map ("PC_P", 3.3);
    voltage_map ("PC_N", 0);
    voltage_map ("VNW", 3.3);
    voltage_map ("VSUB", 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 3;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_leakage_power_density : 0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    lu_table_template ("delay_8x8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
        index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
    }
    power_lut_template ("energy_8x8") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
        index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
    }

    cell ("scrl_fill_1") {
        area : 1.9536;
        cell_leakage_power : 0;
        pg_pin ("PC_N") {
            pg_type : primary_ground;
            voltage_name : "PC_N";
            related_bias_pin : "VSUB";
        }
        pg_pin ("PC_P") {
            pg_type : primary_power;
            voltage_name : "PC_P";
            related_bias_pin : "VNW";
        }
        pg_pin ("VNW") {
            pg_type : nwell;
            voltage_name : "VNW";
            physical_connection : device_layer;
        }
        pg_pin ("VSUB") {
            pg_type : pwell;
            voltage_name : "VSUB";
            physical_connection : device_layer;
        }
    }

    cell ("scrl_inv_1") {
        area : 5.8608;
        cell_leakage_power : 6.3864;
        leakage_power () {
            when : "!A";
            value : 12.7349;
        }
        leakage_power () {
            when : "A";
            value : 0.0379082;
        }
        pg_pin ("PC_N") {
            pg_type : primary_ground;
            voltage_name : "PC_N";
            related_bias_pin : "VSUB";
        }
        pg_pin ("PC_P") {
            pg_type : primary_power;
            voltage_name : "PC_P";
            related_bias_pin : "VNW";
        }
        pg_pin ("VNW") {
            pg_type : nwell;
            voltage_name : "VNW";
            physical_connection : device_layer;
        }
        pg_pin ("VSUB") {
            pg_type : pwell;
            voltage_name : "VSUB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00342356;
            rise_capacitance : 0.00342345;
            fall_capacitance : 0.00342367;
            max_transition : 3;
            related_power_pin : "PC_P";
            related_ground_pin : "PC_N";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.1;
            power_down_function : "!PC_P + PC_N";
            related_power_pin : "PC_P";
            related_ground_pin : "PC_N";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "0.0359279, 0.0411899, 0.0513357, 0.080273, 0.126896, 0.218879, 0.49342, 0.950421", \
                        "0.0456412, 0.0504997, 0.0602308, 0.0889337, 0.13578, 0.228118, 0.503024, 0.960182", \
                        "0.0579388, 0.0648248, 0.0768805, 0.105544, 0.151943, 0.244221, 0.519298, 0.976593", \
                        "0.075315, 0.0839846, 0.0995298, 0.137888, 0.186821, 0.278101, 0.55257, 1.00975", \
                        "0.115242, 0.127624, 0.149435, 0.202287, 0.272883, 0.384187, 0.656556, 1.1117", \
                        "0.166414, 0.183074, 0.212212, 0.282184, 0.372811, 0.517095, 0.837405, 1.28741", \
                        "0.250075, 0.272311, 0.311485, 0.405731, 0.526706, 0.713602, 1.13166, 1.65044", \
                        "0.324312, 0.350495, 0.396866, 0.508778, 0.652712, 0.87412, 1.35803, 1.97" \
                    );
                }
                rise_transition ("delay_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "0.0270716, 0.0336514, 0.0468115, 0.0863095, 0.152141, 0.283797, 0.678754, 1.33701", \
                        "0.0299716, 0.035374, 0.046969, 0.0863498, 0.152163, 0.283799, 0.678759, 1.33701", \
                        "0.0437259, 0.0481856, 0.0572375, 0.0897248, 0.152236, 0.283824, 0.67877, 1.33702", \
                        "0.0578132, 0.0653954, 0.0789773, 0.110618, 0.163663, 0.284816, 0.678797, 1.33706", \
                        "0.0961842, 0.105809, 0.12278, 0.166902, 0.228042, 0.330197, 0.683172, 1.33708", \
                        "0.150868, 0.163669, 0.186394, 0.240206, 0.313549, 0.437678, 0.752608, 1.34732", \
                        "0.2441, 0.261978, 0.293073, 0.366261, 0.45864, 0.60701, 0.965438, 1.48884", \
                        "0.328904, 0.350033, 0.387296, 0.475812, 0.586762, 0.75612, 1.15896, 1.6932" \
                    );
                }
                cell_fall ("delay_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "0.0362422, 0.0412336, 0.0508432, 0.0782421, 0.122405, 0.209601, 0.46996, 0.903416", \
                        "0.0430087, 0.0477825, 0.05722, 0.0847168, 0.129235, 0.216806, 0.477506, 0.9111", \
                        "0.049362, 0.0562288, 0.0684334, 0.0973793, 0.141705, 0.229359, 0.490281, 0.924", \
                        "0.0551933, 0.0640188, 0.0797777, 0.118706, 0.169001, 0.255931, 0.516473, 0.950123", \
                        "0.0588997, 0.0715798, 0.0939126, 0.148398, 0.220288, 0.334556, 0.598814, 1.03073", \
                        "0.0505282, 0.067187, 0.0967994, 0.168318, 0.261774, 0.409287, 0.73893, 1.17043", \
                        "0.0167132, 0.0386699, 0.077708, 0.172491, 0.295778, 0.488326, 0.915918, 1.45096", \
                        "-0.0262656, -0.000450939, 0.0454073, 0.157115, 0.302428, 0.528984, 1.02667, 1.65263" \
                    );
                }
                fall_transition ("delay_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "0.0225624, 0.0282432, 0.039624, 0.0737935, 0.130742, 0.244658, 0.586417, 1.15602", \
                        "0.0255039, 0.0301746, 0.0402105, 0.0738462, 0.130775, 0.244675, 0.586421, 1.15602", \
                        "0.0373751, 0.0426115, 0.0510837, 0.0784016, 0.130986, 0.244726, 0.586444, 1.15603", \
                        "0.0540157, 0.0606736, 0.0727011, 0.10231, 0.145831, 0.24751, 0.586533, 1.15606", \
                        "0.0958992, 0.105299, 0.121669, 0.16165, 0.216596, 0.305274, 0.597069, 1.15611", \
                        "0.153409, 0.166546, 0.189219, 0.242029, 0.309865, 0.421917, 0.687999, 1.18024", \
                        "0.251437, 0.269982, 0.301912, 0.375667, 0.467005, 0.606029, 0.930752, 1.36612", \
                        "0.340087, 0.362321, 0.401249, 0.491609, 0.602872, 0.768116, 1.13553, 1.61673" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "0.0306343, 0.031061, 0.0316793, 0.0326031, 0.0331629, 0.0335278, 0.0337817, 0.0338694", \
                        "0.0302545, 0.0304553, 0.0308452, 0.0317017, 0.0324459, 0.0330588, 0.0335587, 0.0337494", \
                        "0.0313134, 0.031281, 0.0312985, 0.0315734, 0.0320899, 0.0326988, 0.0333397, 0.0336294", \
                        "0.0347219, 0.0344321, 0.0340104, 0.0333573, 0.0329899, 0.0330308, 0.0333597, 0.0336094", \
                        "0.047187, 0.0464899, 0.0453427, 0.0429685, 0.0406739, 0.0383088, 0.0360207, 0.0350494", \
                        "0.0696839, 0.0686654, 0.066855, 0.0627759, 0.0582108, 0.0527958, 0.0454836, 0.0410794", \
                        "0.116035, 0.114684, 0.112242, 0.106256, 0.0988518, 0.0889077, 0.0731376, 0.0611593", \
                        "0.162912, 0.161373, 0.158562, 0.151489, 0.142283, 0.129051, 0.106422, 0.0874693" \
                    );
                }
                fall_power ("energy_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "-0.00821721, -0.00780577, -0.00721676, -0.00635258, -0.00584324, -0.00552127, -0.00530365, -0.00522712", \
                        "-0.00904297, -0.00874558, -0.00824212, -0.00727349, -0.00651607, -0.00593863, -0.00549448, -0.00532657", \
                        "-0.00853909, -0.00845153, -0.00825167, -0.00764211, -0.00696703, -0.00630066, -0.00569166, -0.00543598", \
                        "-0.00564184, -0.00586373, -0.00615567, -0.0064612, -0.00642579, -0.00614802, -0.00571464, -0.00546096", \
                        "0.00637102, 0.00565226, 0.00446728, 0.00212159, 4.60119e-05, -0.00183912, -0.00351104, -0.00424782", \
                        "0.0286431, 0.0275521, 0.0256403, 0.0212607, 0.0165195, 0.0112052, 0.00469461, 0.00095321", \
                        "0.0748414, 0.073386, 0.0707551, 0.0642983, 0.0562875, 0.0456238, 0.0298696, 0.0188168", \
                        "0.121664, 0.119998, 0.11695, 0.109281, 0.0993101, 0.0849293, 0.0611629, 0.0427907" \
                    );
                }
            }
        }
    }

    cell ("scrl_tap_1") {
        area : 5.8608;
        cell_leakage_power : 0;
        pg_pin ("PC_N") {
            pg_type : primary_ground;
            voltage_name : "PC_N";
            related_bias_pin : "VSUB";
        }
        pg_pin ("PC_P") {
            pg_type : primary_power;
            voltage_name : "PC_P";
            related_bias_pin : "VNW";
        }
        pg_pin ("VNW") {
            pg_type : nwell;
            voltage_name : "VNW";
            physical_connection : device_layer;
        }
        pg_pin ("VSUB") {
            pg_type : pwell;
            voltage_name : "VSUB";
            physical_connection : device_layer;
        }
    }
}
