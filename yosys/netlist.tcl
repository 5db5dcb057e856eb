# ----------------------------------------------------------------------------
# netlist.tcl    Verilog netlist from a case's JSON
# ----------------------------------------------------------------------------

# The JSON holds the cell library's blackboxes already
yosys read_json $::env(CHOPS_JSON)
yosys hierarchy -check -top $::env(CHOPS_TOP)

# A bus has several three-state drivers, which check counts as a conflict. The
# caller holds the log's problems to exactly the named buses.
if {[info exists ::env(CHOPS_SHARED)] && $::env(CHOPS_SHARED) ne ""} {
    yosys check
} else {
    yosys check -assert
}
yosys write_verilog -noattr -noexpr $::env(CHOPS_NETLIST)
yosys write_json $::env(CHOPS_FINAL)
