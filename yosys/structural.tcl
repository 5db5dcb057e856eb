# ----------------------------------------------------------------------------
# structural.tcl    Flatten a structural case on the kit cells
# ----------------------------------------------------------------------------

yosys read_liberty -lib $::env(CHOPS_LIBERTY)
yosys read_verilog $::env(CHOPS_DESIGN)
yosys hierarchy -check -top $::env(CHOPS_TOP)
yosys flatten
yosys check -assert
yosys write_json $::env(CHOPS_JSON)
