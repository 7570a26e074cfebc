/* lirem_hdll__tt_025C_1v80__passfail: written by Lirem (lirem/liberty) from its own ngspice runs on the kit's plain netlists. */
/* criterion: pass-fail; pushout fraction: not used (pass-fail) */
/* Under pass-fail, recovery and removal are one boundary seen from its two sides: recovery = -removal, with no window. */
library ("lirem_hdll__tt_025C_1v80__passfail") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 0.75;
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1;
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_12_14_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    lu_table_template ("vio_13_13_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    cell ("sky130_fd_sc_hdll__dfrtp_1") {
        area : 26.2752;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0014268972;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0014235944;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014302;
        }
        pin ("D") {
            capacitance : 0.0011540361;
            direction : "input";
            fall_capacitance : 0.0011489556;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0011591167;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.121546;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.20398, 0.2118525, 0.2256175, 0.2494975, 0.2943075, 0.3906575, 0.6202", \
                        "0.207617125, 0.215489625, 0.229254625, 0.253144625, 0.297984625, 0.394334625, 0.623977125", \
                        "0.215991312, 0.223873812, 0.237668813, 0.261658812, 0.306468813, 0.402818812, 0.632761312", \
                        "0.23365125, 0.24153375, 0.25533875, 0.27938875, 0.32464875, 0.42109875, 0.65144125", \
                        "0.259451875, 0.267334375, 0.281149375, 0.305179375, 0.350669375, 0.447219375, 0.678261875", \
                        "0.290241875, 0.298094375, 0.311929375, 0.336009375, 0.381399375, 0.478249375, 0.710491875", \
                        "0.3136, 0.3215525, 0.3352875, 0.3593675, 0.4046575, 0.5016075, 0.73515");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.180253, 0.189759, 0.20884, 0.249428, 0.344758, 0.579463, 1.16399", \
                        "0.183757375, 0.193260375, 0.212339375, 0.252925375, 0.348254375, 0.582963375, 1.16749337", \
                        "0.191771938, 0.201279938, 0.220369938, 0.260945938, 0.356261938, 0.590961938, 1.17549194", \
                        "0.20898875, 0.21850175, 0.23761075, 0.27827475, 0.37370775, 0.60837375, 1.19289375", \
                        "0.235549625, 0.245063625, 0.264177625, 0.304865625, 0.400529625, 0.635345625, 1.21986562", \
                        "0.268095625, 0.277615625, 0.296725625, 0.337415625, 0.433205625, 0.668055625, 1.25256563", \
                        "0.29547, 0.305, 0.32411, 0.36479, 0.46049, 0.69532, 1.27984");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.0257333333, 0.03164, 0.04332, 0.0689466667, 0.1296, 0.285866667, 0.692666667", \
                        "0.0257466667, 0.0316533333, 0.0433466667, 0.0689733333, 0.1296, 0.285866667, 0.692533333", \
                        "0.0257333333, 0.03168, 0.0433866667, 0.06916, 0.129733333, 0.285866667, 0.692533333", \
                        "0.02576, 0.0316933333, 0.0434, 0.0692266667, 0.130133333, 0.286, 0.692533333", \
                        "0.0257466667, 0.03168, 0.0434, 0.0692, 0.130266667, 0.286133333, 0.692533333", \
                        "0.0258666667, 0.0317333333, 0.0433333333, 0.0692, 0.130133333, 0.286, 0.692533333", \
                        "0.0257333333, 0.0316, 0.0434666667, 0.0693333333, 0.130266667, 0.286133333, 0.692533333");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.0270066667, 0.0383853333, 0.0646946667, 0.130985333, 0.302732, 0.73728, 1.82422933", \
                        "0.0270053333, 0.038416, 0.0647133333, 0.130993333, 0.302733333, 0.737290667, 1.824228", \
                        "0.0270146667, 0.0384026667, 0.0647386667, 0.131045333, 0.302741333, 0.7373, 1.82422667", \
                        "0.027012, 0.0384173333, 0.0647373333, 0.131069333, 0.302788, 0.737336, 1.82422667", \
                        "0.0270093333, 0.0384226667, 0.064756, 0.131072, 0.302849333, 0.737373333, 1.82425333", \
                        "0.0270133333, 0.0384133333, 0.0647733333, 0.131053333, 0.302853333, 0.737373333, 1.82425333", \
                        "0.02704, 0.0384666667, 0.0648, 0.13108, 0.302786667, 0.73736, 1.82424");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.11512, 0.1237675, 0.1388125, 0.1650325, 0.2095225, 0.3050925, 0.5319", \
                        "0.119320375, 0.127947875, 0.142992875, 0.169222875, 0.213722875, 0.309379375, 0.536316875", \
                        "0.129617437, 0.138244937, 0.153269938, 0.179389938, 0.223959937, 0.319772188, 0.546909687", \
                        "0.15449375, 0.16311125, 0.17810625, 0.20421625, 0.24871625, 0.34482125, 0.57251875", \
                        "0.213500625, 0.222038125, 0.236913125, 0.263003125, 0.307733125, 0.404410625, 0.633128125", \
                        "0.336870625, 0.347028125, 0.363873125, 0.391823125, 0.436693125, 0.533784375, 0.764946875", \
                        "0.545, 0.5591075, 0.5820125, 0.6176525, 0.6646225, 0.7632575, 0.9968");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.0282933333, 0.035, 0.0477866667, 0.0732666667, 0.13144, 0.290853333, 0.692653333", \
                        "0.0283066667, 0.0350133333, 0.0478133333, 0.0733066667, 0.131453333, 0.2908, 0.692546667", \
                        "0.0283066667, 0.0350266667, 0.0478533333, 0.07348, 0.131506667, 0.290733333, 0.692413333", \
                        "0.0282666667, 0.035, 0.04788, 0.0735466667, 0.132093333, 0.290586667, 0.692", \
                        "0.0282133333, 0.0349466667, 0.0478933333, 0.0736266667, 0.133306667, 0.290093333, 0.691093333", \
                        "0.0369466667, 0.04364, 0.05572, 0.0784266667, 0.137706667, 0.28928, 0.6904", \
                        "0.0565333333, 0.0653333333, 0.08, 0.09816, 0.151306667, 0.290666667, 0.6908");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0019833306;
            direction : "input";
            fall_capacitance : 0.0019773556;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019893056;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_13_13_1") {
                    index_1("0.01, 0.0626525297, 0.1145447587, 0.1690619545, 0.2301946868, 0.3037525373, 0.392634935, 0.5, 0.643959803, 0.8122839452, 1.0092694106, 1.235019375, 1.5");
                    index_2("0.01, 0.0322957008, 0.0621722713, 0.1054496306, 0.183222645, 0.3185543359, 0.5, 0.6318547405, 0.7793155973, 0.9397646474, 1.1125098459, 1.2974756445, 1.5");
                    values("-0.191040039, -0.191662446, -0.1954309103, -0.2039683604, -0.2229166557, -0.2588632313, -0.308325195, -0.3423596301, -0.3785037412, -0.4159163766, -0.4542883177, -0.4934712675, -0.534399414", \
                        "-0.2044037971, -0.205067343, -0.2088521821, -0.2173851313, -0.2363176569, -0.2722587761, -0.3216471017, -0.3555763691, -0.3915926715, -0.428878312, -0.4671370225, -0.5062273754, -0.5470856788", \
                        "-0.2163383226, -0.2170088723, -0.2208025421, -0.2293464594, -0.2482935314, -0.2842128216, -0.3334198341, -0.367181543, -0.4030060174, -0.4400886876, -0.4781404122, -0.5170237723, -0.5576722515", \
                        "-0.2269496804, -0.2276192514, -0.2314168964, -0.2399691483, -0.2589277598, -0.2948136254, -0.3438235831, -0.3774196146, -0.4130608544, -0.4499517625, -0.4878077593, -0.5264939235, -0.566940184", \
                        "-0.2368078325, -0.2374754456, -0.241273296, -0.2498271275, -0.2687864696, -0.3046274241, -0.3534390316, -0.3868799105, -0.4223562815, -0.4590794904, -0.4967679802, -0.5352882756, -0.575566904", \
                        "-0.2465705247, -0.247237221, -0.2510322374, -0.2595806696, -0.2785296767, -0.3143123656, -0.3629108157, -0.3961999316, -0.4315228459, -0.4680939354, -0.5056321577, -0.5440039446, -0.58413188", \
                        "-0.256258723, -0.2569264471, -0.2607163225, -0.269253281, -0.2881830472, -0.3238948028, -0.372255595, -0.4053949996, -0.4405752426, -0.477006001, -0.5144021438, -0.5526274415, -0.5925988945", \
                        "-0.265844726, -0.2665162759, -0.2702993762, -0.2788196057, -0.2977232242, -0.3333521563, -0.381442382, -0.4144335717, -0.4494821375, -0.4857815905, -0.5230360877, -0.5611031761, -0.600891601", \
                        "-0.276181373, -0.2768599238, -0.2806356629, -0.2891348579, -0.3080039426, -0.3435239911, -0.3912757923, -0.4240993486, -0.4590067935, -0.4951625773, -0.5322525771, -0.5701240265, -0.6096737185", \
                        "-0.2855853575, -0.2862679546, -0.2900429281, -0.2985315857, -0.3173640028, -0.3527414873, -0.4001507419, -0.432783253, -0.4675181696, -0.503504846, -0.5404185511, -0.5781001394, -0.6174372323", \
                        "-0.2939265011, -0.2946070394, -0.2983919544, -0.3068880846, -0.3256813969, -0.3608670672, -0.4079437053, -0.4403399705, -0.4748380818, -0.5106047464, -0.5473225561, -0.5848352235, -0.6240279177", \
                        "-0.3008665205, -0.3015578421, -0.3053520145, -0.3138430943, -0.3325765564, -0.3675495182, -0.414248632, -0.4463928812, -0.4806464938, -0.5161882226, -0.552704556, -0.5900400362, -0.6290758358", \
                        "-0.30637207, -0.307113965, -0.3109003753, -0.3193300511, -0.3379557531, -0.3727283262, -0.418907226, -0.4508188539, -0.4848963988, -0.5202682602, -0.5565890373, -0.5936849848, -0.632418945");
                }
                timing_type : "recovery_rising";
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_12_14_1") {
                    index_1("0.01, 0.0716681047, 0.1328746264, 0.1988326563, 0.2783202186, 0.3772005715, 0.5, 0.6438207652, 0.8120967204, 1.0094213831, 1.2362945164, 1.5");
                    index_2("0.01, 0.0256889315, 0.0468744993, 0.0796883701, 0.1302543549, 0.2170048863, 0.3463018379, 0.5, 0.6308083069, 0.7780148014, 0.9385493469, 1.1115709383, 1.2969554286, 1.5");
                    values("0.191101074, 0.1909434326, 0.1930200236, 0.1987361858, 0.2099055192, 0.2316935038, 0.2665610228, 0.308422851, 0.3422008301, 0.3782938091, 0.4157346879, 0.4541752828, 0.4934545637, 0.53449707", \
                        "0.2067005883, 0.2065285752, 0.2086046065, 0.2143297791, 0.2255075533, 0.2473050807, 0.2821450214, 0.3238861495, 0.3575262956, 0.3934616829, 0.4307457944, 0.4690414203, 0.5081932056, 0.5491261075", \
                        "0.2201861506, 0.2200604493, 0.222152814, 0.2278818889, 0.2390774346, 0.2608724144, 0.2956340165, 0.3372165784, 0.3706654642, 0.4063661706, 0.443399385, 0.4814434601, 0.5203518012, 0.5610487252", \
                        "0.2320426821, 0.2319422344, 0.2340367222, 0.2397566289, 0.2509548979, 0.2727570013, 0.3074459751, 0.3488298334, 0.3820954851, 0.4175945652, 0.4544177903, 0.4922483382, 0.5309421509, 0.5714195853", \
                        "0.2434766056, 0.2433710655, 0.2454518147, 0.2511515417, 0.262335994, 0.2841533479, 0.3187736923, 0.3599101825, 0.3929968689, 0.4283264934, 0.4649820813, 0.5026403821, 0.5411532622, 0.5814336735", \
                        "0.2548010072, 0.254677874, 0.2567440409, 0.26242717, 0.2735919026, 0.2954105459, 0.329941704, 0.3708095137, 0.4037179657, 0.4388886187, 0.4753903598, 0.5128894344, 0.551231252, 0.5913200591", \
                        "0.265942383, 0.2658086187, 0.2678755443, 0.2735612814, 0.2847119159, 0.3064943674, 0.3408917292, 0.381504882, 0.4142370084, 0.4492410098, 0.4855771296, 0.5229046908, 0.5610647934, 0.600954101", \
                        "0.2762564828, 0.2761194944, 0.2782026151, 0.2839097717, 0.2950520446, 0.3167679696, 0.3509968038, 0.3913704881, 0.4239328741, 0.4587688609, 0.4949326369, 0.5320785713, 0.5700447746, 0.6097208589", \
                        "0.28567216, 0.2855062578, 0.2875869908, 0.2932972996, 0.3044133168, 0.3260948823, 0.3601723645, 0.400214151, 0.4325883822, 0.467272519, 0.5032892317, 0.540271896, 0.5780463646, 0.6174891764", \
                        "0.2940194829, 0.2938778909, 0.2959606003, 0.3016605751, 0.3127670829, 0.3343902076, 0.3682685975, 0.408011699, 0.4401541207, 0.474611796, 0.5104183288, 0.5472103727, 0.5848143437, 0.624102765", \
                        "0.300969932, 0.3008772121, 0.3029709834, 0.3086589399, 0.3197494827, 0.3412796583, 0.3749175674, 0.4143589492, 0.4462511778, 0.4804548087, 0.5160250778, 0.5526080544, 0.5900339989, 0.6291733926", \
                        "0.306469726, 0.3063599289, 0.3084605284, 0.3141407515, 0.3251523379, 0.3465831399, 0.3799875871, 0.418969726, 0.4506289697, 0.4846627516, 0.5200708939, 0.5564635314, 0.5936501869, 0.632481445");
                }
                timing_type : "removal_rising";
            }
        }
    }
}
