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
    lu_table_template ("vio_13_13_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("vio_15_10_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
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
            capacitance : 0.0014462083;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0014427333;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014496833;
        }
        pin ("D") {
            capacitance : 0.0011637667;
            direction : "input";
            fall_capacitance : 0.0011591556;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0011683778;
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
                    values("0.19632, 0.2039825, 0.2176575, 0.2418475, 0.2881075, 0.3899575, 0.6368", \
                        "0.199987125, 0.207649625, 0.221324625, 0.245514625, 0.291784625, 0.393634625, 0.640477125", \
                        "0.208511312, 0.216183813, 0.229888813, 0.254178813, 0.300468813, 0.402318812, 0.649261312", \
                        "0.22714125, 0.23481375, 0.24852875, 0.27288875, 0.31964875, 0.42149875, 0.66864125", \
                        "0.256231875, 0.263904375, 0.277619375, 0.301979375, 0.348869375, 0.450819375, 0.698461875", \
                        "0.294741875, 0.302494375, 0.316129375, 0.340509375, 0.387499375, 0.489549375, 0.737791875", \
                        "0.3366, 0.3442525, 0.3579875, 0.3823675, 0.4291575, 0.5312075, 0.78005");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.175297, 0.184039, 0.201229, 0.236701, 0.31839, 0.518841, 1.01802", \
                        "0.178880375, 0.187619375, 0.204808375, 0.240278375, 0.321965375, 0.522415375, 1.02159337", \
                        "0.187165938, 0.195911937, 0.213115938, 0.248599938, 0.330265938, 0.530711938, 1.02988194", \
                        "0.20545775, 0.21420675, 0.23142375, 0.26697075, 0.34868975, 0.54911375, 1.04827375", \
                        "0.235331625, 0.244082625, 0.261305625, 0.296891625, 0.378941625, 0.579505625, 1.07866562", \
                        "0.275605625, 0.284365625, 0.301585625, 0.337175625, 0.419315625, 0.619925625, 1.11907562", \
                        "0.32157, 0.33033, 0.34756, 0.38313, 0.46518, 0.66575, 1.16491");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.0245466667, 0.0306266667, 0.0428266667, 0.0697733333, 0.134266667, 0.301733333, 0.734933333", \
                        "0.0245466667, 0.03064, 0.0428666667, 0.0698, 0.1344, 0.301733333, 0.734933333", \
                        "0.0245466667, 0.03064, 0.0429333333, 0.0699733333, 0.1344, 0.301733333, 0.734933333", \
                        "0.0245466667, 0.03064, 0.0428933333, 0.0700266667, 0.134666667, 0.301866667, 0.734933333", \
                        "0.02456, 0.0306533333, 0.0429333333, 0.07, 0.134933333, 0.301866667, 0.735066667", \
                        "0.0245333333, 0.0306666667, 0.0429333333, 0.07, 0.134933333, 0.301866667, 0.735066667", \
                        "0.0245333333, 0.0306666667, 0.0429333333, 0.0701333333, 0.134933333, 0.301866667, 0.735066667");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.0256546667, 0.035792, 0.0587213333, 0.115666667, 0.263814667, 0.640658667, 1.58408", \
                        "0.0256506667, 0.035816, 0.0587426667, 0.115676, 0.263817333, 0.640657333, 1.58407867", \
                        "0.0256493333, 0.035816, 0.0587906667, 0.115734667, 0.263830667, 0.640661333, 1.58407333", \
                        "0.0256493333, 0.0358133333, 0.058796, 0.11576, 0.263905333, 0.640710667, 1.58408", \
                        "0.0256573333, 0.0358293333, 0.058804, 0.115752, 0.263914667, 0.64072, 1.58410667", \
                        "0.0256666667, 0.03584, 0.0588133333, 0.11576, 0.263866667, 0.64072, 1.58412", \
                        "0.0257066667, 0.03588, 0.0588533333, 0.115813333, 0.26392, 0.640706667, 1.58412");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.10854, 0.1167775, 0.1315325, 0.1578625, 0.2039725, 0.3057825, 0.5507", \
                        "0.112680375, 0.120907875, 0.135652875, 0.161982875, 0.208112875, 0.309959375, 0.554916875", \
                        "0.122737437, 0.130964937, 0.145699938, 0.171929938, 0.218109938, 0.320022187, 0.565109687", \
                        "0.14690375, 0.15511125, 0.16981625, 0.19603625, 0.24216625, 0.34415125, 0.58951875", \
                        "0.203960625, 0.212078125, 0.226633125, 0.252823125, 0.299193125, 0.401340625, 0.647428125", \
                        "0.317270625, 0.327058125, 0.343763125, 0.372023125, 0.418793125, 0.521054375, 0.768486875", \
                        "0.4997, 0.5130075, 0.5353125, 0.5705525, 0.6191275, 0.7219375, 0.97071");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0012491, 0.0031205, 0.0077957, 0.0194753, 0.0486533, 0.121546");
                    values("0.0264266667, 0.0332533333, 0.04672, 0.0737333333, 0.13684, 0.306186667, 0.73348", \
                        "0.0264266667, 0.0332533333, 0.0467333333, 0.07376, 0.13688, 0.306146667, 0.733453333", \
                        "0.02644, 0.0332533333, 0.0467866667, 0.0739066667, 0.137, 0.306106667, 0.733413333", \
                        "0.0264, 0.0332266667, 0.0468, 0.074, 0.137826667, 0.30596, 0.733306667", \
                        "0.0264, 0.03324, 0.04688, 0.0740533333, 0.139026667, 0.305373333, 0.732986667", \
                        "0.0355866667, 0.0425066667, 0.05552, 0.0796933333, 0.143186667, 0.30444, 0.7328", \
                        "0.0538666667, 0.0628, 0.0785333333, 0.0992933333, 0.153973333, 0.304666667, 0.733466667");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0020010139;
            direction : "input";
            fall_capacitance : 0.0019948444;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020071833;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_15_10_1") {
                    index_1("0.01, 0.0788253604, 0.1195083112, 0.159756729, 0.2060341099, 0.2609739707, 0.3267636912, 0.4055796269, 0.5, 0.6129969312, 0.7427291648, 0.8920883114, 1.0644234968, 1.2637622424, 1.5");
                    index_2("0.01, 0.0346586073, 0.100167868, 0.1632657633, 0.2335527309, 0.3309314406, 0.5, 0.6916113542, 0.9954167373, 1.5");
                    values("-0.101484, -0.0953805469, -0.0841416686, -0.0719674366, -0.0552683513, -0.0296212982, 0.0166557, 0.0709539348, 0.1584430673, 0.304389", \
                        "-0.1230818701, -0.1170386616, -0.1054830609, -0.0934963949, -0.0776886091, -0.0534100412, -0.0088937683, 0.0432795916, 0.1272199162, 0.2673681284", \
                        "-0.1351131262, -0.1290930699, -0.1173444209, -0.1054292585, -0.0900604559, -0.0664683527, -0.0228381404, 0.0282625722, 0.1104229138, 0.2476122728", \
                        "-0.1454055659, -0.1394310028, -0.1275460744, -0.1156850867, -0.1006620973, -0.0776134215, -0.0346983015, 0.0155051045, 0.0961806651, 0.2309902734", \
                        "-0.15559414, -0.1496733064, -0.1376734529, -0.1258635546, -0.1111584717, -0.0886089535, -0.0463616369, 0.0029798327, 0.0822437724, 0.2148221469", \
                        "-0.1660016198, -0.1601315144, -0.1480246367, -0.1362648657, -0.1218619091, -0.0997853998, -0.0581791113, -0.0096822798, 0.0682168673, 0.198627022", \
                        "-0.1767312329, -0.1709122583, -0.158703629, -0.1469910125, -0.1328770406, -0.1112540242, -0.0702713697, -0.0226100844, 0.0539564013, 0.1822318638", \
                        "-0.187802894, -0.1820398747, -0.1697335009, -0.1580622367, -0.1442241237, -0.1230380582, -0.0826664092, -0.0358337087, 0.0394268834, 0.1655889422", \
                        "-0.199235, -0.1935374717, -0.1811359614, -0.1694972589, -0.1559220206, -0.1351597213, -0.0953917, -0.0493829887, 0.0245924433, 0.148649", \
                        "-0.2110050671, -0.2053849841, -0.1928917427, -0.1812757719, -0.1679495642, -0.1475993055, -0.1084324642, -0.0632433795, 0.0094634642, 0.1314157355", \
                        "-0.2225244417, -0.2169833638, -0.2044141428, -0.1928176077, -0.1797138982, -0.1597437346, -0.121157457, -0.0767475376, -0.0052455056, 0.1146972245", \
                        "-0.2337350415, -0.2282661602, -0.2156453455, -0.2040737411, -0.191165168, -0.1715416624, -0.1335245168, -0.0898549487, -0.0195053749, 0.0985209261", \
                        "-0.2445736965, -0.239162818, -0.2265227224, -0.2149892053, -0.2022470552, -0.1829346372, -0.1454825193, -0.1025147004, -0.0332733442, 0.0829312235", \
                        "-0.2549778388, -0.2496039332, -0.2369844923, -0.225509285, -0.2129031592, -0.19386376, -0.1569790494, -0.1146739277, -0.0465030681, 0.0679774438", \
                        "-0.265076, -0.2597112475, -0.2471619969, -0.2357742074, -0.2232733814, -0.2044702171, -0.168173, -0.1265025465, -0.0593904003, 0.0534366");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_13_13_1") {
                    index_1("0.01, 0.0639757256, 0.1174817009, 0.1722311718, 0.2331911731, 0.306455707, 0.394509684, 0.5, 0.6407005864, 0.8056035141, 0.9990769636, 1.2266287611, 1.5");
                    index_2("0.01, 0.0325649523, 0.0625152507, 0.1047371361, 0.1738362062, 0.3534408, 0.5, 0.6338363581, 0.7805762662, 0.9395715902, 1.1111815281, 1.2960568961, 1.5");
                    values("0.179831, 0.180455869, 0.1840205507, 0.1919000539, 0.2079718928, 0.2534079211, 0.289011, 0.3195377924, 0.351089191, 0.3833477378, 0.4162388837, 0.4497474579, 0.484715", \
                        "0.1941351555, 0.1947771667, 0.198360903, 0.2062577523, 0.2223367213, 0.2677153005, 0.3032304741, 0.3336637164, 0.3651116703, 0.3972641515, 0.4300504505, 0.4634575418, 0.4983259185", \
                        "0.2073845256, 0.2080282878, 0.2116195621, 0.2195238235, 0.2355958686, 0.2808651131, 0.3162350492, 0.346514663, 0.3777849573, 0.409742353, 0.4423199176, 0.475506992, 0.5101399364", \
                        "0.21909948, 0.2197386398, 0.2233309411, 0.2312358412, 0.2472934821, 0.2924436663, 0.3276650175, 0.3577901547, 0.3888855234, 0.4206553627, 0.4530370164, 0.4860223673, 0.5204443173", \
                        "0.2301595674, 0.2307905393, 0.2343793562, 0.2422794384, 0.2583160153, 0.3033388673, 0.3384103967, 0.3683831293, 0.399311532, 0.4309096046, 0.4631197759, 0.4959367589, 0.5301911866", \
                        "0.2414164649, 0.2420399451, 0.2456227668, 0.2535119575, 0.2695165404, 0.3143903878, 0.3493019938, 0.3791177001, 0.4098792629, 0.4413112779, 0.473361496, 0.5060274599, 0.540138073", \
                        "0.2529119247, 0.2535347409, 0.2571116925, 0.2649830654, 0.2809401079, 0.3256343734, 0.3603753737, 0.3900319986, 0.4206283857, 0.4518979263, 0.4837925821, 0.5163120349, 0.5502831104", \
                        "0.264649, 0.2652836501, 0.2688573025, 0.2767031791, 0.292592981, 0.3370693372, 0.371629, 0.4011273266, 0.4315621171, 0.4626712946, 0.4944086602, 0.5267747001, 0.560593", \
                        "0.2778847031, 0.2785501371, 0.2821245395, 0.2899328827, 0.3057228856, 0.3499077742, 0.384252477, 0.4135762552, 0.4438352351, 0.4747660567, 0.5063211211, 0.5384999109, 0.5721205515", \
                        "0.2908308117, 0.2915357572, 0.2951120147, 0.3028757449, 0.3185485057, 0.3624043296, 0.3965178933, 0.4256602519, 0.4557387393, 0.4864861119, 0.5178518736, 0.5498336371, 0.5832431915", \
                        "0.3034612766, 0.3042046138, 0.3077798852, 0.3154934562, 0.3310379814, 0.3745332205, 0.4083902538, 0.437329609, 0.4672079542, 0.4977560203, 0.5289212301, 0.560699678, 0.5938969835", \
                        "0.3157653812, 0.3165381634, 0.3201064065, 0.3277653299, 0.3431754056, 0.3862823504, 0.4198493224, 0.4485517015, 0.4781977014, 0.5085214745, 0.5394710351, 0.5710422869, 0.6040356742", \
                        "0.32793, 0.3287165773, 0.3322685657, 0.3398681123, 0.3551390516, 0.3978252766, 0.431055, 0.4594699853, 0.4888350145, 0.5188965366, 0.5496075787, 0.580966087, 0.613769");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10;
            }
        }
    }
}
