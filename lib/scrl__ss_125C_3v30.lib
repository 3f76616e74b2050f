/* Written by scrl.characterise from ngspice runs on the netlists of signoff extract. */
library ("scrl__ss_125C_3v30") {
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
    nom_temperature : 125;
    operating_conditions ("ss_125C_3v30") {
        process : 1;
        voltage : 3.3;
        temperature : 125;
    }
    default_operating_conditions : "ss_125C_3v30";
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
        cell_leakage_power : 215.86;
        leakage_power () {
            when : "!A";
            value : 418.155;
        }
        leakage_power () {
            when : "A";
            value : 13.5644;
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
            capacitance : 0.0034008;
            rise_capacitance : 0.00340064;
            fall_capacitance : 0.00340097;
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
                        "0.0438501, 0.0505749, 0.0631645, 0.0988015, 0.156436, 0.270467, 0.611271, 1.17877", \
                        "0.0528216, 0.0590301, 0.0712509, 0.106937, 0.164921, 0.279328, 0.620462, 1.1881", \
                        "0.0663446, 0.0742566, 0.0874895, 0.12236, 0.180141, 0.294646, 0.636003, 1.20376", \
                        "0.0824959, 0.0926699, 0.110873, 0.155112, 0.212895, 0.326627, 0.667654, 1.23536", \
                        "0.116186, 0.130521, 0.155984, 0.218206, 0.30072, 0.428602, 0.766173, 1.33221", \
                        "0.154318, 0.17345, 0.207536, 0.289634, 0.396379, 0.565388, 0.937442, 1.49876", \
                        "0.209019, 0.234766, 0.280197, 0.390093, 0.532034, 0.752106, 1.24103, 1.8431", \
                        "0.252597, 0.28291, 0.336515, 0.466777, 0.635183, 0.895425, 1.46499, 2.17462" \
                    );
                }
                rise_transition ("delay_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "0.0355451, 0.0438926, 0.0605914, 0.11072, 0.194251, 0.361315, 0.862499, 1.6978", \
                        "0.0364317, 0.0439355, 0.0606474, 0.110738, 0.194265, 0.361324, 0.862503, 1.69781", \
                        "0.0501701, 0.0557298, 0.0682172, 0.11194, 0.194323, 0.361345, 0.862517, 1.69781", \
                        "0.0697259, 0.0785255, 0.0942538, 0.131137, 0.201646, 0.361479, 0.862551, 1.69784", \
                        "0.114563, 0.125576, 0.145661, 0.197533, 0.267555, 0.398999, 0.863143, 1.69784", \
                        "0.179192, 0.194154, 0.220678, 0.283558, 0.369998, 0.514247, 0.919108, 1.69974", \
                        "0.290447, 0.310855, 0.347371, 0.432475, 0.540457, 0.715131, 1.13259, 1.81591", \
                        "0.390783, 0.415832, 0.45952, 0.562376, 0.691764, 0.890524, 1.3621, 2.01425" \
                    );
                }
                cell_fall ("delay_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "0.0484786, 0.0551829, 0.0680754, 0.104884, 0.164385, 0.282048, 0.633614, 1.21902", \
                        "0.0547092, 0.0612698, 0.0741082, 0.11127, 0.171287, 0.28943, 0.641398, 1.22696", \
                        "0.0655915, 0.0735863, 0.0872969, 0.12389, 0.183879, 0.302249, 0.654556, 1.24028", \
                        "0.0768246, 0.0871786, 0.105776, 0.151328, 0.211557, 0.32935, 0.68148, 1.26723", \
                        "0.0945169, 0.109421, 0.135403, 0.199286, 0.284275, 0.417645, 0.766078, 1.35027", \
                        "0.107046, 0.126453, 0.16097, 0.244635, 0.35424, 0.528507, 0.915322, 1.4941", \
                        "0.112289, 0.137723, 0.183098, 0.293635, 0.437986, 0.663875, 1.16877, 1.79539", \
                        "0.106686, 0.136569, 0.189802, 0.319902, 0.489764, 0.755266, 1.34114, 2.07839" \
                    );
                }
                fall_transition ("delay_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "0.0322183, 0.0401532, 0.0560255, 0.103665, 0.18308, 0.341924, 0.818464, 1.6127", \
                        "0.0325128, 0.040204, 0.0560949, 0.103687, 0.183103, 0.341931, 0.818467, 1.6127", \
                        "0.0445236, 0.0500379, 0.0623683, 0.104649, 0.183166, 0.341966, 0.818483, 1.61271", \
                        "0.0641503, 0.0723758, 0.0869214, 0.122953, 0.190176, 0.34213, 0.818516, 1.61274", \
                        "0.112443, 0.123394, 0.142793, 0.19165, 0.258725, 0.381052, 0.819376, 1.61276", \
                        "0.180348, 0.195647, 0.221832, 0.283653, 0.365826, 0.502595, 0.879401, 1.61563", \
                        "0.296674, 0.317948, 0.354935, 0.440575, 0.547016, 0.714301, 1.11072, 1.74183", \
                        "0.401679, 0.427206, 0.472321, 0.577211, 0.706517, 0.900753, 1.34924, 1.95599" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "0.0313015, 0.0318305, 0.032439, 0.0332022, 0.0336212, 0.0338805, 0.0340555, 0.0341112", \
                        "0.0308392, 0.0311191, 0.0315819, 0.0324344, 0.0330702, 0.0335415, 0.0339005, 0.0340311", \
                        "0.0314272, 0.0314803, 0.03163, 0.0321337, 0.0327061, 0.0332514, 0.0337454, 0.033951", \
                        "0.0340431, 0.0338327, 0.0335435, 0.0332072, 0.033147, 0.0333813, 0.0337283, 0.0339309", \
                        "0.0444114, 0.043768, 0.0427217, 0.0406473, 0.0387765, 0.0370599, 0.0355418, 0.0349205", \
                        "0.0635635, 0.0625613, 0.060841, 0.0570007, 0.0528828, 0.0482122, 0.0424462, 0.0391998", \
                        "0.103349, 0.102018, 0.0996148, 0.0938083, 0.0867644, 0.0775618, 0.0638048, 0.0541484", \
                        "0.14373, 0.142196, 0.139411, 0.13244, 0.123522, 0.110995, 0.0904514, 0.074397" \
                    );
                }
                fall_power ("energy_8x8") {
                    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
                    values ( \
                        "-0.00743752, -0.00704249, -0.00649358, -0.00572163, -0.00528831, -0.00501781, -0.00483605, -0.00477351", \
                        "-0.00845817, -0.00812099, -0.00757416, -0.00659877, -0.00589088, -0.00537784, -0.00499766, -0.00485687", \
                        "-0.0083575, -0.00819359, -0.0078816, -0.00712027, -0.00639182, -0.00573927, -0.0051813, -0.00495619", \
                        "-0.00623081, -0.00635252, -0.00649062, -0.00649196, -0.00622385, -0.00580118, -0.00526834, -0.00501654", \
                        "0.00367335, 0.00304025, 0.00206798, 0.00016748, -0.00142304, -0.0027347, -0.00381506, -0.00422155", \
                        "0.0226457, 0.021646, 0.0199167, 0.016033, 0.0119731, 0.00754236, 0.00237284, -0.000447328", \
                        "0.0623672, 0.0610054, 0.0585501, 0.0525708, 0.0453063, 0.0359297, 0.022446, 0.0133445", \
                        "0.102734, 0.101167, 0.0983004, 0.0911158, 0.0818794, 0.06889, 0.048102, 0.0324666" \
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
