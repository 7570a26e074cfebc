/* lirem_hd__tt_025C_1v80__pushout10: written by Lirem (lirem/liberty) from its own ngspice runs on the kit's plain netlists. */
/* criterion: clock-to-Q pushout, fraction 0.10; pushout fraction: 0.10 */
library ("lirem_hd__tt_025C_1v80__pushout10") {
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
    slew_derate_from_library : 1;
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
    lu_table_template ("vio_15_14_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    lu_table_template ("vio_16_9_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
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
            capacitance : 0.0013295028;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0013300167;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013289889;
        }
        pin ("D") {
            capacitance : 0.0010887944;
            direction : "input";
            fall_capacitance : 0.0010861556;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010914333;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.174876;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.181206667, 0.189431167, 0.204354417, 0.231562167, 0.286976667, 0.419726667, 0.763966667", \
                        "0.185956167, 0.194190667, 0.209123917, 0.236331667, 0.291746167, 0.424596167, 0.768936167", \
                        "0.19692175, 0.20514625, 0.2201095, 0.24749725, 0.30299175, 0.43574175, 0.78038175", \
                        "0.216795, 0.2250295, 0.24001275, 0.2675105, 0.324065, 0.456915, 0.801955", \
                        "0.2430425, 0.251287, 0.26627025, 0.293748, 0.3502925, 0.4832425, 0.8291825", \
                        "0.271689167, 0.279973667, 0.294956917, 0.322354667, 0.378599167, 0.511749167, 0.859189167", \
                        "0.284833333, 0.293017833, 0.308001083, 0.335398833, 0.391343333, 0.524593333, 0.873633333");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.162996, 0.172411, 0.192395, 0.237964, 0.353148, 0.65594, 1.45826", \
                        "0.1676565, 0.1770735, 0.1970645, 0.2426265, 0.3578065, 0.6605945, 1.4629145", \
                        "0.178262917, 0.187689917, 0.207728917, 0.253482917, 0.368634917, 0.671415917, 1.47372592", \
                        "0.198673667, 0.208099667, 0.228136667, 0.273918667, 0.389994667, 0.692731667, 1.49502167", \
                        "0.226726167, 0.236151167, 0.256178167, 0.301908167, 0.417614167, 0.720354167, 1.52265417", \
                        "0.2589775, 0.2684075, 0.2884375, 0.3341575, 0.4499475, 0.7527075, 1.5549975", \
                        "0.280293333, 0.289723333, 0.309753333, 0.355433333, 0.471073333, 0.773833333, 1.57614333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.01849, 0.02323, 0.03309, 0.05635, 0.1166, 0.285, 0.7443", \
                        "0.01849, 0.02325, 0.03315, 0.05639, 0.1166, 0.285, 0.7443", \
                        "0.01849, 0.02324, 0.03316, 0.05662, 0.1167, 0.2851, 0.7443", \
                        "0.0185, 0.02326, 0.03317, 0.05662, 0.1171, 0.2852, 0.7443", \
                        "0.01851, 0.02326, 0.03316, 0.0566, 0.1171, 0.2851, 0.7444", \
                        "0.0185, 0.0233, 0.0332, 0.0566, 0.1172, 0.2852, 0.7444", \
                        "0.0186, 0.0233, 0.0332, 0.0566, 0.1171, 0.2851, 0.7444");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.019037, 0.027706, 0.049203, 0.107589, 0.268329, 0.698782, 1.84194", \
                        "0.01905, 0.027719, 0.049236, 0.107592, 0.268331, 0.69878, 1.84194", \
                        "0.019048, 0.027729, 0.04926, 0.107643, 0.268337, 0.698783, 1.84194", \
                        "0.019045, 0.027733, 0.049262, 0.107636, 0.268414, 0.698816, 1.84195", \
                        "0.019047, 0.027738, 0.049263, 0.10767, 0.268405, 0.69882, 1.84195", \
                        "0.01908, 0.02774, 0.04928, 0.10766, 0.26842, 0.69881, 1.84196", \
                        "0.01914, 0.0278, 0.04931, 0.10769, 0.26842, 0.69882, 1.84195");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.104796667, 0.113810167, 0.130104917, 0.159633167, 0.213626667, 0.34652, 0.688366667", \
                        "0.110287167, 0.119290667, 0.135555417, 0.165083667, 0.219097167, 0.3520625, 0.693987167", \
                        "0.123749917, 0.132743417, 0.148998167, 0.178356417, 0.232479917, 0.365579583, 0.707769917", \
                        "0.156151667, 0.165105167, 0.181299917, 0.210698167, 0.264841667, 0.398078333, 0.740811667", \
                        "0.230744167, 0.239977667, 0.256292417, 0.285760667, 0.339964167, 0.473560833, 0.817670833", \
                        "0.3630025, 0.375245, 0.396202417, 0.430100667, 0.4860175, 0.619715833, 0.966775833", \
                        "0.579766667, 0.596310167, 0.624674917, 0.667080833, 0.728943333, 0.862043333, 1.21143333");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.02034, 0.02566, 0.03659, 0.05849, 0.11995, 0.28732, 0.7427", \
                        "0.02035, 0.02568, 0.03662, 0.05853, 0.11997, 0.28729, 0.7427", \
                        "0.02034, 0.02568, 0.03664, 0.05875, 0.12005, 0.28723, 0.7427", \
                        "0.02029, 0.02563, 0.03667, 0.05879, 0.12046, 0.28705, 0.74273", \
                        "0.02215, 0.02711, 0.03755, 0.05909, 0.12051, 0.28617, 0.7428", \
                        "0.0326, 0.0386, 0.0495, 0.06762, 0.12475, 0.28525, 0.7428", \
                        "0.0496, 0.0573, 0.071, 0.08913, 0.13533, 0.286, 0.7433");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0018567944;
            direction : "input";
            fall_capacitance : 0.0018592222;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018543667;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_16_9_1") {
                    index_1("0.01, 0.0514870711, 0.08068649, 0.112923213, 0.1506002093, 0.1947950235, 0.2489812183, 0.3177495202, 0.4012417862, 0.5, 0.6095861391, 0.7359833258, 0.8826725403, 1.0540157061, 1.2556361805, 1.5");
                    index_2("0.01, 0.0326821518, 0.0873001978, 0.1373586391, 0.1987819314, 0.297842726, 0.5, 0.8054381776, 1.5");
                    values("-0.0947176, -0.088490795, -0.0765857108, -0.063188495, -0.0440945716, -0.0106700224, 0.0609444, 0.1713762317, 0.423811", \
                        "-0.111647648, -0.1054105882, -0.0933857697, -0.0804686117, -0.0624077975, -0.0301320734, 0.0388265141, 0.145171425, 0.3886200433", \
                        "-0.1223353742, -0.1160971418, -0.1040118927, -0.091352676, -0.0738696727, -0.0422705317, 0.0250994655, 0.1290903724, 0.3671171437", \
                        "-0.1323446481, -0.1261077779, -0.1139732887, -0.1015372479, -0.084539939, -0.0535386607, 0.0124074347, 0.1142886423, 0.347546566", \
                        "-0.1421831421, -0.1359538204, -0.1237794592, -0.1115411904, -0.0949710965, -0.0645273818, 8.221276e-05, 0.0999883612, 0.3288260996", \
                        "-0.1517911328, -0.1455795341, -0.1333765159, -0.1213048848, -0.1051048048, -0.0751798277, -0.0118100856, 0.0862775331, 0.3110307915", \
                        "-0.1614973964, -0.1553165963, -0.1430953554, -0.1311651859, -0.1152935511, -0.0858710696, -0.0236853423, 0.0726810315, 0.2935153179", \
                        "-0.1716044962, -0.1654642409, -0.1532289657, -0.1414386482, -0.1258719934, -0.096960922, -0.0359468491, 0.0587071804, 0.2756239663", \
                        "-0.1816287554, -0.1755309174, -0.163283557, -0.1516398212, -0.1363515196, -0.1079480789, -0.0480492403, 0.0449434256, 0.2580812985", \
                        "-0.191192, -0.1851338032, -0.1728878458, -0.1613743651, -0.1463357796, -0.1184248968, -0.0595527, 0.0318897847, 0.24151", \
                        "-0.1996570867, -0.1936318562, -0.1814084507, -0.1699871491, -0.1551614982, -0.1277007851, -0.069712182, 0.0203869677, 0.2269538735", \
                        "-0.2072323117, -0.2012362439, -0.1890529628, -0.1777009157, -0.1630649992, -0.1360284262, -0.0788235202, 0.0100674536, 0.213900164", \
                        "-0.2137413433, -0.207772363, -0.1956419777, -0.1843495918, -0.1698828374, -0.1432412272, -0.0867210395, 0.0010849385, 0.2024979481", \
                        "-0.218987063, -0.2130446086, -0.2009758665, -0.1897454699, -0.175429025, -0.1491492823, -0.0932123815, -0.0063750462, 0.1929390575", \
                        "-0.2227402181, -0.2168251702, -0.2048232014, -0.1936686932, -0.1794847782, -0.1535289932, -0.0980684374, -0.0120863585, 0.1854656691", \
                        "-0.224741, -0.2188563321, -0.2069240783, -0.1958737979, -0.1818072148, -0.156136337, -0.101042, -0.0158143874, 0.180316");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_15_14_1") {
                    index_1("0.01, 0.044729075, 0.0843503792, 0.1285826332, 0.1786444279, 0.2371041667, 0.3081019686, 0.3945664354, 0.5, 0.6156205827, 0.7462412727, 0.8951330001, 1.0661529618, 1.2640580898, 1.5");
                    index_2("0.01, 0.025254258, 0.0486194287, 0.0893005532, 0.1563038949, 0.2824070255, 0.3897532332, 0.5, 0.6193943553, 0.7586862882, 0.9168672434, 1.0927869377, 1.2856038703, 1.5");
                    values("0.171265, 0.1723614281, 0.1771683601, 0.1887567333, 0.2108716577, 0.2554741648, 0.29199091, 0.327026, 0.3624298612, 0.4012471924, 0.442876488, 0.4867490361, 0.5324284008, 0.580737", \
                        "0.1833164452, 0.1843921214, 0.1891918734, 0.2007734936, 0.2228755033, 0.2674543525, 0.3038578399, 0.3387453888, 0.3740084145, 0.4126751964, 0.4541363359, 0.4978179196, 0.5432806797, 0.5913397876", \
                        "0.1951610082, 0.1962588253, 0.2010519935, 0.2126348718, 0.2347374103, 0.279197904, 0.3154104218, 0.3500880053, 0.3851436259, 0.4235904474, 0.4648212612, 0.5082640252, 0.5534807515, 0.6012813834", \
                        "0.2062426799, 0.2073716062, 0.2121590244, 0.2237446147, 0.2458501807, 0.29014602, 0.3261460629, 0.3606066339, 0.3954469362, 0.4336657931, 0.4746616334, 0.517866681, 0.5628456079, 0.6104042548", \
                        "0.2166089012, 0.2177607944, 0.2225432258, 0.2341295981, 0.2562349981, 0.3003425645, 0.33613292, 0.3703925127, 0.4050344457, 0.4430432803, 0.4838230936, 0.5268103578, 0.5715723802, 0.6189114004", \
                        "0.2264938626, 0.2276521363, 0.2324302046, 0.2440134131, 0.2661117694, 0.3100147599, 0.345606274, 0.3796885875, 0.4141578333, 0.4519837381, 0.4925743793, 0.5353692934, 0.579937719, 0.6270783993", \
                        "0.2362474602, 0.2374011468, 0.2421751843, 0.2537503009, 0.2758309734, 0.3195072183, 0.3548996456, 0.388814478, 0.4231229864, 0.4607793675, 0.5011948705, 0.5438114454, 0.5881998296, 0.6351553073", \
                        "0.2458612617, 0.247009939, 0.2517801003, 0.263341564, 0.2853899745, 0.3288151315, 0.3639982412, 0.3977406525, 0.4318853339, 0.4693709423, 0.5096126243, 0.5520551119, 0.5962707431, 0.6430515672", \
                        "0.255309, 0.256463133, 0.2612293967, 0.2727709937, 0.294768494, 0.3379162999, 0.3728698756, 0.40642, 0.4403825218, 0.4776812813, 0.5177376495, 0.560000558, 0.6040445947, 0.650659", \
                        "0.2636695926, 0.2648436436, 0.2696064687, 0.2811235847, 0.3030551512, 0.3459243198, 0.3806440051, 0.4139919911, 0.4477630036, 0.4848682151, 0.52473749, 0.566825332, 0.6107092027, 0.6571761976", \
                        "0.2711936009, 0.2723915772, 0.2771523281, 0.2886377062, 0.3104859945, 0.3530536172, 0.3875237574, 0.4206557724, 0.454223716, 0.4911257289, 0.5308008671, 0.5727095287, 0.6164320976, 0.6627534988", \
                        "0.2778519029, 0.27906715, 0.2838282096, 0.2952721348, 0.3170179062, 0.3592457435, 0.3934453716, 0.4263489127, 0.4597051651, 0.4963967974, 0.5358710625, 0.5775934319, 0.6211466296, 0.6673127965", \
                        "0.2835829404, 0.2847998966, 0.2895645658, 0.3009549761, 0.3225767656, 0.3644128654, 0.3983160533, 0.4309793419, 0.464117449, 0.5005933638, 0.5398601248, 0.5813864958, 0.6247564228, 0.6707481504", \
                        "0.2882964919, 0.2894912332, 0.2942637361, 0.3055860922, 0.3270597416, 0.3684383926, 0.4020140279, 0.4344255741, 0.4673408212, 0.5035971782, 0.5426497298, 0.583967843, 0.6271350581, 0.6729241361", \
                        "0.291931, 0.2930694497, 0.2978553472, 0.309090358, 0.330384482, 0.3712130029, 0.4044162563, 0.436559, 0.4692435461, 0.5052732708, 0.5441000678, 0.585190172, 0.6281244785, 0.673668");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10;
            }
        }
    }
}
