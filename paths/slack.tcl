# Recovery and removal slack of the reset synchroniser

source [file join [file dirname [info script]] read.tcl]
link_path synchroniser

# Report both checks at the capture flop's reset pin
report_checks -path_delay max -to capture/RESET_B -format full -digits 6 -no_line_splits
report_checks -path_delay min -to capture/RESET_B -format full -digits 6 -no_line_splits
