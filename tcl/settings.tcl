# ----------------------------------------------------------------------------
# settings.tcl    A case's SDCs written back in OpenSTA's form
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] case.tcl]

set top [setting CHOPS_TOP]
read_liberty [input_file CHOPS_LIBERTY]
read_verilog [input_file CHOPS_NETLIST]
if {![link_design -no_black_boxes $top]} {
    fail "design $top could not be linked"
}

# The flow's SDC first, then the user's
foreach sdc [setting CHOPS_SDCS] {
    if {![file isfile $sdc]} {
        fail "input file $sdc not found"
    }
    read_sdc $sdc
}
write_sdc -no_timestamp -digits 12 [setting CHOPS_OUT]
