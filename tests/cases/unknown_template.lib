/* A small library whose table names a template it never defines, which OpenSTA reports */
library ("unknown_template") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    cell ("buffer") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("no_such_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", "0.15, 0.25");
                }
            }
        }
    }
}
