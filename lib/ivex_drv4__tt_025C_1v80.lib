/* Written by ivex emit from ivex_drv4.sp and macro.yaml with the kit's sky130_fd_sc_hd tt_025C_1v80 header; ngspice-45; run 5d7bdad8f5b9. */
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
        index_2 ("0.0005, 0.0019036, 0.0072478, 0.027594, 0.10506, 0.39999, 1.5229");
    }
    lu_table_template ("ivex_drv4__tt_025C_1v80_out1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.0018741, 0.0070247, 0.026331, 0.098694, 0.36993, 1.3866");
    }
    lu_table_template ("ivex_drv4__tt_025C_1v80_out2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.0018232, 0.0066481, 0.024241, 0.088394, 0.32232, 1.1753");
    }
    lu_table_template ("ivex_drv4__tt_025C_1v80_out3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.0018159, 0.0065947, 0.02395, 0.086979, 0.31588, 1.1472");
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
            fall_capacitance : 0.003779;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("in1") {
            direction : "input";
            capacitance : 0.006121;
            rise_capacitance : 0.006128;
            fall_capacitance : 0.006114;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("in2") {
            direction : "input";
            capacitance : 0.003638;
            rise_capacitance : 0.003640;
            fall_capacitance : 0.003637;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("in3") {
            direction : "input";
            capacitance : 0.017988;
            rise_capacitance : 0.017996;
            fall_capacitance : 0.017980;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("out0") {
            direction : "output";
            function : "in0";
            max_capacitance : 1.522900;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0019036, 0.0072478, 0.027594, 0.10506, 0.39999, 1.5229");
                    values ("0.058131, 0.060104, 0.066228, 0.083372, 0.136939, 0.334109, 1.082813", \
                            "0.062846, 0.064819, 0.070942, 0.088081, 0.141646, 0.338825, 1.087529", \
                            "0.074028, 0.076001, 0.082119, 0.099222, 0.152736, 0.349963, 1.098696", \
                            "0.099316, 0.101401, 0.107722, 0.124867, 0.178253, 0.375545, 1.124372", \
                            "0.136793, 0.139480, 0.147621, 0.167595, 0.221984, 0.419086, 1.167937", \
                            "0.183472, 0.186782, 0.197209, 0.222949, 0.281323, 0.478228, 1.226904", \
                            "0.235530, 0.239443, 0.252238, 0.286080, 0.356725, 0.554709, 1.303467");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0019036, 0.0072478, 0.027594, 0.10506, 0.39999, 1.5229");
                    values ("0.013893, 0.015307, 0.020161, 0.037826, 0.110615, 0.399052, 1.499276", \
                            "0.013894, 0.015308, 0.020165, 0.037830, 0.110616, 0.399052, 1.499276", \
                            "0.013895, 0.015310, 0.020168, 0.037852, 0.110622, 0.399053, 1.499276", \
                            "0.015397, 0.016747, 0.021329, 0.038387, 0.110704, 0.399055, 1.499277", \
                            "0.021132, 0.022887, 0.028117, 0.043765, 0.112171, 0.399089, 1.499280", \
                            "0.029289, 0.031610, 0.038659, 0.055590, 0.117065, 0.399789, 1.499296", \
                            "0.042137, 0.044861, 0.054020, 0.076628, 0.132748, 0.402119, 1.499970");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0019036, 0.0072478, 0.027594, 0.10506, 0.39999, 1.5229");
                    values ("0.070141, 0.072167, 0.078531, 0.095342, 0.138671, 0.279136, 0.807396", \
                            "0.074986, 0.077010, 0.083369, 0.100173, 0.143508, 0.283978, 0.812240", \
                            "0.086672, 0.088693, 0.095038, 0.111800, 0.155135, 0.295637, 0.823913", \
                            "0.114608, 0.116619, 0.122929, 0.139626, 0.183001, 0.323613, 0.851948", \
                            "0.164279, 0.166723, 0.174344, 0.193641, 0.239379, 0.380335, 0.908619", \
                            "0.232548, 0.235591, 0.245183, 0.269940, 0.323390, 0.467405, 0.995449", \
                            "0.325303, 0.328997, 0.340816, 0.372093, 0.440111, 0.592794, 1.120748");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0019036, 0.0072478, 0.027594, 0.10506, 0.39999, 1.5229");
                    values ("0.013432, 0.014821, 0.019235, 0.032133, 0.076000, 0.252196, 0.939860", \
                            "0.013433, 0.014823, 0.019238, 0.032140, 0.076002, 0.252196, 0.939860", \
                            "0.013434, 0.014825, 0.019246, 0.032172, 0.076019, 0.252197, 0.939860", \
                            "0.013674, 0.015062, 0.019489, 0.032403, 0.076117, 0.252206, 0.939861", \
                            "0.019108, 0.020612, 0.025353, 0.037974, 0.079147, 0.252490, 0.939866", \
                            "0.028560, 0.030297, 0.036013, 0.051093, 0.090007, 0.255853, 0.939982", \
                            "0.043063, 0.044959, 0.051583, 0.070489, 0.112953, 0.264446, 0.941877");
                }
            }
        }
        pin ("out1") {
            direction : "output";
            function : "in1";
            max_capacitance : 1.386600;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018741, 0.0070247, 0.026331, 0.098694, 0.36993, 1.3866");
                    values ("0.064656, 0.066964, 0.074279, 0.093946, 0.149595, 0.344595, 1.072721", \
                            "0.068415, 0.070724, 0.078038, 0.097702, 0.153348, 0.348358, 1.076483", \
                            "0.077705, 0.080013, 0.087326, 0.106966, 0.162530, 0.357558, 1.085708", \
                            "0.099485, 0.101828, 0.109248, 0.128869, 0.184045, 0.378848, 1.107016", \
                            "0.131164, 0.133699, 0.141967, 0.164780, 0.221952, 0.416004, 1.143873", \
                            "0.169942, 0.172805, 0.182025, 0.208548, 0.272893, 0.467124, 1.193943", \
                            "0.210655, 0.213984, 0.224702, 0.255073, 0.332447, 0.533415, 1.260198");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018741, 0.0070247, 0.026331, 0.098694, 0.36993, 1.3866");
                    values ("0.017488, 0.019658, 0.026268, 0.045417, 0.118015, 0.407368, 1.498353", \
                            "0.017490, 0.019661, 0.026269, 0.045420, 0.118015, 0.407368, 1.498353", \
                            "0.017490, 0.019659, 0.026275, 0.045443, 0.118032, 0.407368, 1.498353", \
                            "0.018611, 0.020788, 0.027419, 0.046296, 0.118279, 0.407374, 1.498353", \
                            "0.022460, 0.024726, 0.032706, 0.053600, 0.121278, 0.407452, 1.498356", \
                            "0.030397, 0.032463, 0.040315, 0.065424, 0.131538, 0.408870, 1.498371", \
                            "0.045071, 0.046964, 0.054488, 0.081733, 0.154723, 0.418245, 1.499990");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018741, 0.0070247, 0.026331, 0.098694, 0.36993, 1.3866");
                    values ("0.116415, 0.118574, 0.125369, 0.143776, 0.187811, 0.306468, 0.727687", \
                            "0.120167, 0.122323, 0.129113, 0.147519, 0.191562, 0.310228, 0.731450", \
                            "0.129437, 0.131587, 0.138360, 0.156730, 0.200741, 0.319416, 0.740651", \
                            "0.152268, 0.154416, 0.161178, 0.179484, 0.223391, 0.342103, 0.763391", \
                            "0.202537, 0.204780, 0.211813, 0.230645, 0.275146, 0.393921, 0.815153", \
                            "0.274352, 0.276897, 0.284974, 0.306613, 0.356925, 0.480320, 0.901801", \
                            "0.377215, 0.380089, 0.389289, 0.414235, 0.472541, 0.604070, 1.026769");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018741, 0.0070247, 0.026331, 0.098694, 0.36993, 1.3866");
                    values ("0.018956, 0.020621, 0.025721, 0.038879, 0.073742, 0.209126, 0.755686", \
                            "0.018959, 0.020625, 0.025724, 0.038882, 0.073745, 0.209127, 0.755686", \
                            "0.018959, 0.020625, 0.025725, 0.038893, 0.073768, 0.209130, 0.755686", \
                            "0.018960, 0.020627, 0.025731, 0.038944, 0.073861, 0.209147, 0.755688", \
                            "0.022403, 0.024094, 0.029276, 0.042467, 0.076115, 0.209557, 0.755698", \
                            "0.031766, 0.033684, 0.039625, 0.054484, 0.088748, 0.215616, 0.756087", \
                            "0.044151, 0.046305, 0.053159, 0.070647, 0.108096, 0.226088, 0.759649");
                }
            }
        }
        pin ("out2") {
            direction : "output";
            function : "in2";
            max_capacitance : 1.175300;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in2";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018232, 0.0066481, 0.024241, 0.088394, 0.32232, 1.1753");
                    values ("0.062543, 0.064582, 0.070991, 0.089721, 0.149015, 0.358844, 1.121135", \
                            "0.067326, 0.069365, 0.075773, 0.094496, 0.153786, 0.363630, 1.125922", \
                            "0.078585, 0.080623, 0.087023, 0.105694, 0.164910, 0.374825, 1.137163", \
                            "0.104263, 0.106340, 0.112780, 0.131396, 0.190493, 0.400543, 1.163037", \
                            "0.143385, 0.146013, 0.153774, 0.174047, 0.233646, 0.443558, 1.206168", \
                            "0.189287, 0.192839, 0.203218, 0.227954, 0.289627, 0.499360, 1.261820", \
                            "0.225538, 0.230271, 0.244387, 0.277811, 0.347559, 0.556735, 1.319278");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018232, 0.0066481, 0.024241, 0.088394, 0.32232, 1.1753");
                    values ("0.014842, 0.016483, 0.022218, 0.042813, 0.122053, 0.418208, 1.499177", \
                            "0.014843, 0.016486, 0.022220, 0.042816, 0.122053, 0.418208, 1.499177", \
                            "0.014846, 0.016488, 0.022227, 0.042837, 0.122058, 0.418208, 1.499177", \
                            "0.015842, 0.017393, 0.022894, 0.043132, 0.122103, 0.418210, 1.499178", \
                            "0.021610, 0.023170, 0.028313, 0.046813, 0.123102, 0.418224, 1.499180", \
                            "0.031387, 0.033361, 0.039190, 0.056102, 0.126483, 0.418948, 1.499201", \
                            "0.046524, 0.049248, 0.057194, 0.076153, 0.137222, 0.420450, 1.499940");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018232, 0.0066481, 0.024241, 0.088394, 0.32232, 1.1753");
                    values ("0.087692, 0.089787, 0.096086, 0.111999, 0.150438, 0.263514, 0.664877", \
                            "0.093381, 0.095473, 0.101768, 0.117678, 0.156125, 0.269205, 0.670568", \
                            "0.107001, 0.109091, 0.115378, 0.131262, 0.169702, 0.282795, 0.684164", \
                            "0.139413, 0.141498, 0.147765, 0.163591, 0.202021, 0.315174, 0.716577", \
                            "0.210944, 0.213251, 0.220105, 0.236864, 0.275862, 0.389196, 0.790638", \
                            "0.332510, 0.335507, 0.344457, 0.366099, 0.411294, 0.527321, 0.928466", \
                            "0.531376, 0.535256, 0.546987, 0.575819, 0.634100, 0.758509, 1.159758");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018232, 0.0066481, 0.024241, 0.088394, 0.32232, 1.1753");
                    values ("0.016783, 0.018045, 0.021902, 0.032943, 0.068999, 0.206292, 0.727627", \
                            "0.016784, 0.018046, 0.021904, 0.032946, 0.068999, 0.206292, 0.727627", \
                            "0.016784, 0.018047, 0.021906, 0.032963, 0.069012, 0.206293, 0.727627", \
                            "0.016794, 0.018061, 0.021939, 0.033037, 0.069059, 0.206301, 0.727629", \
                            "0.020070, 0.021337, 0.025126, 0.035489, 0.070055, 0.206430, 0.727631", \
                            "0.029939, 0.031519, 0.036262, 0.047931, 0.079748, 0.209508, 0.727706", \
                            "0.046381, 0.048280, 0.054266, 0.069301, 0.102327, 0.219354, 0.729551");
                }
            }
        }
        pin ("out3") {
            direction : "output";
            function : "in3";
            max_capacitance : 1.147200;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in3";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018159, 0.0065947, 0.02395, 0.086979, 0.31588, 1.1472");
                    values ("0.312430, 0.315366, 0.325285, 0.355201, 0.435143, 0.660869, 1.424746", \
                            "0.317976, 0.320912, 0.330830, 0.360749, 0.440704, 0.666478, 1.430354", \
                            "0.330863, 0.333797, 0.343715, 0.373631, 0.453588, 0.679430, 1.443324", \
                            "0.360807, 0.363741, 0.373656, 0.403565, 0.483480, 0.709306, 1.473310", \
                            "0.430699, 0.433632, 0.443543, 0.473422, 0.553070, 0.778503, 1.542887", \
                            "0.592713, 0.595627, 0.605471, 0.635129, 0.714304, 0.939329, 1.704449", \
                            "0.881047, 0.884653, 0.896720, 0.932029, 1.020094, 1.250432, 2.014893");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018159, 0.0065947, 0.02395, 0.086979, 0.31588, 1.1472");
                    values ("0.069418, 0.071301, 0.077929, 0.100337, 0.175580, 0.452919, 1.499578", \
                            "0.069420, 0.071303, 0.077930, 0.100338, 0.175578, 0.452915, 1.499578", \
                            "0.069425, 0.071305, 0.077935, 0.100342, 0.175581, 0.452911, 1.499578", \
                            "0.069426, 0.071312, 0.077942, 0.100344, 0.175600, 0.452918, 1.499578", \
                            "0.069431, 0.071313, 0.077947, 0.100364, 0.175704, 0.452982, 1.499581", \
                            "0.071059, 0.072903, 0.079425, 0.101647, 0.176617, 0.453246, 1.499600", \
                            "0.099342, 0.101167, 0.107534, 0.128608, 0.198074, 0.461524, 1.499869");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018159, 0.0065947, 0.02395, 0.086979, 0.31588, 1.1472");
                    values ("0.423801, 0.426592, 0.435991, 0.463892, 0.533787, 0.700705, 1.182144", \
                            "0.429978, 0.432771, 0.442175, 0.470095, 0.540028, 0.706989, 1.188434", \
                            "0.444489, 0.447281, 0.456682, 0.484604, 0.554566, 0.721591, 1.203048", \
                            "0.478693, 0.481482, 0.490871, 0.518764, 0.588694, 0.755762, 1.237249", \
                            "0.559420, 0.562207, 0.571592, 0.599461, 0.669281, 0.836249, 1.317836", \
                            "0.749533, 0.752317, 0.761687, 0.789488, 0.858999, 1.025722, 1.507645", \
                            "1.179470, 1.182465, 1.192508, 1.221932, 1.293511, 1.461329, 1.944034");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018159, 0.0065947, 0.02395, 0.086979, 0.31588, 1.1472");
                    values ("0.083942, 0.085382, 0.090370, 0.106405, 0.155068, 0.314036, 0.909026", \
                            "0.083942, 0.085382, 0.090369, 0.106404, 0.155066, 0.314029, 0.909025", \
                            "0.083946, 0.085385, 0.090374, 0.106408, 0.155066, 0.314018, 0.909024", \
                            "0.083952, 0.085389, 0.090375, 0.106416, 0.155076, 0.314015, 0.909023", \
                            "0.083945, 0.085391, 0.090381, 0.106424, 0.155123, 0.314090, 0.909032", \
                            "0.083964, 0.085403, 0.090404, 0.106501, 0.155439, 0.314372, 0.909086", \
                            "0.097692, 0.099006, 0.103545, 0.118190, 0.163292, 0.317427, 0.909481");
                }
            }
        }
    }
}
