/* lirem_hd__tt_025C_1v80__passfail: written by Lirem (lirem/liberty) from its own ngspice runs on the kit's plain netlists. */
/* criterion: pass-fail; pushout fraction: not used (pass-fail) */
/* Under pass-fail, recovery and removal are one boundary seen from its two sides: recovery = -removal, with no window. */
library ("lirem_hd__tt_025C_1v80__passfail") {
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
                rise_constraint ("vio_15_14_1") {
                    index_1("0.01, 0.0396579531, 0.0782253544, 0.1218020806, 0.1721650115, 0.2314914535, 0.3037279577, 0.3919847422, 0.5, 0.615517387, 0.7460219508, 0.8948172721, 1.0658342085, 1.263853982, 1.5");
                    index_2("0.01, 0.0259441345, 0.0483868809, 0.0874959548, 0.1539176536, 0.2828015528, 0.3938875519, 0.5, 0.6173606997, 0.7552328249, 0.9129721987, 1.0894376158, 1.2836182011, 1.5");
                    values("-0.171203614, -0.1724324244, -0.1770014056, -0.1881622985, -0.2100241027, -0.2553711296, -0.2931659229, -0.326965333, -0.3618361538, -0.4002944129, -0.4418204896, -0.4858285701, -0.5318256208, -0.580578614", \
                        "-0.181437457, -0.1826732089, -0.1872371754, -0.1983957727, -0.2202717061, -0.2655665165, -0.3032739617, -0.3369862577, -0.371765552, -0.4101235964, -0.4515436127, -0.4954423523, -0.5413286444, -0.589968058", \
                        "-0.1933975346, -0.1946299512, -0.1991950774, -0.2103643469, -0.2322415033, -0.2773988623, -0.3149152853, -0.3484282683, -0.3829851585, -0.4210903709, -0.4622381089, -0.5058550305, -0.5514572737, -0.5998086405", \
                        "-0.2046489294, -0.2058928824, -0.2104549067, -0.2216275745, -0.2435165368, -0.2884976608, -0.3257818551, -0.3590813356, -0.3934273172, -0.4313089987, -0.4722216818, -0.5155933949, -0.560941391, -0.6090240213", \
                        "-0.2153195571, -0.2165805303, -0.2211389724, -0.2323105741, -0.2542069168, -0.2989992139, -0.3360474371, -0.3691402495, -0.4032923824, -0.4409765645, -0.4816862989, -0.5248482271, -0.5699785456, -0.6178294676", \
                        "-0.225534478, -0.2268094451, -0.2313674107, -0.2425367655, -0.2644226114, -0.3090281367, -0.3458592074, -0.3787606339, -0.4127302916, -0.4502283133, -0.4907498093, -0.5337225472, -0.5786632003, -0.6263195576", \
                        "-0.2355887548, -0.2368754837, -0.2414357776, -0.2526003914, -0.2744553333, -0.3188672582, -0.3554904225, -0.3882063827, -0.421994779, -0.4593063839, -0.4996415354, -0.5424318867, -0.5871963339, -0.6346797572", \
                        "-0.2454811012, -0.246782057, -0.2513453431, -0.2624991904, -0.2843055543, -0.3285035867, -0.3649110448, -0.397436352, -0.431038625, -0.4681595974, -0.5083057676, -0.5509133005, -0.5955036374, -0.6428190001", \
                        "-0.255187989, -0.2565104421, -0.2610751906, -0.2722086076, -0.2939514966, -0.3379018457, -0.3740687354, -0.406387208, -0.4397926664, -0.4767151603, -0.5166655197, -0.5590828512, -0.6034899998, -0.650625489", \
                        "-0.263544897, -0.2648939975, -0.2694571532, -0.2805623877, -0.302237465, -0.3459296037, -0.3818507111, -0.4139648734, -0.4471830465, -0.483920746, -0.5236892943, -0.5659276393, -0.6101579366, -0.657113713", \
                        "-0.2710679015, -0.272441428, -0.2769999234, -0.2880713031, -0.3096664505, -0.3530692809, -0.388723182, -0.4206213184, -0.4536473364, -0.4901992051, -0.5297860164, -0.5718442741, -0.6158938257, -0.6626619597", \
                        "-0.2777276433, -0.2791151683, -0.2836658802, -0.2947003591, -0.3161977469, -0.3592714233, -0.3946328882, -0.4262998712, -0.4591248275, -0.495485638, -0.5348873647, -0.5767624602, -0.6206272518, -0.6672018145", \
                        "-0.2834623077, -0.2848463152, -0.2893859527, -0.3003825111, -0.3217589996, -0.3644551219, -0.3994949499, -0.430912381, -0.4635238267, -0.4996848287, -0.5388952973, -0.5805825154, -0.6242583605, -0.6706348987", \
                        "-0.2881781075, -0.2895342066, -0.2940592161, -0.3050186032, -0.3262456194, -0.3685067619, -0.4031914265, -0.4343375445, -0.4667196265, -0.5026688112, -0.5416792914, -0.5831724519, -0.6266550069, -0.6728303526", \
                        "-0.291809083, -0.2931040278, -0.297610072, -0.308534063, -0.3295728824, -0.3713203808, -0.4056028624, -0.436445802, -0.4685737532, -0.5042909453, -0.5430856758, -0.584372914, -0.627653557, -0.673621583");
                }
                timing_type : "recovery_rising";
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
            }
        }
    }
}
