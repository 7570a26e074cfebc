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
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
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
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.101484, 0.0166547, 0.304389", \
                        "-0.199106, -0.0951487, 0.149205", \
                        "-0.265076, -0.168173, 0.0534366");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.179831, 0.289011, 0.484715", \
                        "0.264648, 0.371629, 0.560593", \
                        "0.32793, 0.431055, 0.613769");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10;
            }
        }
    }
}
