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
                rise_constraint ("vio_13_13_1") {
                    index_1("0.01, 0.0639030277, 0.1171956441, 0.171660125, 0.2323413006, 0.3055726197, 0.3939412786, 0.5, 0.6405614296, 0.8052026611, 0.9985983586, 1.2262791734, 1.5");
                    index_2("0.01, 0.032599481, 0.0625779668, 0.1049800891, 0.1743728154, 0.3536904896, 0.5, 0.6346789827, 0.7819041091, 0.9408221916, 1.1121304951, 1.2965650969, 1.5");
                    values("-0.179627, -0.1803495557, -0.1839800578, -0.1919237416, -0.2080606294, -0.2533667148, -0.288904, -0.319642665, -0.3513144135, -0.3835609548, -0.4163821365, -0.4497799147, -0.484607", \
                        "-0.1939359414, -0.1946503329, -0.1982907438, -0.2062584803, -0.2224254154, -0.267710551, -0.303154992, -0.3337781797, -0.3653239062, -0.3974515804, -0.4301698432, -0.4634855091, -0.4982528841", \
                        "-0.207158343, -0.2078623142, -0.2115083242, -0.219491122, -0.2356675234, -0.2808605364, -0.3161465207, -0.3465911404, -0.3779360948, -0.4098567755, -0.4423696769, -0.4754861964, -0.5100588226", \
                        "-0.2188352432, -0.2195332834, -0.2231815965, -0.2311684677, -0.2473351215, -0.2924092848, -0.327537228, -0.3578140414, -0.3889728391, -0.4207009327, -0.4530204896, -0.4859462413, -0.5203281625", \
                        "-0.229863511, -0.2305608595, -0.234208914, -0.2421897344, -0.2583287977, -0.3032613832, -0.3382353267, -0.3683588654, -0.3993517601, -0.4309098737, -0.4630591886, -0.4958166544, -0.5300295364", \
                        "-0.2411273321, -0.2418291418, -0.2454749754, -0.2534405027, -0.2695343458, -0.314296213, -0.3491103849, -0.3790844088, -0.4099195037, -0.4413175189, -0.4733067865, -0.5059055905, -0.5399581263", \
                        "-0.2526679435, -0.2533790693, -0.2570214319, -0.264964078, -0.2809975965, -0.3255620476, -0.3602092245, -0.3900344744, -0.4207154094, -0.4519575189, -0.4837901622, -0.5162321832, -0.5501242051", \
                        "-0.264466, -0.2651909574, -0.2688292865, -0.2767431453, -0.2927039339, -0.3370475825, -0.37152, -0.4011950944, -0.431722047, -0.4628078334, -0.4944816506, -0.526762228, -0.560486", \
                        "-0.277690818, -0.2784354452, -0.2820689591, -0.2899455045, -0.3058138134, -0.3498882795, -0.3841565506, -0.4136605802, -0.444013101, -0.4749208007, -0.5064116205, -0.5385035643, -0.5720277251", \
                        "-0.2906313063, -0.2913976047, -0.2950245638, -0.3028576535, -0.3186208864, -0.36239697, -0.3964437968, -0.4257649215, -0.4559331438, -0.4866546236, -0.5179557672, -0.5498536478, -0.5831737671", \
                        "-0.3032822838, -0.3040704083, -0.3076874456, -0.3154690181, -0.3311110755, -0.3745470364, -0.4083425075, -0.4374569447, -0.4674202186, -0.4979394522, -0.5290400163, -0.5607382268, -0.5938540731", \
                        "-0.3156264678, -0.3164350862, -0.3200374621, -0.3277577684, -0.3432594534, -0.3863027661, -0.4198063406, -0.4486803279, -0.4784090206, -0.5087034137, -0.5395889769, -0.5710817508, -0.6039965582", \
                        "-0.327846, -0.328672774, -0.3322540786, -0.3399003902, -0.3552364966, -0.3978160351, -0.430971, -0.4595563698, -0.4890076064, -0.519043925, -0.5496926366, -0.5809702736, -0.613687");
                }
                timing_type : "recovery_rising";
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_13_13_1") {
                    index_1("0.01, 0.0640403548, 0.1176712668, 0.1722753718, 0.2330015773, 0.3061586377, 0.394279884, 0.5, 0.6404221569, 0.8049801524, 0.9983739828, 1.2261303214, 1.5");
                    index_2("0.01, 0.032552449, 0.0624316939, 0.104572887, 0.1735504679, 0.3537855703, 0.5, 0.6339129662, 0.7805784853, 0.9395341798, 1.111149701, 1.2960434383, 1.5");
                    values("0.179688, 0.1803793991, 0.1839906034, 0.1918969547, 0.2079696425, 0.253568935, 0.289063, 0.3195822179, 0.3510967503, 0.383337202, 0.4162325498, 0.4497618596, 0.484765", \
                        "0.1940340216, 0.1947205214, 0.198327821, 0.2062286821, 0.2222877748, 0.2678264381, 0.3032560253, 0.3337096921, 0.3651450942, 0.3972919967, 0.4300792159, 0.4634859898, 0.4983489717", \
                        "0.2073305151, 0.2080120157, 0.2116237024, 0.2195321083, 0.23558717, 0.2810170079, 0.3162936833, 0.3465827434, 0.3778306886, 0.4097771179, 0.442356365, 0.475550972, 0.5101944053", \
                        "0.2190189075, 0.2196995673, 0.2233157922, 0.2312277062, 0.2472696272, 0.2925729024, 0.3276909025, 0.3578152051, 0.3888802462, 0.4206356362, 0.4530211383, 0.4860224312, 0.5204702355", \
                        "0.2300357862, 0.2307202558, 0.2343396042, 0.2422476902, 0.2582629059, 0.3034208905, 0.3383818983, 0.3683514618, 0.3992496135, 0.4308344371, 0.4630501124, 0.4958847731, 0.5301666553", \
                        "0.2412720542, 0.241964876, 0.2455857729, 0.2534821449, 0.2694552858, 0.3144410487, 0.3492382728, 0.3790546621, 0.4097918827, 0.4412148569, 0.4732711468, 0.5059506783, 0.5400790655", \
                        "0.2527701221, 0.2534752009, 0.2570959834, 0.264973204, 0.2808899091, 0.3256779983, 0.3603044822, 0.389968178, 0.4205477494, 0.4518128809, 0.483713306, 0.5162400241, 0.550215582", \
                        "0.264527, 0.2652476005, 0.2688665262, 0.2767176509, 0.29256471, 0.337131766, 0.371581, 0.4010920025, 0.4315152559, 0.4626227036, 0.4943648669, 0.5267330462, 0.560546", \
                        "0.2777393955, 0.278480023, 0.2820946668, 0.2899093201, 0.305665034, 0.349961247, 0.3842054585, 0.413545217, 0.4437937224, 0.4747225894, 0.5062816782, 0.5384617873, 0.5720765232", \
                        "0.2906754643, 0.2914372531, 0.2950447784, 0.3028155763, 0.318466074, 0.362461653, 0.3964850664, 0.4256437481, 0.4557093649, 0.4864523646, 0.5178213993, 0.5498064164, 0.5832154583", \
                        "0.30332862, 0.3041116738, 0.3077086387, 0.3154274644, 0.3309566436, 0.3746097572, 0.4083828535, 0.4373372098, 0.4671996527, 0.4977408243, 0.5289086944, 0.560692531, 0.5938948627", \
                        "0.3156784633, 0.3164820459, 0.3200644541, 0.32772246, 0.3431121583, 0.3863706267, 0.4198523775, 0.4485680194, 0.4781969475, 0.5085131554, 0.5394653297, 0.5710426544, 0.6040425695", \
                        "0.327905, 0.32872796, 0.3322908959, 0.3398771415, 0.3551041598, 0.397897574, 0.43103, 0.4594571218, 0.4888080015, 0.5188649132, 0.549579499, 0.5809418488, 0.613745");
                }
                timing_type : "removal_rising";
            }
        }
    }
}
