/* lirem_case__tt_025C_1v80__passfail: the header of a written library */
/* criterion: pass-fail; pushout fraction: not used (pass-fail) */
/* starts: every constraint is the worse of the DC operating point and a conditioned start, after one clock cycle under the asserted pin whose active phase lasts 1000 ns and whose rest 5 ns */
/* pulse starts */
library ("lirem_case__tt_025C_1v80__passfail") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
}
