# ----------------------------------------------------------------------------
# stage_table.tcl    Worst path points, net loads and arc dcalc
# ----------------------------------------------------------------------------

# OpenSTA 3.1.0 has no command that names the calculator in use. The run is
# repeated under this name and must give the same figures as the default.
set calculator      dmp_ceff_elmore
set dcalc_digits    10
set number_format   %.6f

source [file join [file dirname [info script]] case.tcl]
source [file join [file dirname [info script]] graph.tcl]

# ============================================================================
# Design
# ============================================================================

lassign [read_case] top out

set scene [sta::cmd_scene]

# ============================================================================
# Units and names
# ============================================================================

proc ff {farads} {
    global number_format
    return [format $number_format [expr {$farads * 1e15}]]
}

# The net of a pin in a hierarchical design is the one at the highest level that
# it connects to, which is the name that the SPEF gives it
proc pin_net {pin} {
    if {[$pin is_top_level_port]} {
        set net [[$pin term] net]
    } else {
        set net [$pin net]
    }
    if {$net eq "NULL" || $net eq ""} {
        fail "pin [pin_name $pin] is not on a net"
    }
    return [$net highest_connected_net]
}

proc pin_role {pin} {
    if {[$pin is_driver]} {
        return driver
    }
    if {[$pin is_load]} {
        return load
    }
    fail "pin [pin_name $pin] is neither a driver nor a load"
}

# ============================================================================
# Capacitance
# ============================================================================

# Receiver capacitance for one edge. OpenSTA gives a Liberty pin's extremes over
# rise and fall as numbers and its rise value only as a property rounded to
# 1e-6 pF, so the rise value picks one extreme and fall takes the other. Extremes
# closer than that step cannot be told apart and stop the run.
proc pin_cap {pin edge} {
    global scene
    if {[$pin is_top_level_port]} {
        set port [$pin port]
        set high [sta::port_ext_pin_cap $port max]
        set low  [sta::port_ext_pin_cap $port min]
        if {abs($high - $low) > 1e-19} {
            fail "port [pin_name $pin] has a load that differs between min and max"
        }
        return $high
    }
    set port [$pin liberty_port]
    if {$port eq "NULL" || $port eq ""} {
        fail "pin [pin_name $pin] has no Liberty port"
    }
    set high [$port capacitance $scene max]
    set low  [$port capacitance $scene min]
    if {$high - $low <= 1e-19} {
        return $high
    }
    if {$high - $low <= 1e-18} {
        fail "rise and fall capacitance of pin [pin_name $pin] cannot be told apart"
    }
    set rise [expr {[get_property $port capacitance] * [sta::unit_scale capacitance]}]
    set rise_is_high [expr {abs($rise - $high) < abs($rise - $low)}]
    if {($edge eq "rise") == $rise_is_high} {
        return $high
    }
    return $low
}

# Pins sorted by name, so that every run lists them in one order
proc by_name {pins} {
    set named {}
    foreach pin $pins {
        lappend named [list [pin_name $pin] $pin]
    }
    set sorted {}
    foreach pair [lsort -index 0 $named] {
        lappend sorted [lindex $pair 1]
    }
    return $sorted
}

proc net_loads {net} {
    return [by_name [sta::net_load_pins $net]]
}

proc net_drivers {net} {
    return [by_name [sta::net_driver_pins $net]]
}

