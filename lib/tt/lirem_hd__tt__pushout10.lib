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
    lu_table_template ("vio_17_11_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
                rise_constraint ("vio_17_11_1") {
                    index_1("0.01, 0.0484284005, 0.0749198444, 0.1029211426, 0.1351020465, 0.1721677683, 0.2154399449, 0.2684018638, 0.3338287998, 0.4106780133, 0.5, 0.6108173243, 0.7399684278, 0.8912509933, 1.065243353, 1.2645234271, 1.5");
                    index_2("0.01, 0.0284999743, 0.07425085, 0.1151494085, 0.1644463851, 0.2186580715, 0.3192385983, 0.5, 0.6650579374, 1.0106380211, 1.5");
                    values("-0.0947016247, -0.089469295, -0.0796120257, -0.0694752157, -0.055030975, -0.0375857422, -0.0032306969, 0.0609407046, 0.1203983703, 0.2458252206, 0.423816625", \
                        "-0.1104483675, -0.1051863267, -0.0952223259, -0.0852160117, -0.0715209599, -0.0548357042, -0.0215550258, 0.0403877865, 0.0978104556, 0.2190442049, 0.3910703904", \
                        "-0.1203567152, -0.1151061457, -0.1050801461, -0.0951508521, -0.0818675624, -0.0656126432, -0.0329792777, 0.0276277116, 0.0838538559, 0.2025843485, 0.3710588399", \
                        "-0.129406266, -0.1241593579, -0.1140865455, -0.1042379878, -0.0912981832, -0.0753984113, -0.0433211926, 0.0161066673, 0.0713011796, 0.1878532674, 0.3532332161", \
                        "-0.138326675, -0.1330820755, -0.1229720111, -0.1132000651, -0.1005692605, -0.0849909928, -0.0534335975, 0.0048759627, 0.0591042838, 0.1736106784, 0.3360819996", \
                        "-0.1470741508, -0.1418386359, -0.1316998513, -0.1219845813, -0.1096282604, -0.0943456182, -0.0632766006, -0.00601388, 0.0473087348, 0.159907661, 0.319666348", \
                        "-0.1556952794, -0.1504831275, -0.1403227642, -0.1306311342, -0.1185167835, -0.1035132415, -0.0729102401, -0.0166227184, 0.0358416791, 0.1466589971, 0.3038854948", \
                        "-0.1645536306, -0.1593771995, -0.1491959833, -0.1395161307, -0.1276199331, -0.1128861614, -0.0827502823, -0.0274111972, 0.0242002182, 0.1332769366, 0.2880310363", \
                        "-0.1737145605, -0.1685733152, -0.1583613747, -0.1487363346, -0.1370333759, -0.1225460731, -0.0928846372, -0.0384889181, 0.0122621003, 0.1196048476, 0.2718956128", \
                        "-0.1826677551, -0.1775530663, -0.167304116, -0.1577863863, -0.1462446607, -0.1319682101, -0.1027690724, -0.0492694151, 0.0006588864, 0.1063459902, 0.2562874549", \
                        "-0.191217732, -0.1861273451, -0.1758560697, -0.1664397702, -0.1550344202, -0.1409552124, -0.1122070613, -0.0595343764, -0.010368357, 0.0937592899, 0.24150081", \
                        "-0.1997332308, -0.1946721132, -0.1844106069, -0.1750471925, -0.1637683685, -0.1499046459, -0.1216263607, -0.0697453766, -0.0213122704, 0.0812679501, 0.2268495753", \
                        "-0.2074142136, -0.2023833857, -0.1921614317, -0.1828127389, -0.1716454381, -0.1579969156, -0.1301671963, -0.078983185, -0.0312066054, 0.0699635209, 0.2135994422", \
                        "-0.214093039, -0.2090895435, -0.1989277651, -0.1895887786, -0.1785220525, -0.165078808, -0.1376674215, -0.0870910705, -0.0399089758, 0.0599985623, 0.2019120223", \
                        "-0.2194203863, -0.2144386726, -0.2043451755, -0.1950357542, -0.1840601771, -0.1707995968, -0.1437583513, -0.0936905546, -0.0470331412, 0.0517932043, 0.1922478249", \
                        "-0.2230712319, -0.2181078739, -0.2080737344, -0.1988228017, -0.1879317555, -0.1748245801, -0.1480941009, -0.098432702, -0.0522129285, 0.0457173221, 0.1849730446", \
                        "-0.224774174, -0.2198287874, -0.2098300105, -0.2006760199, -0.189867989, -0.1768829318, -0.1504010746, -0.101049478, -0.0551721453, 0.0420277711, 0.18031076");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_15_14_1") {
                    index_1("0.01, 0.0441489602, 0.0837545254, 0.1279986158, 0.1781824153, 0.2367511817, 0.3079405306, 0.3945962531, 0.5, 0.6156258085, 0.7463971395, 0.8954104522, 1.0665025805, 1.2643648276, 1.5");
                    index_2("0.01, 0.0252823771, 0.0482766539, 0.0882027276, 0.1543574485, 0.2808776373, 0.3890723158, 0.5, 0.6189029688, 0.7577661018, 0.9157655272, 1.0918073791, 1.2850113658, 1.5");
                    values("0.171264649, 0.1723936648, 0.1770549061, 0.1884759184, 0.2102504874, 0.2549113797, 0.2917611015, 0.327062989, 0.3623478262, 0.4010596749, 0.4426417884, 0.4865314336, 0.5322753359, 0.58067627", \
                        "0.1831452867, 0.1842284255, 0.1889617358, 0.2002411883, 0.2220326813, 0.2667445955, 0.3034657877, 0.3385924443, 0.3737171852, 0.4122699452, 0.453689869, 0.4974109081, 0.5429774228, 0.5911861057", \
                        "0.1950087832, 0.1961027042, 0.2008349902, 0.2121021975, 0.2339001342, 0.2785201553, 0.3150370922, 0.3499362224, 0.3848542015, 0.4231983186, 0.4644024581, 0.5078965474, 0.5532222298, 0.6011683224", \
                        "0.206107125, 0.2072295835, 0.2119394348, 0.2232372984, 0.2450350565, 0.2894936873, 0.325789452, 0.3604623821, 0.3951711025, 0.4333003828, 0.474281883, 0.5175439121, 0.5626270231, 0.6103132518", \
                        "0.2165070259, 0.2176548199, 0.2223491074, 0.233672519, 0.2554659728, 0.2997315802, 0.3358135846, 0.3702818009, 0.4047947438, 0.4427185712, 0.4834877164, 0.5265327284, 0.5713956098, 0.6188539313", \
                        "0.2264166408, 0.227575954, 0.2322760619, 0.2435947951, 0.2653804493, 0.3094372559, 0.3453217216, 0.3796136345, 0.4139492592, 0.4516816934, 0.4922542134, 0.5351042569, 0.5797783096, 0.6270523547", \
                        "0.2362008778, 0.2373623736, 0.2420822654, 0.2533730582, 0.2751432146, 0.3189685235, 0.354658726, 0.3887878436, 0.4229536275, 0.460499377, 0.5008815395, 0.5435477186, 0.5880509898, 0.6351676477", \
                        "0.2458380412, 0.247001873, 0.2517396469, 0.2629979765, 0.2847389783, 0.3283044692, 0.3637914809, 0.3977560048, 0.4317504384, 0.4691083294, 0.5093003573, 0.5517850172, 0.596122378, 0.6430894307", \
                        "0.255285645, 0.2564616893, 0.2611991467, 0.272439776, 0.2941319366, 0.3374040892, 0.3726669115, 0.406449708, 0.440262435, 0.4774256604, 0.5174219804, 0.5597188686, 0.6038820315, 0.650687989", \
                        "0.2636502268, 0.2648510139, 0.269562975, 0.2808107707, 0.3024366864, 0.3454077637, 0.3804382489, 0.4140289574, 0.4476603715, 0.4846360289, 0.5244449872, 0.5665593617, 0.6105475534, 0.6571835311", \
                        "0.2711851446, 0.2724134553, 0.2770879836, 0.2883492967, 0.3098907406, 0.3525397496, 0.3873173737, 0.4206972714, 0.4541391976, 0.490925333, 0.5305469126, 0.5724772026, 0.6162848622, 0.6627394514", \
                        "0.2778483185, 0.2790967593, 0.2837352007, 0.2949979247, 0.3164364893, 0.3587362607, 0.3932346359, 0.4263823962, 0.4596237303, 0.496215326, 0.535647258, 0.5773911257, 0.6210138083, 0.6672788928", \
                        "0.2835784356, 0.2848311187, 0.2894456033, 0.3006822486, 0.3219986557, 0.3639158274, 0.3981026974, 0.4309939761, 0.4640207197, 0.5004099773, 0.5396479708, 0.5812022591, 0.6246361504, 0.6707058726", \
                        "0.2882850488, 0.2895181021, 0.2941306139, 0.3052992946, 0.3264728682, 0.3679676641, 0.4018046446, 0.4344117141, 0.467206948, 0.5033834666, 0.5424214136, 0.5837822348, 0.6270240297, 0.6728943895", \
                        "0.291906739, 0.2930866186, 0.2977300532, 0.3087708716, 0.3297753507, 0.3707907168, 0.404223963, 0.436508302, 0.4690465354, 0.5049924611, 0.5438180963, 0.5849767319, 0.6280195531, 0.673684083");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10;
            }
        }
    }
}
