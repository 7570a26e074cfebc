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
    lu_table_template ("vio_12_14_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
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
                rise_constraint ("vio_16_10_1") {
                    index_1("0.01, 0.0744419667, 0.1147300312, 0.1537261008, 0.2006044839, 0.2566763547, 0.3236626233, 0.4038454709, 0.5, 0.5958248091, 0.7031147547, 0.8238505641, 0.9603413833, 1.1153263407, 1.2921341424, 1.5");
                    index_2("0.01, 0.0342023324, 0.098556233, 0.1641542879, 0.2368290204, 0.3321800561, 0.5, 0.6901527102, 0.9729629698, 1.5");
                    values("-0.106046, -0.100203953, -0.089903352, -0.0783066645, -0.0622858104, -0.0389680971, 0.00375307, 0.0540848505, 0.1303279029, 0.27307", \
                        "-0.1255478184, -0.1198604167, -0.1092547979, -0.0977670497, -0.0825874249, -0.0604825447, -0.0193083454, 0.0290931971, 0.102366502, 0.2396821021", \
                        "-0.1367571595, -0.1311518671, -0.1203985416, -0.1089761161, -0.09423833, -0.0727688854, -0.0324169898, 0.0149430022, 0.0865738052, 0.2209924953", \
                        "-0.1460292445, -0.1404688089, -0.1295913173, -0.1182192975, -0.1038181414, -0.0828350063, -0.0431148134, 0.0034572365, 0.0738174755, 0.2059549092", \
                        "-0.1554436045, -0.1499214495, -0.1389261511, -0.127603482, -0.1135204201, -0.0929952763, -0.0538767706, -0.00807018, 0.0610693804, 0.1909897741", \
                        "-0.1648842813, -0.1594162656, -0.1483193784, -0.1370400976, -0.1232550642, -0.1031569851, -0.0646087694, -0.0195681099, 0.0483968815, 0.1761890465", \
                        "-0.1743098228, -0.1689080596, -0.1577257259, -0.1464854792, -0.1329781051, -0.113276342, -0.0752673127, -0.0309850894, 0.0358521274, 0.1616091623", \
                        "-0.1837134129, -0.1783830824, -0.1671298621, -0.1559268816, -0.1426774769, -0.1233430138, -0.085844192, -0.0423030496, 0.0234511116, 0.1472620212", \
                        "-0.193085, -0.1878240424, -0.1765129016, -0.1653481013, -0.1523375578, -0.1333430035, -0.0963274, -0.0534994302, 0.0112146692, 0.133165", \
                        "-0.2009136298, -0.1957048998, -0.1843541229, -0.173223886, -0.1603999003, -0.1416711317, -0.1050421907, -0.0627853189, 0.0010868791, 0.1215376982", \
                        "-0.2082355483, -0.2030716773, -0.1916910403, -0.1805961465, -0.1679384513, -0.1494466736, -0.1131694902, -0.0714311732, -0.008331598, 0.1107495764", \
                        "-0.2149828136, -0.209858484, -0.1984572316, -0.1873982705, -0.1748890821, -0.1566086881, -0.1206510491, -0.0793832006, -0.0169902882, 0.1008452978", \
                        "-0.2210795901, -0.2159911098, -0.204578267, -0.1935556641, -0.1811788427, -0.1630862566, -0.1274173438, -0.0865743412, -0.0248230697, 0.0918895593", \
                        "-0.2264398125, -0.2213848609, -0.2099694684, -0.1989834973, -0.1867239657, -0.1687968311, -0.1333862634, -0.0929234929, -0.0317479354, 0.0839663538", \
                        "-0.2309653932, -0.2259428829, -0.2145341963, -0.2035849877, -0.191428316, -0.173644903, -0.1384619972, -0.0983347468, -0.0376665756, 0.0771787732", \
                        "-0.234614, -0.2296247937, -0.2182329833, -0.2073213912, -0.1952553755, -0.1775966901, -0.142614, -0.1027827099, -0.0425590585, 0.0715388");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_12_14_1") {
                    index_1("0.01, 0.0738460102, 0.1349232759, 0.2010406895, 0.2803356624, 0.3784534244, 0.5, 0.6426381556, 0.8086463925, 1.0027383071, 1.2288561514, 1.5");
                    index_2("0.01, 0.0249284606, 0.0447241749, 0.0743627199, 0.1184034427, 0.1842346334, 0.3445112169, 0.5, 0.6463270523, 0.7991583333, 0.9592019606, 1.1277948389, 1.3060396585, 1.5");
                    values("0.191101, 0.1908850732, 0.1927000193, 0.1976799122, 0.2071739852, 0.2235843278, 0.2668110259, 0.308385, 0.3458510156, 0.3831815977, 0.4204326299, 0.457821554, 0.4954951002, 0.534557", \
                        "0.2071917866, 0.2070360676, 0.2088489495, 0.2137866755, 0.2232573269, 0.23967294, 0.282898123, 0.3243943245, 0.3617356062, 0.3989135246, 0.4359978094, 0.4732121564, 0.5107066551, 0.5495822346", \
                        "0.2205852094, 0.2204261504, 0.222238934, 0.2271828283, 0.2366675672, 0.2530908813, 0.2962395269, 0.3375694549, 0.3747108044, 0.4116686187, 0.4485267759, 0.4855146227, 0.5227850309, 0.5614347127", \
                        "0.2323979438, 0.2322297703, 0.2340426339, 0.2389956025, 0.2484924402, 0.2649147941, 0.307969262, 0.3491286815, 0.3860754524, 0.422825389, 0.4594751989, 0.4962590624, 0.5333320907, 0.571787246", \
                        "0.243725196, 0.2435525379, 0.2453656643, 0.2503227573, 0.2598220203, 0.2762301891, 0.319172635, 0.3601599142, 0.3969193588, 0.4334741407, 0.4699321679, 0.506531583, 0.5434292117, 0.5817145809", \
                        "0.2549076985, 0.2547354934, 0.256550121, 0.2615067943, 0.2709956672, 0.287369013, 0.3301666791, 0.3709737913, 0.4075516297, 0.4439212441, 0.4801974551, 0.5166204622, 0.5533478592, 0.5914652294", \
                        "0.26593, 0.2657628685, 0.2675813323, 0.2725338888, 0.2819966148, 0.298307153, 0.3409139492, 0.38153, 0.4179347928, 0.4541312593, 0.4902338016, 0.5264815817, 0.5630315221, 0.600964", \
                        "0.2761914534, 0.2760333445, 0.2778577752, 0.2828043517, 0.2922315869, 0.3084624056, 0.3508501835, 0.3912683507, 0.4275052043, 0.4635360202, 0.4994704141, 0.5355446534, 0.5719141155, 0.6096532507", \
                        "0.2854831265, 0.2853375745, 0.2871675245, 0.2921093032, 0.3015144566, 0.3176902302, 0.3598857134, 0.4000847958, 0.4361100903, 0.4719327997, 0.5076701351, 0.5435602328, 0.5797589223, 0.6173366528", \
                        "0.2937003571, 0.2935697407, 0.2954049556, 0.3003411371, 0.3097269831, 0.3258525222, 0.3678500184, 0.4078029284, 0.4435815393, 0.4791636153, 0.5146802903, 0.5503738491, 0.5864014538, 0.6238303457", \
                        "0.3006843628, 0.3005697591, 0.3024109617, 0.3073377252, 0.3166885392, 0.3327344463, 0.3744773873, 0.4141570792, 0.44968033, 0.4850175826, 0.5203082733, 0.5557963055, 0.5916389301, 0.6288989349", \
                        "0.306457, 0.3063589227, 0.3082078739, 0.3131183932, 0.3224010822, 0.3383053774, 0.3796840349, 0.419054, 0.4543273871, 0.4894319126, 0.5244996207, 0.5597693826, 0.5953954491, 0.632433");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10;
            }
        }
    }
}
