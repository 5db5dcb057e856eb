# ----------------------------------------------------------------------------
# rtl.tcl    Synthesise an RTL case onto the own Liberty
# ----------------------------------------------------------------------------

yosys read_liberty -lib $::env(CHOPS_LIBERTY)
yosys read_verilog $::env(CHOPS_DESIGN)
yosys synth -flatten -top $::env(CHOPS_TOP)

# ABC's default mapper (&nf) stops with status B on a library that has no buffer,
# so the classic mapper is named
yosys abc -liberty $::env(CHOPS_LIBERTY) -script "+strash;map"
yosys opt_clean -purge
yosys rename -enumerate -pattern n% w:\$*
yosys rename -enumerate -pattern u% c:\$*
yosys check -assert
yosys write_json $::env(CHOPS_JSON)
