/* Buffer cases for the kit reader: one buffer and cells that it must refuse */
library ("case_buffers_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");

    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 0.75;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    nom_process : 1.0;

    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }

    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    cell ("case__buf") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.05, 0.4", "0.2, 0.6");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.07, 0.3", "0.2, 0.5");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.7", "0.1, 0.7");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.4", "0.1, 0.4");
                }
            }
        }
    }

    /* the same buffer with its fall tables on another load axis */
    cell ("case__split_grid") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.05, 0.4", "0.2, 0.6");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.2");
                    values ("0.07, 0.3", "0.2, 0.5");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.7", "0.1, 0.7");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.2");
                    values ("0.02, 0.4", "0.1, 0.4");
                }
            }
        }
    }

    cell ("case__two_outputs") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
        }
    }

    cell ("case__inverter") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "!A";
        }
    }

    cell ("case__open_parenthesis") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "((A)";
        }
    }

    cell ("case__no_direction") {
        pin ("A") {
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }

    cell ("case__two_names") {
        pin ("A", "B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
}
