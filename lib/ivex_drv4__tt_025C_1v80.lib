/* Written by ivex emit from ivex_drv4.sp and macro.yaml with the kit's sky130_fd_sc_hd tt_025C_1v80 header; ngspice-45; run cad51aa93c3f. */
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
        index_2 ("0.0005, 0.001904, 0.0072508, 0.027612, 0.10515, 0.40041, 1.5248");
    }
    lu_table_template ("ivex_drv4__tt_025C_1v80_out1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.0018745, 0.0070278, 0.026348, 0.098779, 0.37033, 1.3884");
    }
    lu_table_template ("ivex_drv4__tt_025C_1v80_out2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.0018239, 0.006653, 0.024268, 0.088524, 0.32291, 1.1779");
    }
    lu_table_template ("ivex_drv4__tt_025C_1v80_out3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.001817, 0.0066031, 0.023996, 0.087202, 0.31689, 1.1516");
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
            capacitance : 0.003779;
            rise_capacitance : 0.003783;
            fall_capacitance : 0.003776;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("in1") {
            direction : "input";
            capacitance : 0.006117;
            rise_capacitance : 0.006127;
            fall_capacitance : 0.006107;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("in2") {
            direction : "input";
            capacitance : 0.003637;
            rise_capacitance : 0.003640;
            fall_capacitance : 0.003635;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("in3") {
            direction : "input";
            capacitance : 0.017987;
            rise_capacitance : 0.017995;
            fall_capacitance : 0.017979;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("out0") {
            direction : "output";
            function : "in0";
            max_capacitance : 1.524800;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001904, 0.0072508, 0.027612, 0.10515, 0.40041, 1.5248");
                    values ("0.052527, 0.054892, 0.061613, 0.079077, 0.132695, 0.330081, 1.079764", \
                            "0.057228, 0.059592, 0.066312, 0.083770, 0.137385, 0.334781, 1.084464", \
                            "0.068408, 0.070772, 0.077488, 0.094902, 0.148459, 0.345911, 1.095626", \
                            "0.093051, 0.095625, 0.102753, 0.120327, 0.173747, 0.371264, 1.121074", \
                            "0.128270, 0.131498, 0.140708, 0.161520, 0.215997, 0.413327, 1.163158", \
                            "0.172189, 0.175994, 0.187527, 0.214483, 0.273045, 0.470128, 1.219799", \
                            "0.220877, 0.225217, 0.239036, 0.274280, 0.345416, 0.543528, 1.293278");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001904, 0.0072508, 0.027612, 0.10515, 0.40041, 1.5248");
                    values ("0.011441, 0.013027, 0.018045, 0.035705, 0.108702, 0.397560, 1.499234", \
                            "0.011444, 0.013029, 0.018048, 0.035709, 0.108702, 0.397560, 1.499234", \
                            "0.011444, 0.013030, 0.018051, 0.035732, 0.108709, 0.397561, 1.499234", \
                            "0.013217, 0.014806, 0.019563, 0.036412, 0.108798, 0.397563, 1.499234", \
                            "0.018290, 0.020396, 0.026246, 0.041916, 0.110267, 0.397603, 1.499236", \
                            "0.025844, 0.028395, 0.036222, 0.053715, 0.115018, 0.398313, 1.499251", \
                            "0.038613, 0.041273, 0.050871, 0.074464, 0.130564, 0.400649, 1.500031");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001904, 0.0072508, 0.027612, 0.10515, 0.40041, 1.5248");
                    values ("0.064375, 0.066712, 0.073619, 0.090772, 0.133883, 0.274301, 0.803255", \
                            "0.069216, 0.071551, 0.078450, 0.095594, 0.138711, 0.279135, 0.808091", \
                            "0.080916, 0.083249, 0.090136, 0.107229, 0.150344, 0.290803, 0.819774", \
                            "0.108826, 0.111154, 0.118012, 0.135037, 0.178195, 0.318769, 0.847800", \
                            "0.156479, 0.159348, 0.167753, 0.187731, 0.233410, 0.374336, 0.903301", \
                            "0.221872, 0.225399, 0.235909, 0.261539, 0.314967, 0.458667, 0.987395", \
                            "0.311267, 0.315447, 0.328274, 0.360537, 0.428571, 0.580315, 1.108838");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001904, 0.0072508, 0.027612, 0.10515, 0.40041, 1.5248");
                    values ("0.010854, 0.012482, 0.017274, 0.030312, 0.074268, 0.251138, 0.939823", \
                            "0.010854, 0.012482, 0.017276, 0.030319, 0.074270, 0.251139, 0.939823", \
                            "0.010855, 0.012483, 0.017281, 0.030350, 0.074289, 0.251140, 0.939824", \
                            "0.011240, 0.012830, 0.017594, 0.030624, 0.074394, 0.251148, 0.939824", \
                            "0.016527, 0.018274, 0.023511, 0.036426, 0.077572, 0.251430, 0.939829", \
                            "0.025647, 0.027551, 0.033722, 0.049333, 0.088110, 0.254662, 0.939943", \
                            "0.039988, 0.041880, 0.048789, 0.068207, 0.110573, 0.262632, 0.941866");
                }
            }
        }
        pin ("out1") {
            direction : "output";
            function : "in1";
            max_capacitance : 1.388400;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018745, 0.0070278, 0.026348, 0.098779, 0.37033, 1.3884");
                    values ("0.059249, 0.061880, 0.069863, 0.090127, 0.145917, 0.341145, 1.070271", \
                            "0.062987, 0.065619, 0.073600, 0.093862, 0.149647, 0.344886, 1.074010", \
                            "0.072278, 0.074909, 0.082889, 0.103123, 0.158812, 0.354071, 1.083223", \
                            "0.093763, 0.096433, 0.104585, 0.124911, 0.180206, 0.375226, 1.104398", \
                            "0.124304, 0.127198, 0.136103, 0.159794, 0.217289, 0.411558, 1.140433", \
                            "0.161455, 0.164731, 0.174715, 0.202050, 0.266968, 0.461435, 1.189254", \
                            "0.200111, 0.203847, 0.215449, 0.246730, 0.324784, 0.526022, 1.253922");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018745, 0.0070278, 0.026348, 0.098779, 0.37033, 1.3884");
                    values ("0.014112, 0.016562, 0.023862, 0.043265, 0.115968, 0.405802, 1.498293", \
                            "0.014113, 0.016565, 0.023864, 0.043267, 0.115970, 0.405802, 1.498293", \
                            "0.014114, 0.016566, 0.023866, 0.043295, 0.115988, 0.405802, 1.498293", \
                            "0.015371, 0.017832, 0.025213, 0.044312, 0.116259, 0.405808, 1.498293", \
                            "0.019529, 0.021681, 0.029951, 0.051708, 0.119312, 0.405883, 1.498295", \
                            "0.027902, 0.029739, 0.037457, 0.063208, 0.129581, 0.407316, 1.498312", \
                            "0.043117, 0.044551, 0.051740, 0.079094, 0.152655, 0.416696, 1.499921");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018745, 0.0070278, 0.026348, 0.098779, 0.37033, 1.3884");
                    values ("0.110629, 0.113126, 0.120508, 0.139411, 0.183416, 0.301715, 0.723476", \
                            "0.114383, 0.116877, 0.124251, 0.143151, 0.187163, 0.305471, 0.727236", \
                            "0.123676, 0.126163, 0.133516, 0.152374, 0.196349, 0.314666, 0.736444", \
                            "0.146547, 0.149032, 0.156375, 0.175167, 0.219030, 0.337385, 0.759219", \
                            "0.196213, 0.198805, 0.206493, 0.225914, 0.270528, 0.388942, 0.810703", \
                            "0.266461, 0.269366, 0.278163, 0.300496, 0.350939, 0.473844, 0.895865", \
                            "0.367743, 0.370983, 0.380932, 0.406649, 0.465120, 0.595825, 1.018846");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018745, 0.0070278, 0.026348, 0.098779, 0.37033, 1.3884");
                    values ("0.015908, 0.017901, 0.023580, 0.037182, 0.071953, 0.207855, 0.755640", \
                            "0.015909, 0.017902, 0.023583, 0.037185, 0.071956, 0.207856, 0.755640", \
                            "0.015910, 0.017905, 0.023583, 0.037193, 0.071981, 0.207859, 0.755640", \
                            "0.015910, 0.017904, 0.023588, 0.037242, 0.072071, 0.207874, 0.755642", \
                            "0.019437, 0.021460, 0.027247, 0.040975, 0.074531, 0.208275, 0.755654", \
                            "0.028371, 0.030594, 0.037198, 0.052707, 0.086968, 0.214191, 0.756099", \
                            "0.040323, 0.042712, 0.050213, 0.068467, 0.105998, 0.224044, 0.759604");
                }
            }
        }
        pin ("out2") {
            direction : "output";
            function : "in2";
            max_capacitance : 1.177900;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in2";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018239, 0.006653, 0.024268, 0.088524, 0.32291, 1.1779");
                    values ("0.056367, 0.058733, 0.065665, 0.084751, 0.144168, 0.354278, 1.117920", \
                            "0.061136, 0.063503, 0.070434, 0.089511, 0.148922, 0.359050, 1.122692", \
                            "0.072391, 0.074757, 0.081680, 0.100695, 0.160022, 0.370233, 1.133927", \
                            "0.097570, 0.100053, 0.107139, 0.126136, 0.185333, 0.395685, 1.159536", \
                            "0.134102, 0.137347, 0.146157, 0.167127, 0.226855, 0.437069, 1.201033", \
                            "0.175989, 0.180342, 0.192227, 0.218266, 0.280135, 0.490122, 1.253934", \
                            "0.206698, 0.212268, 0.228201, 0.263569, 0.333860, 0.543161, 1.307062");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018239, 0.006653, 0.024268, 0.088524, 0.32291, 1.1779");
                    values ("0.012105, 0.013811, 0.019617, 0.040212, 0.119623, 0.416256, 1.499186", \
                            "0.012106, 0.013813, 0.019622, 0.040215, 0.119624, 0.416256, 1.499185", \
                            "0.012107, 0.013815, 0.019627, 0.040236, 0.119629, 0.416257, 1.499186", \
                            "0.013523, 0.015110, 0.020567, 0.040624, 0.119672, 0.416259, 1.499186", \
                            "0.019175, 0.020927, 0.026223, 0.044476, 0.120716, 0.416284, 1.499190", \
                            "0.028308, 0.030636, 0.037054, 0.053971, 0.124040, 0.417023, 1.499193", \
                            "0.042630, 0.045681, 0.054520, 0.074128, 0.134717, 0.418516, 1.500035");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018239, 0.006653, 0.024268, 0.088524, 0.32291, 1.1779");
                    values ("0.080877, 0.083313, 0.090199, 0.106474, 0.144674, 0.257607, 0.659904", \
                            "0.086558, 0.088991, 0.095870, 0.112139, 0.150346, 0.263284, 0.665581", \
                            "0.100182, 0.102613, 0.109483, 0.125723, 0.163920, 0.276872, 0.679175", \
                            "0.132623, 0.135050, 0.141900, 0.158074, 0.196259, 0.309275, 0.711615", \
                            "0.202930, 0.205673, 0.213318, 0.230701, 0.269615, 0.382805, 0.785175", \
                            "0.321114, 0.324651, 0.334616, 0.357183, 0.402357, 0.518080, 0.920143", \
                            "0.515034, 0.519523, 0.532469, 0.562496, 0.620849, 0.744356, 1.146327");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0018239, 0.006653, 0.024268, 0.088524, 0.32291, 1.1779");
                    values ("0.014178, 0.015667, 0.019848, 0.030962, 0.067075, 0.205164, 0.728017", \
                            "0.014179, 0.015667, 0.019851, 0.030966, 0.067075, 0.205165, 0.728017", \
                            "0.014179, 0.015668, 0.019852, 0.030981, 0.067087, 0.205166, 0.728017", \
                            "0.014182, 0.015674, 0.019877, 0.031058, 0.067136, 0.205173, 0.728019", \
                            "0.017698, 0.019223, 0.023433, 0.033919, 0.068304, 0.205325, 0.728022", \
                            "0.027126, 0.028956, 0.034230, 0.046268, 0.077861, 0.208321, 0.728107", \
                            "0.043261, 0.045295, 0.051737, 0.067301, 0.100066, 0.217500, 0.729961");
                }
            }
        }
        pin ("out3") {
            direction : "output";
            function : "in3";
            max_capacitance : 1.151600;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "in3";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001817, 0.0066031, 0.023996, 0.087202, 0.31689, 1.1516");
                    values ("0.290876, 0.294167, 0.305090, 0.336751, 0.418050, 0.644426, 1.411263", \
                            "0.296602, 0.299847, 0.310742, 0.342369, 0.423597, 0.650041, 1.416867", \
                            "0.309411, 0.312697, 0.323589, 0.355209, 0.436443, 0.662948, 1.429774", \
                            "0.339291, 0.342577, 0.353466, 0.385078, 0.466263, 0.692745, 1.459694", \
                            "0.409127, 0.412412, 0.423299, 0.454880, 0.535758, 0.761809, 1.529189", \
                            "0.570586, 0.573859, 0.584691, 0.616050, 0.696447, 0.922103, 1.690261", \
                            "0.849946, 0.854069, 0.867584, 0.905506, 0.995694, 1.226894, 1.994338");
                }
                rise_transition ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001817, 0.0066031, 0.023996, 0.087202, 0.31689, 1.1516");
                    values ("0.062436, 0.064367, 0.071142, 0.093771, 0.169291, 0.448129, 1.499629", \
                            "0.062075, 0.064194, 0.071010, 0.093713, 0.169284, 0.448126, 1.499629", \
                            "0.062245, 0.064197, 0.071011, 0.093711, 0.169276, 0.448121, 1.499629", \
                            "0.062248, 0.064201, 0.071013, 0.093725, 0.169297, 0.448127, 1.499630", \
                            "0.062251, 0.064204, 0.071019, 0.093736, 0.169418, 0.448185, 1.499633", \
                            "0.064947, 0.066786, 0.073255, 0.095441, 0.170501, 0.448436, 1.499654", \
                            "0.093644, 0.095543, 0.102138, 0.123511, 0.192926, 0.457152, 1.499925");
                }
                cell_fall ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001817, 0.0066031, 0.023996, 0.087202, 0.31689, 1.1516");
                    values ("0.399584, 0.402688, 0.412949, 0.442315, 0.513006, 0.679138, 1.161058", \
                            "0.405718, 0.408820, 0.419089, 0.448477, 0.519213, 0.685396, 1.167322", \
                            "0.420183, 0.423285, 0.433547, 0.462931, 0.533697, 0.699950, 1.181890", \
                            "0.454342, 0.457441, 0.467689, 0.497034, 0.567757, 0.734050, 1.216024", \
                            "0.535047, 0.538144, 0.548385, 0.577708, 0.648313, 0.814489, 1.296568", \
                            "0.725207, 0.728302, 0.738533, 0.767793, 0.838070, 1.003975, 1.486415", \
                            "1.151681, 1.155065, 1.166198, 1.197581, 1.270661, 1.437933, 1.921115");
                }
                fall_transition ("ivex_drv4__tt_025C_1v80_out3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.001817, 0.0066031, 0.023996, 0.087202, 0.31689, 1.1516");
                    values ("0.079059, 0.080491, 0.085449, 0.101319, 0.149534, 0.308854, 0.908099", \
                            "0.079060, 0.080492, 0.085450, 0.101319, 0.149532, 0.308848, 0.908099", \
                            "0.079064, 0.080494, 0.085452, 0.101323, 0.149532, 0.308837, 0.908098", \
                            "0.079065, 0.080500, 0.085454, 0.101333, 0.149549, 0.308833, 0.908097", \
                            "0.079063, 0.080503, 0.085461, 0.101329, 0.149595, 0.308902, 0.908103", \
                            "0.079074, 0.080503, 0.085468, 0.101392, 0.149883, 0.309190, 0.908153", \
                            "0.094892, 0.096166, 0.100613, 0.115034, 0.159285, 0.312771, 0.908602");
                }
            }
        }
    }
}
