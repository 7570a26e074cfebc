/* lirem_case__tt_025C_1v80__passfail: the header of a written library */
/* criterion: pass-fail; pushout fraction: not used (pass-fail) */
/* starts */
library ("lirem_case__tt_025C_1v80__passfail") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
}
