/* Written by ivex emit from ivex_drv4.sp and macro.yaml with the kit's sky130_fd_sc_hd tt_025C_1v80 header; ngspice-45; run 05d7c50b9f8e. */
library ("ivex_drv4__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("ivex_drv4__tt_025C_1v80_out0") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.0019034, 0.0072457, 0.027583, 0.105, 0.39971, 1.5216");
    }
    lu_table_template ("ivex_drv4__tt_025C_1v80_out1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.0018739, 0.0070227, 0.026319, 0.098637, 0.36966, 1.3854");
    }
    lu_table_template ("ivex_drv4__tt_025C_1v80_out2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.001823, 0.0066469, 0.024235, 0.088364, 0.32218, 1.1747");
    }
    lu_table_template ("ivex_drv4__tt_025C_1v80_out3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.0018137, 0.0065787, 0.023863, 0.086559, 0.31398, 1.1389");
    }
    cell ("ivex_drv4") {
        dont_use : true;
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
        }
        pin ("in0") {
            direction : "input";
            capacitance : 0.003781;
            rise_capacitance : 0.003783;
            fall_capacitance : 0.003780;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("in1") {
            direction : "input";
            capacitance : 0.006123;
            rise_capacitance : 0.006128;
            fall_capacitance : 0.006118;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("in2") {
            direction : "input";
            capacitance : 0.003639;
            rise_capacitance : 0.003640;
            fall_capacitance : 0.003638;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("in3") {
            direction : "input";
            capacitance : 0.017992;
            rise_capacitance : 0.017997;
            fall_capacitance : 0.017987;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("out0") {
            direction : "output";
            function : "in0";
            max_capacitance : 1.521600;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0019034, 0.0072457, 0.027583, 0.105, 0.39971, 1.5216");
                    values ("0.059854, 0.061657, 0.067450, 0.084294, 0.137740, 0.334758, 1.082781", \
                            "0.064569, 0.066372, 0.072164, 0.089002, 0.142447, 0.339474, 1.087497", \
                            "0.075750, 0.077552, 0.083339, 0.100141, 0.153537, 0.350611, 1.098664", \
                            "0.101140, 0.103029, 0.108962, 0.125783, 0.179053, 0.376194, 1.124340", \
                            "0.139149, 0.141590, 0.149183, 0.168585, 0.222784, 0.419735, 1.167905", \
                            "0.186382, 0.189441, 0.199252, 0.224155, 0.282124, 0.478873, 1.226871", \
                            "0.238985, 0.242653, 0.254832, 0.287687, 0.357584, 0.555350, 1.303434");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0019034, 0.0072457, 0.027583, 0.105, 0.39971, 1.5216");
                    values ("0.015316, 0.016632, 0.021340, 0.038977, 0.111804, 0.400039, 1.499264", \
                            "0.015317, 0.016635, 0.021343, 0.038981, 0.111804, 0.400039, 1.499264", \
                            "0.015318, 0.016636, 0.021351, 0.039004, 0.111810, 0.400040, 1.499264", \
                            "0.016780, 0.018021, 0.022457, 0.039521, 0.111889, 0.400040, 1.499264", \
                            "0.022943, 0.024480, 0.029299, 0.044799, 0.113324, 0.400071, 1.499267", \
                            "0.031687, 0.033765, 0.040218, 0.056564, 0.118144, 0.400778, 1.499284", \
                            "0.045000, 0.047567, 0.056160, 0.077825, 0.133737, 0.403078, 1.499957");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0019034, 0.0072457, 0.027583, 0.105, 0.39971, 1.5216");
                    values ("0.072222, 0.074065, 0.080022, 0.096341, 0.139377, 0.279696, 0.807476", \
                            "0.077064, 0.078906, 0.084858, 0.101171, 0.144214, 0.284538, 0.812320", \
                            "0.088746, 0.090585, 0.096523, 0.112795, 0.155841, 0.296197, 0.823993", \
                            "0.116666, 0.118495, 0.124402, 0.140618, 0.183708, 0.324173, 0.852028", \
                            "0.166763, 0.168984, 0.176096, 0.194737, 0.240101, 0.380895, 0.908699", \
                            "0.235617, 0.238400, 0.247396, 0.271328, 0.324170, 0.467966, 0.995530", \
                            "0.328997, 0.332407, 0.343547, 0.373872, 0.441042, 0.593356, 1.120829");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0019034, 0.0072457, 0.027583, 0.105, 0.39971, 1.5216");
                    values ("0.014601, 0.015889, 0.020099, 0.032844, 0.076699, 0.252824, 0.939868", \
                            "0.014602, 0.015890, 0.020103, 0.032850, 0.076701, 0.252824, 0.939868", \
                            "0.014604, 0.015895, 0.020114, 0.032884, 0.076719, 0.252825, 0.939868", \
                            "0.014842, 0.016132, 0.020358, 0.033111, 0.076814, 0.252833, 0.939869", \
                            "0.020317, 0.021723, 0.026219, 0.038608, 0.079804, 0.253115, 0.939874", \
                            "0.029892, 0.031557, 0.037060, 0.051755, 0.090592, 0.256460, 0.939989", \
                            "0.044420, 0.046312, 0.052797, 0.071336, 0.113464, 0.265014, 0.941884");
                }
            }
        }
        pin ("out1") {
            direction : "output";
            function : "in1";
            max_capacitance : 1.385400;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018739, 0.0070227, 0.026319, 0.098637, 0.36966, 1.3854");
                    values ("0.066718, 0.068869, 0.075804, 0.095024, 0.150467, 0.345303, 1.072763", \
                            "0.070476, 0.072627, 0.079561, 0.098779, 0.154219, 0.349065, 1.076523", \
                            "0.079765, 0.081915, 0.088848, 0.108039, 0.163400, 0.358263, 1.085747", \
                            "0.101577, 0.103767, 0.110783, 0.129934, 0.184913, 0.379552, 1.107055", \
                            "0.133435, 0.135814, 0.143740, 0.165973, 0.222812, 0.416705, 1.143910", \
                            "0.172521, 0.175188, 0.184005, 0.209984, 0.273790, 0.467831, 1.193979", \
                            "0.213675, 0.216781, 0.226993, 0.256752, 0.333473, 0.534122, 1.260234");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018739, 0.0070227, 0.026319, 0.098637, 0.36966, 1.3854");
                    values ("0.019663, 0.021615, 0.027770, 0.046661, 0.119295, 0.408454, 1.498441", \
                            "0.019665, 0.021618, 0.027772, 0.046664, 0.119296, 0.408454, 1.498441", \
                            "0.019667, 0.021618, 0.027776, 0.046691, 0.119312, 0.408454, 1.498442", \
                            "0.020800, 0.022764, 0.028920, 0.047529, 0.119552, 0.408458, 1.498442", \
                            "0.024764, 0.026987, 0.034590, 0.054821, 0.122501, 0.408543, 1.498445", \
                            "0.032561, 0.034624, 0.042386, 0.066860, 0.132687, 0.409949, 1.498460", \
                            "0.047149, 0.049092, 0.056555, 0.083510, 0.155838, 0.419304, 1.500080");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018739, 0.0070227, 0.026319, 0.098637, 0.36966, 1.3854");
                    values ("0.118607, 0.120589, 0.127003, 0.144913, 0.188515, 0.306963, 0.727793", \
                            "0.122355, 0.124335, 0.130745, 0.148655, 0.192265, 0.310722, 0.731556", \
                            "0.131618, 0.133593, 0.139988, 0.157863, 0.201444, 0.319910, 0.740757", \
                            "0.154447, 0.156419, 0.162802, 0.180612, 0.224094, 0.342597, 0.763497", \
                            "0.204801, 0.206855, 0.213485, 0.231793, 0.275849, 0.394415, 0.815259", \
                            "0.276913, 0.279266, 0.286884, 0.307914, 0.357693, 0.480820, 0.901907", \
                            "0.380076, 0.382747, 0.391465, 0.415731, 0.473416, 0.604576, 1.026874");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018739, 0.0070227, 0.026319, 0.098637, 0.36966, 1.3854");
                    values ("0.020409, 0.021934, 0.026735, 0.039551, 0.074296, 0.209663, 0.755745", \
                            "0.020412, 0.021937, 0.026737, 0.039554, 0.074300, 0.209664, 0.755745", \
                            "0.020411, 0.021937, 0.026739, 0.039566, 0.074321, 0.209667, 0.755746", \
                            "0.020412, 0.021939, 0.026748, 0.039620, 0.074420, 0.209686, 0.755747", \
                            "0.023863, 0.025418, 0.030291, 0.043118, 0.076643, 0.210092, 0.755758", \
                            "0.033387, 0.035169, 0.040773, 0.055194, 0.089242, 0.216127, 0.756147", \
                            "0.045955, 0.047980, 0.054497, 0.071482, 0.108569, 0.226580, 0.759708");
                }
            }
        }
        pin ("out2") {
            direction : "output";
            function : "in2";
            max_capacitance : 1.174700;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in2";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001823, 0.0066469, 0.024235, 0.088364, 0.32218, 1.1747");
                    values ("0.064377, 0.066280, 0.072418, 0.090881, 0.150039, 0.359642, 1.121093", \
                            "0.069160, 0.071062, 0.077200, 0.095655, 0.154810, 0.364428, 1.125879", \
                            "0.080418, 0.082319, 0.088448, 0.106849, 0.165934, 0.375623, 1.137120", \
                            "0.106134, 0.108057, 0.114206, 0.132547, 0.191514, 0.401341, 1.162993", \
                            "0.145762, 0.148145, 0.155421, 0.175244, 0.234667, 0.444355, 1.206124", \
                            "0.192506, 0.195718, 0.205371, 0.229299, 0.290644, 0.500155, 1.261774", \
                            "0.229835, 0.234160, 0.247334, 0.279550, 0.348599, 0.557526, 1.319227");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001823, 0.0066469, 0.024235, 0.088364, 0.32218, 1.1747");
                    values ("0.016521, 0.018105, 0.023746, 0.044321, 0.123556, 0.419421, 1.499222", \
                            "0.016524, 0.018107, 0.023749, 0.044324, 0.123557, 0.419421, 1.499222", \
                            "0.016526, 0.018110, 0.023757, 0.044343, 0.123561, 0.419422, 1.499222", \
                            "0.017447, 0.018950, 0.024382, 0.044626, 0.123604, 0.419424, 1.499223", \
                            "0.023288, 0.024730, 0.029714, 0.048224, 0.124582, 0.419442, 1.499226", \
                            "0.033552, 0.035290, 0.040688, 0.057374, 0.127925, 0.420165, 1.499246", \
                            "0.049531, 0.051940, 0.059177, 0.077414, 0.138530, 0.421656, 1.499985");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001823, 0.0066469, 0.024235, 0.088364, 0.32218, 1.1747");
                    values ("0.089918, 0.091813, 0.097679, 0.113066, 0.151182, 0.264133, 0.665278", \
                            "0.095604, 0.097497, 0.103360, 0.118745, 0.156868, 0.269823, 0.670969", \
                            "0.109221, 0.111112, 0.116967, 0.132327, 0.170445, 0.283414, 0.684565", \
                            "0.141626, 0.143513, 0.149346, 0.164653, 0.202765, 0.315793, 0.716979", \
                            "0.213381, 0.215458, 0.221809, 0.237961, 0.276610, 0.389813, 0.791040", \
                            "0.335663, 0.338372, 0.346675, 0.367474, 0.412105, 0.527945, 0.928873", \
                            "0.535436, 0.538971, 0.549908, 0.577652, 0.635084, 0.759149, 1.160173");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001823, 0.0066469, 0.024235, 0.088364, 0.32218, 1.1747");
                    values ("0.017840, 0.019011, 0.022699, 0.033631, 0.069684, 0.206981, 0.728049", \
                            "0.017842, 0.019012, 0.022702, 0.033634, 0.069684, 0.206981, 0.728049", \
                            "0.017841, 0.019013, 0.022704, 0.033649, 0.069697, 0.206982, 0.728049", \
                            "0.017857, 0.019033, 0.022745, 0.033726, 0.069746, 0.206990, 0.728050", \
                            "0.021094, 0.022265, 0.025865, 0.036112, 0.070720, 0.207134, 0.728055", \
                            "0.031167, 0.032642, 0.037136, 0.048518, 0.080329, 0.210176, 0.728122", \
                            "0.047774, 0.049605, 0.055361, 0.070007, 0.102819, 0.219975, 0.729972");
                }
            }
        }
        pin ("out3") {
            direction : "output";
            function : "in3";
            max_capacitance : 1.138900;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in3";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018137, 0.0065787, 0.023863, 0.086559, 0.31398, 1.1389");
                    values ("0.329281, 0.331743, 0.340245, 0.367190, 0.443718, 0.666761, 1.424651", \
                            "0.334838, 0.337300, 0.345803, 0.372751, 0.449293, 0.672384, 1.430272", \
                            "0.347722, 0.350184, 0.358687, 0.385633, 0.462178, 0.685337, 1.443243", \
                            "0.377662, 0.380124, 0.388624, 0.415563, 0.492063, 0.715214, 1.473228", \
                            "0.447547, 0.450007, 0.458500, 0.485394, 0.561617, 0.784409, 1.542803", \
                            "0.609444, 0.611887, 0.620317, 0.647014, 0.722812, 0.945238, 1.704365", \
                            "0.901541, 0.904488, 0.914585, 0.945764, 1.029168, 1.256364, 2.014808");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018137, 0.0065787, 0.023863, 0.086559, 0.31398, 1.1389");
                    values ("0.081212, 0.082947, 0.089131, 0.110635, 0.184981, 0.460911, 1.499630", \
                            "0.081215, 0.082949, 0.089133, 0.110637, 0.184979, 0.460908, 1.499630", \
                            "0.081217, 0.082951, 0.089134, 0.110638, 0.184982, 0.460904, 1.499630", \
                            "0.081227, 0.082962, 0.089140, 0.110659, 0.185002, 0.460909, 1.499630", \
                            "0.081225, 0.082969, 0.089156, 0.110675, 0.185125, 0.460970, 1.499633", \
                            "0.082676, 0.084392, 0.090517, 0.111904, 0.185972, 0.461209, 1.499652", \
                            "0.110819, 0.112456, 0.118266, 0.138241, 0.206829, 0.469288, 1.499921");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018137, 0.0065787, 0.023863, 0.086559, 0.31398, 1.1389");
                    values ("0.440685, 0.442984, 0.450890, 0.475542, 0.541362, 0.705058, 1.182416", \
                            "0.446870, 0.449170, 0.457080, 0.481748, 0.547605, 0.711341, 1.188704", \
                            "0.461378, 0.463677, 0.471588, 0.496261, 0.562149, 0.725945, 1.203319", \
                            "0.495559, 0.497857, 0.505758, 0.530410, 0.596275, 0.760115, 1.237520", \
                            "0.576273, 0.578569, 0.586465, 0.611092, 0.676847, 0.840604, 1.318106", \
                            "0.766357, 0.768648, 0.776525, 0.801071, 0.866529, 1.030078, 1.507916", \
                            "1.197440, 1.199881, 1.208240, 1.234017, 1.301135, 1.465700, 1.944306");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018137, 0.0065787, 0.023863, 0.086559, 0.31398, 1.1389");
                    values ("0.091765, 0.093073, 0.097656, 0.112823, 0.160516, 0.318372, 0.909021", \
                            "0.091766, 0.093074, 0.097657, 0.112824, 0.160513, 0.318365, 0.909021", \
                            "0.091769, 0.093077, 0.097660, 0.112827, 0.160512, 0.318354, 0.909019", \
                            "0.091775, 0.093083, 0.097664, 0.112838, 0.160526, 0.318352, 0.909019", \
                            "0.091776, 0.093081, 0.097669, 0.112846, 0.160593, 0.318423, 0.909027", \
                            "0.091812, 0.093126, 0.097726, 0.112960, 0.160905, 0.318686, 0.909082", \
                            "0.104630, 0.105831, 0.110061, 0.123920, 0.168398, 0.321689, 0.909501");
                }
            }
        }
    }
}
