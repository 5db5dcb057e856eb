# ----------------------------------------------------------------------------
# design_rules.tcl    Kit max slew and max capacitance violators
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] case.tcl]

lassign [read_case] top out

sta::redirect_file_begin [file join $out design_rules.txt]
report_check_types -max_slew -max_capacitance -violators -digits 6
sta::redirect_file_end

# The violators leave out a capacitance slack within 1 fF of zero, so the worst
# driver is listed as well
sta::redirect_file_begin [file join $out worst_capacitance.txt]
report_check_types -max_capacitance -max_count 1 -digits 6
sta::redirect_file_end
