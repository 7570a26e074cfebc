# Recovery and removal slack of the reset tree

# Take the inputs from LIREM_LIBERTY (one path a line), LIREM_VERILOG and LIREM_SDC
foreach name {LIREM_LIBERTY LIREM_VERILOG LIREM_SDC} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
}
set sta_recovery_removal_checks_enabled 1

# Read the libraries and the netlist
foreach library [split [string trim $::env(LIREM_LIBERTY)] "\n"] {
    read_liberty $library
}
read_verilog $::env(LIREM_VERILOG)

# Link without black boxes, so that a cell missing from the libraries stops the run
if {![link_design -no_black_boxes tree]} {
    error "link_design tree failed"
}
read_sdc $::env(LIREM_SDC)

# Report both checks at each capture flop's reset pin, with the buffers' input pins on the path
foreach capture {capture_1 capture_2 capture_3 capture_4} {
    report_checks -path_delay max -to $capture/RESET_B -format full -fields {input_pins} -digits 6 -no_line_splits
    report_checks -path_delay min -to $capture/RESET_B -format full -fields {input_pins} -digits 6 -no_line_splits
}