# Wire plus receiver capacitance for one edge, checked against OpenSTA's own
# totals over both edges. OpenSTA also counts the pin capacitance of every
# driver, which is that of a three-state output's Z on a bus and none elsewhere.
proc net_cap {net edge} {
    global scene
    set wire_high [$net wire_capacitance $scene max]
    set wire_low  [$net wire_capacitance $scene min]
    if {abs($wire_high - $wire_low) > 1e-19} {
        fail "wire capacitance of net [get_full_name $net] differs between edges"
    }
    set totals {}
    foreach each {rise fall} {
        set total $wire_high
        foreach load [net_loads $net] {
            set total [expr {$total + [pin_cap $load $each]}]
        }
        foreach driver [net_drivers $net] {
            set total [expr {$total + [pin_cap $driver $each]}]
        }
        dict set totals $each $total
    }
    set high [expr {max([dict get $totals rise], [dict get $totals fall])}]
    set low  [expr {min([dict get $totals rise], [dict get $totals fall])}]
    if {abs($high - [$net capacitance $scene max]) > 1e-19
        || abs($low - [$net capacitance $scene min]) > 1e-19} {
        fail "capacitance of net [get_full_name $net] does not add up to OpenSTA's total"
    }
    return [dict get $totals $edge]
}

# ============================================================================
# Graph arcs
# ============================================================================

proc arc_delay {pair} {
    global scene
    lassign $pair edge arc
    return [$edge arc_delay $arc $scene max]
}

# ============================================================================
# Delay calculation report
# ============================================================================

proc number_after {text key} {
    set pattern "(?n)^$key = (\[-+0-9.eE\]+)\$"
    if {![regexp $pattern $text -> value]} {
        fail "no '$key = ' line in the delay calculation report"
    }
    return $value
}

# report_dcalc text of one arc, as report_dcalc prints it under "A ^ -> Y v"
proc dcalc_text {pair} {
    global scene dcalc_digits
    lassign $pair edge arc
    return [sta::report_delay_calc_cmd $edge $arc $scene max $dcalc_digits]
}

# Pi model line; the capacitance printed first sits at the driver
proc dcalc_figures {text where} {
    set number {[-+0-9.eE]+}
    set pattern "(?n)^(Pi model (\\w+)=($number) Rpi=($number) (\\w+)=($number), Ceff=($number))\$"
    if {![regexp $pattern $text -> line near_name near r far_name far ceff]} {
        fail "no pi model line in the delay calculation report of $where"
    }
    set time [sta::unit_scale time]
    set cap [sta::unit_scale capacitance]
    set res [sta::unit_scale resistance]
    return [list \
        [ff [expr {$near * $cap}]] \
        [format %.6f [expr {$r * $res}]] \
        [ff [expr {$far * $cap}]] \
        [ff [expr {$ceff * $cap}]] \
        [ps [expr {[number_after $text Delay] * $time}]] \
        [ps [expr {[number_after $text Slew] * $time}]] \
        $line]
}

# ============================================================================
# Paths
# ============================================================================

