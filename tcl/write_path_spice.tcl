# ----------------------------------------------------------------------------
# write_path_spice.tcl    OpenSTA's own SPICE deck of one path
# ----------------------------------------------------------------------------

set deck_base       path
set power_pin       VPWR
set ground_pin      VGND
set number_format   %.6f

source [file join [file dirname [info script]] case.tcl]

# ============================================================================
# Design
# ============================================================================

set endpoint      [setting CHOPS_ENDPOINT]
set edge          [setting CHOPS_EDGE]
set subckt_path   [input_file CHOPS_SUBCKTS]
set model_path    [input_file CHOPS_MODELS]
if {$edge ni {rise fall}} {
    fail "edge must be rise or fall, not $edge"
}

lassign [read_case] top out

# ============================================================================
# Path
# ============================================================================

proc edge_name {short} {
    switch -- $short {
        ^       { return rise }
        v       { return fall }
        default { fail "unknown edge $short" }
    }
}

proc ps {seconds} {
    global number_format
    return [format $number_format [expr {$seconds * 1e12}]]
}

set ports [get_ports -quiet $endpoint]
if {[llength $ports] != 1} {
    fail "design $top has no port $endpoint"
}
set port [lindex $ports 0]
if {[get_property $port direction] ne "output"} {
    fail "port $endpoint is not an output"
}

# write_path_spice writes a deck for every path its arguments find, so they must find one
set path_args [list -${edge}_to $ports -path_delay max -group_path_count 1 -endpoint_path_count 1]
set ends [find_timing_paths {*}$path_args]
if {[llength $ends] != 1} {
    fail "[llength $ends] max paths to $endpoint $edge"
}
set end [lindex $ends 0]
if {[edge_name [$end end_transition]] ne $edge} {
    fail "path to $endpoint $edge ends on the other edge"
}
set points [get_property $end points]
if {[llength $points] < 2} {
    fail "path to $endpoint $edge has [llength $points] points"
}
set start_point [lindex $points 0]
set end_point [lindex $points end]
set start_pin [$start_point pin]
if {![$start_pin is_top_level_port]} {
    fail "path to $endpoint $edge starts at [get_full_name $start_pin], not at a port"
}
set start_edge [edge_name [$start_point edge]]
set start_slew [[lindex [$start_pin vertices] 0] slew $start_edge max]

set load_high [sta::port_ext_pin_cap $port max]
set load_low  [sta::port_ext_pin_cap $port min]
if {abs($load_high - $load_low) > 1e-19} {
    fail "port $endpoint has a load that differs between min and max"
}

# ============================================================================
# Deck
# ============================================================================

write_path_spice \
    -path_args $path_args \
    -spice_file [file join $out $deck_base] \
    -lib_subckt_file $subckt_path \
    -model_file $model_path \
    -power $power_pin \
    -ground $ground_pin \
    -simulator ngspice

set deck [file join $out ${deck_base}_1.sp]
if {![file isfile $deck] || [file size $deck] == 0} {
    fail "write_path_spice wrote no deck $deck"
}
if {[file exists [file join $out ${deck_base}_2.sp]]} {
    fail "write_path_spice wrote more than one deck"
}

set channel [open [file join $out path.tsv] w]
foreach {key value} [list \
    sta_version       [sta::version] \
    deck              [file tail $deck] \
    start_port        [get_full_name $start_pin] \
    start_edge        $start_edge \
    endpoint          [get_full_name $port] \
    endpoint_edge     $edge \
    start_slew_ps     [ps $start_slew] \
    arrival_ps        [ps [$end_point arrival]] \
    endpoint_load_ff  [format $number_format [expr {$load_high * 1e15}]]] {
    puts $channel "$key\t$value"
}
close $channel
