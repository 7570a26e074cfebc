/* lirem_hdll__tt_025C_1v80__pushout10: written by Lirem (lirem/liberty) from its own ngspice runs on the kit's plain netlists. */
/* criterion: clock-to-Q pushout, fraction 0.10; pushout fraction: 0.10 */
library ("lirem_hdll__tt_025C_1v80__pushout10") {
    define(violation_delay_degrade_pct,timing,float);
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
    lu_table_template ("vio_10_10_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("vio_10_9_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("vio_12_14_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    lu_table_template ("vio_15_11_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("vio_16_10_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
                    values("0.20398, 0.2118525, 0.2256175, 0.2495175, 0.2943075, 0.3909575, 0.6224", \
                        "0.207627125, 0.215489625, 0.229254625, 0.253094625, 0.297984625, 0.394634625, 0.626077125", \
                        "0.215991313, 0.223873813, 0.237698813, 0.261678813, 0.306468812, 0.403118812, 0.634761312", \
                        "0.23359125, 0.24154375, 0.25537875, 0.27935875, 0.32464875, 0.42129875, 0.65324125", \
                        "0.259411875, 0.267364375, 0.281099375, 0.305179375, 0.350669375, 0.447319375, 0.679761875", \
                        "0.290241875, 0.298094375, 0.311929375, 0.336009375, 0.381399375, 0.478349375, 0.711391875", \
                        "0.3136, 0.3215525, 0.3352875, 0.3593675, 0.4046575, 0.5016075, 0.73555");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.180258, 0.189759, 0.20884, 0.249428, 0.344758, 0.579463, 1.16399", \
                        "0.183757375, 0.193260375, 0.212339375, 0.252925375, 0.348254375, 0.582963375, 1.16749337", \
                        "0.191769938, 0.201279938, 0.220369938, 0.260945938, 0.356261938, 0.590961938, 1.17549194", \
                        "0.20898675, 0.21850175, 0.23761075, 0.27827475, 0.37370775, 0.60837375, 1.19289375", \
                        "0.235546625, 0.245063625, 0.264177625, 0.304865625, 0.400529625, 0.635345625, 1.21986562", \
                        "0.268095625, 0.277615625, 0.296725625, 0.337415625, 0.433205625, 0.668055625, 1.25256563", \
                        "0.29547, 0.305, 0.32411, 0.36479, 0.46049, 0.69532, 1.27984");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.0257333333, 0.03164, 0.04332, 0.0689333333, 0.1296, 0.285866667, 0.692533333", \
                        "0.0257466667, 0.0316533333, 0.0433333333, 0.0689333333, 0.1296, 0.285733333, 0.692533333", \
                        "0.0257333333, 0.03168, 0.0433333333, 0.0690666667, 0.129733333, 0.285866667, 0.692533333", \
                        "0.0257333333, 0.0317333333, 0.0434666667, 0.0692, 0.130133333, 0.286, 0.692533333", \
                        "0.0257333333, 0.0316, 0.0434666667, 0.0692, 0.130266667, 0.286133333, 0.692666667", \
                        "0.0258666667, 0.0317333333, 0.0433333333, 0.0692, 0.130133333, 0.286, 0.692533333", \
                        "0.0257333333, 0.0317333333, 0.0434666667, 0.0693333333, 0.130266667, 0.286133333, 0.692533333");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.0270026667, 0.0383853333, 0.0646946667, 0.130985333, 0.302732, 0.73728, 1.82422933", \
                        "0.0269986667, 0.038416, 0.0647133333, 0.130993333, 0.302733333, 0.737290667, 1.824228", \
                        "0.027, 0.0384026667, 0.0647386667, 0.131045333, 0.302741333, 0.7373, 1.82422667", \
                        "0.0270013333, 0.0384173333, 0.0647373333, 0.131069333, 0.302788, 0.737336, 1.82422667", \
                        "0.0270133333, 0.0384226667, 0.064756, 0.131072, 0.302849333, 0.737373333, 1.82425333", \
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
                    values("0.11513, 0.1237675, 0.1388125, 0.1650325, 0.2095725, 0.3062325, 0.5356", \
                        "0.119320375, 0.127947875, 0.142992875, 0.169222875, 0.213762875, 0.310459375, 0.539916875", \
                        "0.129617438, 0.138244938, 0.153269938, 0.179389938, 0.223949937, 0.320732187, 0.550409687", \
                        "0.15449375, 0.16311125, 0.17810625, 0.20421625, 0.24870625, 0.34554125, 0.57561875", \
                        "0.213500625, 0.222038125, 0.236913125, 0.263003125, 0.307723125, 0.404790625, 0.635528125", \
                        "0.336870625, 0.347078125, 0.363883125, 0.391726875, 0.436693125, 0.533864375, 0.766096875", \
                        "0.545, 0.5591075, 0.5820125, 0.6176525, 0.6646225, 0.7632775, 0.99695");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.0282933333, 0.035, 0.0477866667, 0.0732666667, 0.13124, 0.290453333, 0.692093333", \
                        "0.0282933333, 0.0350133333, 0.0478133333, 0.0733066667, 0.131266667, 0.290426667, 0.692026667", \
                        "0.0283066667, 0.0350266667, 0.0478533333, 0.07348, 0.131386667, 0.290413333, 0.691946667", \
                        "0.02828, 0.035, 0.04788, 0.0735466667, 0.132066667, 0.290413333, 0.691706667", \
                        "0.0282133333, 0.0349466667, 0.0478933333, 0.07368, 0.133266667, 0.290013333, 0.690933333", \
                        "0.0369466667, 0.0436266667, 0.0557333333, 0.0784533333, 0.137706667, 0.28928, 0.690266667", \
                        "0.0565333333, 0.0653333333, 0.08, 0.0981466667, 0.15132, 0.29068, 0.6908");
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
                rise_constraint ("vio_16_10_1") {
                    index_1("0.01, 0.0737687315, 0.1145151297, 0.1532876772, 0.2002194345, 0.256444464, 0.3235606116, 0.4038281902, 0.5, 0.5954955397, 0.702551846, 0.8231452907, 0.9596015983, 1.1146717851, 1.291712691, 1.5");
                    index_2("0.01, 0.0345782891, 0.0998503463, 0.1651181205, 0.2385403467, 0.3333610931, 0.5, 0.6945349927, 0.9792137888, 1.5");
                    values("-0.106055951, -0.1002218938, -0.0897682136, -0.07812496, -0.0618786297, -0.0386886518, 0.0037382, 0.0552690129, 0.131978856, 0.273099557", \
                        "-0.1253563481, -0.1195802069, -0.1087948445, -0.0973137806, -0.0819510712, -0.0599694082, -0.0190834777, 0.0304658419, 0.1042543246, 0.2400616489", \
                        "-0.1367380989, -0.1310350856, -0.1201338628, -0.1087447575, -0.0938207178, -0.0724407829, -0.0323571482, 0.0161086693, 0.0882457023, 0.2210869266", \
                        "-0.1459524877, -0.1403059459, -0.1292933681, -0.117961932, -0.1033792781, -0.0824712504, -0.0429952447, 0.004665423, 0.0755151824, 0.2061048469", \
                        "-0.1553635513, -0.1497686386, -0.1386349576, -0.1273526828, -0.1131021934, -0.0926557927, -0.053773941, -0.00690358, 0.0626953828, 0.1911065481", \
                        "-0.1648335123, -0.1592864981, -0.1480483977, -0.1368161868, -0.1228722133, -0.1028524207, -0.0645446717, -0.0184640555, 0.0499483898, 0.1762496753", \
                        "-0.1742938822, -0.1687946353, -0.1574692908, -0.1462867189, -0.1326236214, -0.1129947575, -0.0752343589, -0.0299334075, 0.0373548202, 0.1616287538", \
                        "-0.1837296277, -0.1782822658, -0.1668835288, -0.1557476832, -0.1423434411, -0.1230743271, -0.0858304558, -0.0412901556, 0.0249244772, 0.1472598295", \
                        "-0.193122863, -0.187735905, -0.176274246, -0.1651796173, -0.1520158273, -0.1330797617, -0.0963171585, -0.0525090039, 0.012670978, 0.133163725", \
                        "-0.2009363792, -0.1956088157, -0.1841007009, -0.1730352661, -0.1600611963, -0.1413867425, -0.1049984304, -0.061775967, 0.0025598296, 0.1215859861", \
                        "-0.2082506832, -0.2029845257, -0.1914391164, -0.180399397, -0.167596399, -0.1491572618, -0.1131046396, -0.0704156808, -0.0068626402, 0.1108302737", \
                        "-0.2149946327, -0.2097877556, -0.198215779, -0.1872017065, -0.1745521539, -0.1563241248, -0.1205759912, -0.0783717366, -0.0155387651, 0.1009433292", \
                        "-0.2210905102, -0.2159371154, -0.2043509318, -0.1933653999, -0.1808520855, -0.162812127, -0.1273428851, -0.0855761642, -0.0233977558, 0.0919897352", \
                        "-0.2264500418, -0.2213408326, -0.2097545767, -0.1988032287, -0.1864088723, -0.1685344018, -0.1333228457, -0.0919466973, -0.0303529898, 0.0840536115", \
                        "-0.2309734852, -0.2258956552, -0.2143254433, -0.2034166382, -0.1911235079, -0.1733918711, -0.1384204624, -0.0973870754, -0.0363025334, 0.077237067", \
                        "-0.234616506, -0.2295536628, -0.2180189391, -0.2071652833, -0.1949565269, -0.1773470244, -0.142606564, -0.1018725076, -0.0412233432, 0.071549645");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10;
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
                violation_delay_degrade_pct : 10;
            }
        }
    }
    cell ("sky130_fd_sc_hdll__dfrtp_4") {
        area : 31.28;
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
            max_capacitance : 0.376978;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values("0.32596, 0.33219, 0.34642, 0.3739025, 0.4231525, 0.51705, 0.7336", \
                        "0.329597125, 0.335827125, 0.349997125, 0.377579625, 0.426829625, 0.520627125, 0.737177125", \
                        "0.337951313, 0.344191313, 0.358481312, 0.386063813, 0.435313812, 0.529111312, 0.745661313", \
                        "0.35559125, 0.36180125, 0.37606125, 0.40384375, 0.45329375, 0.54719125, 0.76374125", \
                        "0.381311875, 0.387621875, 0.401881875, 0.429664375, 0.479314375, 0.573111875, 0.789661875", \
                        "0.412041875, 0.418351875, 0.432611875, 0.460494375, 0.510144375, 0.604041875, 0.820591875", \
                        "0.4354, 0.44171, 0.45597, 0.4837525, 0.5333025, 0.6272, 0.84395");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values("0.247226, 0.253502, 0.268132, 0.298886, 0.365815, 0.538386, 1.04491", \
                        "0.250703375, 0.256976375, 0.271606375, 0.302358375, 0.369287375, 0.541857375, 1.04838337", \
                        "0.258670938, 0.264952938, 0.279569938, 0.310310937, 0.377236938, 0.549794937, 1.05631194", \
                        "0.27583175, 0.28212075, 0.29677775, 0.32763375, 0.39456675, 0.56707375, 1.07357375", \
                        "0.302375625, 0.308666625, 0.323330625, 0.354297625, 0.421545625, 0.594015625, 1.10048562", \
                        "0.334965625, 0.341255625, 0.355925625, 0.386915625, 0.454225625, 0.626715625, 1.13319562", \
                        "0.36249, 0.36879, 0.38345, 0.41441, 0.48169, 0.65413, 1.16062");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values("0.05316, 0.0576266667, 0.0677333333, 0.0873333333, 0.1292, 0.2372, 0.5672", \
                        "0.0531733333, 0.0576266667, 0.0677333333, 0.0874666667, 0.1292, 0.237333333, 0.5672", \
                        "0.0531733333, 0.05764, 0.0677333333, 0.0874666667, 0.1292, 0.237333333, 0.5672", \
                        "0.0532, 0.0577333333, 0.0677333333, 0.0877333333, 0.129733333, 0.2376, 0.5672", \
                        "0.0532, 0.0576, 0.0677333333, 0.0878666667, 0.130266667, 0.237866667, 0.567333333", \
                        "0.0532, 0.0576, 0.0677333333, 0.0877333333, 0.130266667, 0.237733333, 0.567333333", \
                        "0.0532, 0.0576, 0.0677333333, 0.0877333333, 0.130133333, 0.238, 0.568");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values("0.0369986667, 0.0425653333, 0.0564773333, 0.0908, 0.186764, 0.488250667, 1.42530667", \
                        "0.0370053333, 0.0425893333, 0.0565, 0.0908213333, 0.186772, 0.488253333, 1.42530667", \
                        "0.0370066667, 0.0425906667, 0.0566306667, 0.0909706667, 0.186828, 0.488250667, 1.42532", \
                        "0.037012, 0.0426026667, 0.0566106667, 0.0912746667, 0.187114667, 0.488282667, 1.42533333", \
                        "0.0370106667, 0.0426133333, 0.056632, 0.0914066667, 0.187437333, 0.488333333, 1.42536", \
                        "0.0370133333, 0.0426133333, 0.0566266667, 0.0912933333, 0.187293333, 0.488346667, 1.42534667", \
                        "0.03704, 0.0426133333, 0.0566666667, 0.0915333333, 0.187306667, 0.48828, 1.42536");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values("0.23621, 0.24249, 0.25704, 0.2855275, 0.3358075, 0.41755, 0.6226", \
                        "0.240746875, 0.247016875, 0.261576875, 0.290017875, 0.340297875, 0.422040375, 0.627090375", \
                        "0.251509688, 0.257779687, 0.272325812, 0.300614938, 0.350884937, 0.432727437, 0.637677438", \
                        "0.27678875, 0.28306875, 0.29782125, 0.32559125, 0.37554125, 0.45768375, 0.66263375", \
                        "0.336206875, 0.342726875, 0.357506875, 0.384308125, 0.434158125, 0.516400625, 0.721350625", \
                        "0.472876875, 0.477486875, 0.492180625, 0.520978125, 0.570828125, 0.653070625, 0.858020625", \
                        "0.7566, 0.76425, 0.78181, 0.8151625, 0.8695575, 0.9522, 1.15685");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values("0.05588, 0.06064, 0.07108, 0.0924933333, 0.1232, 0.210133333, 0.546", \
                        "0.0558933333, 0.0607066667, 0.0710533333, 0.0925066667, 0.123066667, 0.210266667, 0.546", \
                        "0.05592, 0.0608, 0.0710666667, 0.0925733333, 0.123333333, 0.210266667, 0.546", \
                        "0.0561333333, 0.0611333333, 0.0710933333, 0.0928, 0.123733333, 0.210933333, 0.546133333", \
                        "0.0567333333, 0.0602666667, 0.07108, 0.09268, 0.124133333, 0.211333333, 0.546133333", \
                        "0.0553333333, 0.0602, 0.0710666667, 0.0928, 0.1244, 0.2112, 0.546133333", \
                        "0.0753333333, 0.0802666667, 0.0912, 0.112666667, 0.1364, 0.2144, 0.546533333");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0019831472;
            direction : "input";
            fall_capacitance : 0.0019771556;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019891389;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_15_11_1") {
                    index_1("0.01, 0.0779740675, 0.1179036632, 0.1577996143, 0.2050632568, 0.261055747, 0.3274482329, 0.4062711802, 0.5, 0.61400743, 0.7436529169, 0.8922058555, 1.0635336863, 1.2624178991, 1.5");
                    index_2("0.01, 0.0404969787, 0.1106524222, 0.167177876, 0.2235890286, 0.2884855642, 0.3661013076, 0.5, 0.6806773649, 0.9534531813, 1.5");
                    values("-0.112281311, -0.106014097, -0.0953976703, -0.0854662176, -0.0729019576, -0.0557173989, -0.0325107564, 0.0108331292, 0.0715211059, 0.1652196692, 0.355424632", \
                        "-0.1325056715, -0.1261850764, -0.1154179156, -0.1055725337, -0.0933894876, -0.0768042254, -0.0542902179, -0.0120808241, 0.0470600795, 0.1384464304, 0.3240851045", \
                        "-0.1433593761, -0.1370483271, -0.1262526731, -0.116435924, -0.1044022388, -0.0880727734, -0.065890699, -0.024286781, 0.0340216885, 0.1242318206, 0.3075376221", \
                        "-0.1525662528, -0.146281151, -0.1354476371, -0.1256571072, -0.113776745, -0.0976909983, -0.0757806382, -0.0346220809, 0.0230444807, 0.1122784779, 0.2936836931", \
                        "-0.1617862559, -0.1555274892, -0.1446525005, -0.1348846976, -0.1231584508, -0.1073157862, -0.0856667479, -0.0449274874, 0.0121200713, 0.1004091045, 0.2799720617", \
                        "-0.1709999072, -0.1647556457, -0.1538504917, -0.1440983528, -0.1325022092, -0.1168744203, -0.0954730457, -0.0551579414, 0.0012697658, 0.0886554368, 0.2664285577", \
                        "-0.1801890809, -0.173952333, -0.1630260314, -0.15328629, -0.1418020893, -0.1263653981, -0.1051964478, -0.0653021732, -0.0094907403, 0.0770314807, 0.2530715797", \
                        "-0.1893369226, -0.1831070078, -0.1721648277, -0.1624386679, -0.1510567183, -0.1357944874, -0.1148412575, -0.0753529614, -0.0201474545, 0.0655484831, 0.2399175869", \
                        "-0.198427481, -0.1922101299, -0.1812535492, -0.1715466832, -0.1602658757, -0.1451686848, -0.1244129519, -0.0853040776, -0.0306873173, 0.0542167335, 0.226982155", \
                        "-0.2075738868, -0.2013795753, -0.1904072011, -0.1807287967, -0.1695564704, -0.1546235697, -0.1340492104, -0.0952895446, -0.0412475112, 0.0428844676, 0.2140942302", \
                        "-0.2159650018, -0.2097974058, -0.1988114175, -0.1891642835, -0.1780973838, -0.1633162002, -0.1428966912, -0.1044332315, -0.0509064299, 0.0325312884, 0.202355481", \
                        "-0.2235194005, -0.2173753626, -0.2063810645, -0.1967624879, -0.1857942064, -0.1711522234, -0.150866443, -0.1126553361, -0.0595868423, 0.0232299622, 0.1918324985", \
                        "-0.2301325594, -0.2240030605, -0.2130085726, -0.2034110896, -0.1925311432, -0.1780153269, -0.1578458167, -0.1198491042, -0.0671817319, 0.0150869037, 0.1826333983", \
                        "-0.2356777665, -0.2295482435, -0.2185644701, -0.2089761153, -0.1981707443, -0.1837671251, -0.1636990898, -0.1258827669, -0.0735570772, 0.0082381768, 0.1749015701", \
                        "-0.240073664, -0.2339232044, -0.2229646785, -0.2133685039, -0.2026211567, -0.1883161964, -0.1683385298, -0.130673898, -0.0786312807, 0.0027626967, 0.168716482");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_12_14_1") {
                    index_1("0.01, 0.0732428868, 0.1342796819, 0.2000571962, 0.2792278816, 0.3778499012, 0.5, 0.64334157, 0.8112550421, 1.0080508087, 1.2345946003, 1.5");
                    index_2("0.01, 0.0257357498, 0.0469818772, 0.0799819719, 0.1306671093, 0.2148709823, 0.3430009095, 0.5, 0.6321480876, 0.7796765333, 0.9404163359, 1.1131504552, 1.2978787593, 1.5");
                    values("0.191223144, 0.191071945, 0.1931635372, 0.1989114105, 0.2100888223, 0.2312388074, 0.2657735011, 0.308447265, 0.3425358201, 0.3787006625, 0.4161983802, 0.4545900163, 0.4937470242, 0.53461914", \
                        "0.2072011177, 0.2070343335, 0.20912383, 0.2148893941, 0.2260984654, 0.2472321061, 0.2817077359, 0.3243467795, 0.3583179853, 0.3943091239, 0.4316143312, 0.4698178853, 0.5088039636, 0.5495260989", \
                        "0.2205882877, 0.2204668926, 0.2225778515, 0.2283356242, 0.2395152057, 0.2606649367, 0.295126778, 0.3375306646, 0.3713098921, 0.4071039232, 0.4442013446, 0.4821833701, 0.5209320305, 0.5613931554", \
                        "0.2323618489, 0.2322648647, 0.2343796838, 0.2401231725, 0.2512857714, 0.2724495002, 0.30686713, 0.3490377071, 0.3826318443, 0.4182397637, 0.4551464026, 0.492930626, 0.5314725075, 0.5717111375", \
                        "0.2437153666, 0.2436132438, 0.245712106, 0.2514399534, 0.2626068235, 0.2837747414, 0.3181026135, 0.3600568543, 0.3934725123, 0.4288970417, 0.4656199242, 0.503222237, 0.5415844282, 0.5816411217", \
                        "0.2549894053, 0.2548700896, 0.2569508432, 0.2626700013, 0.2738487915, 0.2950041427, 0.329205797, 0.3709404063, 0.4041779209, 0.439419421, 0.4759601952, 0.5133841895, 0.5515725332, 0.5914557471", \
                        "0.266064453, 0.2659348665, 0.268014397, 0.2737405681, 0.2849239652, 0.3060431688, 0.3400954904, 0.381591796, 0.4146508049, 0.4497138601, 0.4860754364, 0.5233185487, 0.5613230162, 0.601013671", \
                        "0.2763480554, 0.2762153462, 0.2783116856, 0.2840578602, 0.2952286822, 0.3162944645, 0.3501949353, 0.3914266674, 0.4243101379, 0.4592086422, 0.4954034907, 0.5324695663, 0.5702815554, 0.6097558472", \
                        "0.2857529699, 0.2855913188, 0.2876849229, 0.2934353301, 0.3045829763, 0.3256058789, 0.3593535092, 0.4002684787, 0.4329627712, 0.4677007696, 0.5037392375, 0.540637701, 0.5782615056, 0.6175159722", \
                        "0.2940917958, 0.293954, 0.2960497317, 0.3017892338, 0.312925457, 0.3338990641, 0.3674387789, 0.4080125955, 0.4404988807, 0.4750572431, 0.5109243719, 0.5476467325, 0.5850813227, 0.6241230485", \
                        "0.3010484645, 0.300959706, 0.303067107, 0.3087929312, 0.3199083946, 0.3408057838, 0.3741058951, 0.4143252578, 0.4465782525, 0.4809255992, 0.5165941483, 0.5531229961, 0.5903635919, 0.6292021715", \
                        "0.306591796, 0.3064862627, 0.3085994988, 0.3143195947, 0.3253629071, 0.3461417422, 0.3792262938, 0.41905664, 0.4510330798, 0.4851254813, 0.5205588545, 0.5568690152, 0.5939035912, 0.632541015");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10;
            }
        }
    }
    cell ("sky130_fd_sc_hdll__dfstp_2") {
        area : 28.7776;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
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
            capacitance : 0.0014268889;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0014235778;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014302;
        }
        pin ("D") {
            capacitance : 0.002007375;
            direction : "input";
            fall_capacitance : 0.0020069833;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020077667;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.210123;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
                    values("0.232774, 0.236869, 0.245108, 0.261022, 0.294, 0.373759, 0.58806", \
                        "0.236209375, 0.240299375, 0.248540375, 0.264455375, 0.297432375, 0.377189375, 0.591483375", \
                        "0.244177938, 0.248279937, 0.256555937, 0.272546937, 0.305528937, 0.385270937, 0.599561937", \
                        "0.26148275, 0.26558975, 0.27386675, 0.28999175, 0.32328375, 0.40296175, 0.61723375", \
                        "0.287632625, 0.291739625, 0.300020625, 0.316173625, 0.350007625, 0.429635625, 0.643885625", \
                        "0.319625625, 0.323735625, 0.332025625, 0.348165625, 0.382035625, 0.461645625, 0.675905625", \
                        "0.34542, 0.34952, 0.3578, 0.3739, 0.40759, 0.48722, 0.70147");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
                    values("0.36009, 0.36596, 0.37828, 0.4063, 0.479015, 0.67554, 1.210575", \
                        "0.363727125, 0.369587125, 0.381957125, 0.409977125, 0.482692125, 0.679117125, 1.21415213", \
                        "0.371661313, 0.377531313, 0.389841313, 0.417761313, 0.490476312, 0.687001313, 1.22203631", \
                        "0.38809125, 0.39400125, 0.40632125, 0.43424125, 0.50655625, 0.70298125, 1.23801625", \
                        "0.413111875, 0.418921875, 0.431241875, 0.459261875, 0.531876875, 0.728301875, 1.26333688", \
                        "0.443741875, 0.449651875, 0.461971875, 0.489991875, 0.562906875, 0.759331875, 1.29426688", \
                        "0.4691, 0.47491, 0.48733, 0.51525, 0.587965, 0.78439, 1.319325");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
                    values("0.0173146667, 0.0204493333, 0.0275373333, 0.045056, 0.091668, 0.224445333, 0.598593333", \
                        "0.0173186667, 0.0204746667, 0.027588, 0.0450893333, 0.091684, 0.224449333, 0.598597333", \
                        "0.0173186667, 0.0204706667, 0.0277173333, 0.045376, 0.0917853333, 0.22448, 0.598613333", \
                        "0.0173186667, 0.0204773333, 0.0277266667, 0.045572, 0.092464, 0.2246, 0.598681333", \
                        "0.0173173333, 0.0204626667, 0.027704, 0.0457093333, 0.0930973333, 0.224729333, 0.598706667", \
                        "0.01732, 0.0204666667, 0.0277333333, 0.0457733333, 0.0925466667, 0.224666667, 0.598733333", \
                        "0.01732, 0.0204666667, 0.0276666667, 0.0457466667, 0.0930933333, 0.224666667, 0.598693333");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
                    values("0.02448, 0.0298666667, 0.0448, 0.0896, 0.2208, 0.5836, 1.57746667", \
                        "0.02448, 0.0299066667, 0.0448, 0.0897333333, 0.2208, 0.5836, 1.57733333", \
                        "0.0244666667, 0.02992, 0.0449333333, 0.0897333333, 0.2208, 0.5836, 1.57746667", \
                        "0.0245333333, 0.0298666667, 0.0449333333, 0.0898666667, 0.220933333, 0.5836, 1.57746667", \
                        "0.0245333333, 0.0298666667, 0.0450666667, 0.0898666667, 0.221066667, 0.5836, 1.57746667", \
                        "0.0244, 0.0298666667, 0.0449333333, 0.09, 0.221066667, 0.5836, 1.57733333", \
                        "0.0245333333, 0.03, 0.0449333333, 0.09, 0.2212, 0.583733333, 1.57733333");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
                    values("0.24335, 0.24832, 0.25974, 0.28757, 0.360525, 0.55693, 1.091925", \
                        "0.247086875, 0.252056875, 0.263476875, 0.291296875, 0.364251875, 0.560646875, 1.09564188", \
                        "0.257109688, 0.262099688, 0.273549688, 0.301379688, 0.374314688, 0.570699688, 1.10564081", \
                        "0.28206875, 0.28705875, 0.29853875, 0.32657875, 0.39985375, 0.59619875, 1.13114375", \
                        "0.340008125, 0.344988125, 0.356468125, 0.384468125, 0.457873125, 0.654208125, 1.18908188", \
                        "0.463546875, 0.468526875, 0.479976875, 0.507956875, 0.581211875, 0.777506875, 1.31241188", \
                        "0.7047, 0.70983, 0.72139, 0.74905, 0.821695, 1.01797, 1.552975");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013684, 0.0037452, 0.01025, 0.0280526, 0.0767756, 0.210123");
                    values("0.01904, 0.02488, 0.04112, 0.0879866667, 0.220133333, 0.5832, 1.57733333", \
                        "0.0190533333, 0.0249333333, 0.0411466667, 0.088, 0.220133333, 0.5832, 1.57733333", \
                        "0.0190533333, 0.0249333333, 0.04124, 0.08808, 0.220093333, 0.583146667, 1.57733333", \
                        "0.01904, 0.0249466667, 0.0412533333, 0.0882, 0.220226667, 0.583213333, 1.57736", \
                        "0.0190666667, 0.0249466667, 0.04124, 0.0881466667, 0.2204, 0.583333333, 1.57746667", \
                        "0.0191466667, 0.0250666667, 0.0413333333, 0.0882666667, 0.2204, 0.583333333, 1.57736", \
                        "0.0205333333, 0.0262666667, 0.0421333333, 0.0885333333, 0.220533333, 0.583293333, 1.57746667");
                }
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("SET_B") {
            capacitance : 0.0019848861;
            direction : "input";
            fall_capacitance : 0.0019790111;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019907611;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_10_10_1") {
                    index_1("0.01, 0.0923878077, 0.1632801154, 0.2450850578, 0.3537830851, 0.5, 0.6826989606, 0.900726717, 1.166124998, 1.5");
                    index_2("0.01, 0.0510511529, 0.1129939546, 0.2086762739, 0.3361754069, 0.5, 0.6745128678, 0.8850370759, 1.1486437688, 1.5");
                    values("-0.0619548122, -0.0547435001, -0.0476766623, -0.0407740209, -0.0353706704, -0.0325246312, -0.0326698466, -0.0357627028, -0.0425494161, -0.0545892865", \
                        "-0.0850561508, -0.077591511, -0.0704449115, -0.0635497482, -0.0581495551, -0.0553005114, -0.0554450525, -0.0585440852, -0.0653483218, -0.0774238702", \
                        "-0.101258889, -0.093655564, -0.0864495302, -0.0795507213, -0.0741655992, -0.0713256091, -0.0714669999, -0.0745670363, -0.0813915891, -0.0935252576", \
                        "-0.1153177553, -0.1075973714, -0.1003273685, -0.0934170477, -0.0880532102, -0.0852291149, -0.0853664822, -0.0884627747, -0.0953020852, -0.1074901303", \
                        "-0.1291377666, -0.1213146856, -0.113974509, -0.1070426568, -0.1017003043, -0.0988940366, -0.0990254662, -0.1021135439, -0.1089617822, -0.1211977717", \
                        "-0.142868876, -0.1349797178, -0.1275754976, -0.1206099697, -0.1152758591, -0.112478695, -0.1126009164, -0.1156774667, -0.1225271844, -0.134794725", \
                        "-0.1554651408, -0.1475606424, -0.1401113567, -0.133103011, -0.1277549533, -0.124950619, -0.1250606515, -0.1281245995, -0.1349676134, -0.1472413648", \
                        "-0.1659290666, -0.1580272158, -0.1505450015, -0.1434934537, -0.1381194157, -0.1352987471, -0.1353965051, -0.1384483465, -0.1452784456, -0.157537179", \
                        "-0.1740732041, -0.1661604023, -0.1586473408, -0.1515573317, -0.1461546902, -0.1433154393, -0.1434027604, -0.1464433821, -0.1532556048, -0.1654826408", \
                        "-0.179605153, -0.1716417531, -0.164091978, -0.1569722316, -0.1515449853, -0.148689768, -0.1487700422, -0.1518005855, -0.1585901652, -0.170770117");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_10_9_1") {
                    index_1("0.01, 0.088300424, 0.1602668834, 0.2423620634, 0.3521095871, 0.5, 0.6833190317, 0.9016558405, 1.1669482021, 1.5");
                    index_2("0.01, 0.0438657093, 0.1016099311, 0.1963942548, 0.3277608893, 0.5, 0.7392085251, 1.0516112608, 1.5");
                    values("0.0777587891, 0.0708622476, 0.0640387784, 0.0575080823, 0.0527083087, 0.0507446289, 0.0526917276, 0.0602766164, 0.076525879", \
                        "0.098432541, 0.0914950305, 0.0846728718, 0.0781687074, 0.0733450271, 0.0713501319, 0.0732926237, 0.0808734681, 0.0970804869", \
                        "0.1141075451, 0.1072439929, 0.10035326, 0.093862033, 0.0890563774, 0.0870623928, 0.0889898565, 0.0965545979, 0.1127592761", \
                        "0.1276042917, 0.1207639645, 0.1138506082, 0.1073610805, 0.1025484214, 0.1005381732, 0.1024456244, 0.1099949105, 0.1261947346", \
                        "0.140962506, 0.1341072045, 0.1272469614, 0.12073622, 0.1158742305, 0.1138196823, 0.1156996084, 0.123240548, 0.1394497334", \
                        "0.154260254, 0.1474018287, 0.1406048637, 0.1340544729, 0.1291422934, 0.127049317, 0.1289004675, 0.1364278702, 0.152643067", \
                        "0.1663775776, 0.1595627532, 0.1527842821, 0.1461866891, 0.1412567529, 0.1391565382, 0.140984597, 0.1484862003, 0.1646894786", \
                        "0.1764432601, 0.1696920956, 0.1629097023, 0.1562702379, 0.1513331959, 0.1492337149, 0.1510424244, 0.1585144107, 0.1746902517", \
                        "0.1842800105, 0.1775860463, 0.1708061526, 0.1641377457, 0.1591791812, 0.1570638104, 0.15885324, 0.166299127, 0.1824353424", \
                        "0.189611817, 0.1829483562, 0.1762001563, 0.1695225713, 0.1645070684, 0.16233838, 0.1641055511, 0.1715345093, 0.18761963");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10;
            }
        }
    }
}