proc collect {} {
    set points {}
    set loads {}
    set arcs {}
    set reports {}
    set endpoints {}

    foreach output [output_pins] {
        lassign $output endpoint endpoint_pin
        foreach endpoint_edge {rise fall} {
            set path_id "$endpoint/$endpoint_edge"
            set ends [max_ends $endpoint $endpoint_pin $endpoint_edge]

            # An edge with no path is listed, and the caller asks the SDC why
            if {[llength $ends] == 0} {
                lappend endpoints [list $endpoint $endpoint_edge 0 \
                                       [registered_end $endpoint_pin $endpoint_edge]]
                continue
            }
            lappend endpoints [list $endpoint $endpoint_edge [llength $ends] 0]
            set end [lindex $ends 0]
            if {[edge_name [$end end_transition]] ne $endpoint_edge} {
                fail "path to $endpoint $endpoint_edge ends on the other edge"
            }
            set path_points [get_property $end points]
            set count [llength $path_points]
            if {$count < 2} {
                fail "path to $endpoint $endpoint_edge has $count points"
            }

            for {set position 0} {$position < $count} {incr position} {
                set point [lindex $path_points $position]
                set pin [$point pin]
                set edge [edge_name [$point edge]]
                set role [pin_role $pin]
                set net [pin_net $pin]
                set net_cap -
                if {$role eq "driver"} {
                    set net_cap [ff [net_cap $net $edge]]
                }
                lappend points [list $path_id $endpoint $endpoint_edge $position [pin_name $pin] $edge \
                                    [ps [$point arrival]] [ps [[pin_vertex $pin] slew $edge max]] \
                                    $role [get_full_name $net] $net_cap]

                # Cell arc into a driver
                if {$role eq "driver" && $position > 0} {
                    set previous [lindex $path_points [expr {$position - 1}]]
                    set from_pin [$previous pin]
                    set from_edge [edge_name [$previous edge]]
                    set instance [get_full_name [$pin instance]]
                    if {[get_full_name [$from_pin instance]] ne $instance} {
                        fail "path $path_id steps from [pin_name $from_pin] to [pin_name $pin] across instances"
                    }
                    set pair [graph_arc $from_pin $pin $from_edge $edge]
                    set where "$instance [pin_name $from_pin] $from_edge -> [pin_name $pin] $edge"
                    set text [dcalc_text $pair]
                    lappend arcs [concat [list $path_id $instance [pin_name $from_pin] [pin_name $pin] \
                                              $from_edge $edge [ps [arc_delay $pair]]] \
                                      [dcalc_figures $text $where]]
                    set from_port [get_name [$from_pin port]]
                    set to_port [get_name [$pin port]]
                    lappend reports "# $path_id $instance" \
                        "$from_port [$previous edge] -> $to_port [$point edge]" $text
                }

                # Every receiver of a driver's net
                if {$role eq "driver"} {
                    if {$position + 1 >= $count} {
                        fail "path $path_id ends at driver [pin_name $pin]"
                    }
                    set next_pin [pin_name [[lindex $path_points [expr {$position + 1}]] pin]]
                    set next_found 0
                    foreach load [net_loads $net] {
                        set on_path [expr {[pin_name $load] eq $next_pin}]
                        set next_found [expr {$next_found || $on_path}]
                        set load_path [load_path $load $point]
                        set wire [graph_arc $pin $load $edge $edge]
                        lappend loads [list $path_id [pin_name $pin] $edge [pin_name $load] $edge $on_path \
                                           [ps [$load_path arrival]] [ps [[pin_vertex $load] slew $edge max]] \
                                           [ps [arc_delay $wire]] [ff [pin_cap $load $edge]]]
                    }
                    if {!$next_found} {
                        fail "path $path_id steps from [pin_name $pin] to $next_pin, which is not on its net"
                    }
                }
            }
        }
    }
    return [list $points $loads $arcs $reports $endpoints]
}

# ============================================================================
# Output
# ============================================================================

proc write_table {name header rows} {
    global out
    set channel [open [file join $out $name] w]
    puts $channel [join $header \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
}

set figures [collect]

# Same figures under the named calculator
set_delay_calculator $calculator
if {[collect] ne $figures} {
    fail "the default delay calculator does not give the figures of $calculator"
}

lassign $figures points loads arcs reports endpoints

write_table meta.tsv {key value} [list \
    [list sta_version [sta::version]] \
    [list delay_calculator $calculator] \
    [list top $top] \
    [list dcalc_time_unit_s [sta::unit_scale time]] \
    [list dcalc_capacitance_unit_f [sta::unit_scale capacitance]] \
    [list dcalc_resistance_unit_ohm [sta::unit_scale resistance]]]

write_endpoints [file join $out endpoints.tsv] $endpoints
write_table points.tsv \
    {path endpoint endpoint_edge position pin edge arrival_ps slew_ps role net net_cap_ff} $points
write_table loads.tsv \
    {path driver driver_edge load edge on_path arrival_ps slew_ps wire_delay_ps pin_cap_ff} $loads
write_table arcs.tsv \
    {path instance from_pin to_pin from_edge to_edge delay_ps pi_near_ff pi_r_ohm pi_far_ff ceff_ff
     dcalc_delay_ps dcalc_slew_ps pi_line} $arcs

set channel [open [file join $out dcalc.txt] w]
puts $channel [join $reports \n]
close $channel
