# ----------------------------------------------------------------------------
# netlist.tcl    Verilog netlist from a case's JSON
# ----------------------------------------------------------------------------

# The JSON holds the cell library's blackboxes already
yosys read_json $::env(CHOPS_JSON)
yosys hierarchy -check -top $::env(CHOPS_TOP)
yosys check -assert
yosys write_verilog -noattr -noexpr $::env(CHOPS_NETLIST)
yosys write_json $::env(CHOPS_FINAL)
