# Read a timed path into OpenSTA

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
proc link_path {design} {
    if {![link_design -no_black_boxes $design]} {
        error "link_design $design failed"
    }
    read_sdc $::env(LIREM_SDC)
}
