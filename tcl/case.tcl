# ----------------------------------------------------------------------------
# case.tcl    Settings and design of a case for OpenSTA
# ----------------------------------------------------------------------------

proc fail {message} {
    error "chops: $message"
}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $env($name)
}

proc input_file {name} {
    set path [setting $name]
    if {![file isfile $path]} {
        fail "input file $path not found"
    }
    return $path
}

# Liberty, netlist, SDC and SPEF named by the CHOPS_ variables, and the output folder
proc read_case {} {
    set out [setting CHOPS_OUT]
    if {![file isdirectory $out]} {
        fail "output folder $out not found"
    }
    set top [setting CHOPS_TOP]
    read_liberty [input_file CHOPS_LIBERTY]
    read_verilog [input_file CHOPS_NETLIST]
    if {![link_design -no_black_boxes $top]} {
        fail "design $top could not be linked"
    }
    read_sdc [input_file CHOPS_SDC]
    set spef_path [input_file CHOPS_SPEF]
    if {![read_spef $spef_path]} {
        fail "SPEF $spef_path could not be read"
    }
    return [list $top $out]
}

# ============================================================================
# Endpoints
# ============================================================================

# Output ports by name, each as {name pin}
proc output_pins {} {
    set outputs {}
    foreach port [all_outputs] {
        lappend outputs [list [get_full_name $port] [sta::get_port_pin $port]]
    }
    if {$outputs eq {}} {
        fail "design has no output port"
    }
    return [lsort -index 0 $outputs]
}

# Worst max path from an input port to one output edge, or none. More than one
# stops the run. Registers are not timed as launch points, so a path from one
# is left to registered_end.
proc max_ends {endpoint pin edge} {
    set inputs [all_inputs -no_clocks]
    if {$inputs eq {}} {
        return {}
    }
    set ends [find_timing_paths -from $inputs -${edge}_to $pin -path_delay max -group_path_count 1 \
                  -endpoint_path_count 1]
    if {[llength $ends] > 1} {
        fail "[llength $ends] max paths to $endpoint $edge"
    }
    return $ends
}

# Whether an output edge has a max path from anywhere, a register among them
proc registered_end {pin edge} {
    set ends [find_timing_paths -${edge}_to $pin -path_delay max -group_path_count 1 -endpoint_path_count 1]
    return [expr {[llength $ends] > 0}]
}

proc write_endpoints {path rows} {
    set channel [open $path w]
    puts $channel [join {endpoint endpoint_edge paths registered} \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
}
