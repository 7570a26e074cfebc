# Recovery and removal slack of the reset tree

source [file join [file dirname [info script]] read.tcl]
link_path tree

# Report both checks at each capture flop's reset pin, with the buffers' input pins on the path
foreach capture {capture_1 capture_2 capture_3 capture_4} {
    report_checks -path_delay max -to $capture/RESET_B -format full -fields {input_pins} -digits 6 -no_line_splits
    report_checks -path_delay min -to $capture/RESET_B -format full -fields {input_pins} -digits 6 -no_line_splits
}
