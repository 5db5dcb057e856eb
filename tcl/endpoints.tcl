# ----------------------------------------------------------------------------
# endpoints.tcl    Which output edges have a max path
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] case.tcl]

lassign [read_case] top out

set rows {}
foreach output [output_pins] {
    lassign $output endpoint pin
    foreach edge {rise fall} {
        set paths [llength [max_ends $endpoint $pin $edge]]
        lappend rows [list $endpoint $edge $paths [expr {$paths == 0 && [registered_end $pin $edge]}]]
    }
}
write_endpoints [file join $out endpoints.tsv] $rows
