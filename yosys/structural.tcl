# ----------------------------------------------------------------------------
# structural.tcl    Flatten a structural case on the kit cells
# ----------------------------------------------------------------------------

yosys read_liberty -lib $::env(CHOPS_LIBERTY)
yosys read_verilog $::env(CHOPS_DESIGN)
yosys hierarchy -check -top $::env(CHOPS_TOP)

# A flattened instance or net is named by its hierarchical path with /, as the
# SPEF of a hierarchical design names it
yosys flatten -noscopeinfo -separator /

# A bus has several three-state drivers, which check counts as a conflict. The
# caller holds the log's problems to exactly the named buses.
if {[info exists ::env(CHOPS_SHARED)] && $::env(CHOPS_SHARED) ne ""} {
    yosys check
} else {
    yosys check -assert
}
yosys write_json $::env(CHOPS_JSON)
