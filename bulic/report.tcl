# ---------------------------------------------------------------------------
# report.tcl : cost figures of make bench
# ---------------------------------------------------------------------------

namespace eval bulic::report {}

# Characterises one cell at one corner into an empty cache, so every session
# is simulated, and prints the CPU seconds and point count of each session.
proc bulic::report::bench {args} {
    set options [dict create corner tt_025C_1v80 variant plain cell lpflow_lsbuf_lh_isowell_4]
    foreach {name value} $args {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $options $key]} {
            bulic::fail "bench takes --corner, --variant and --cell, not $name"
        }
        dict set options $key $value
    }
    dict with options {}

    set folder [file join [bulic::root] build bench-cache]
    file delete -force $folder
    set bulic::ngspice::cache_folder $folder
    set corner_facts [bulic::tables::corner $corner]
    set results [bulic::tables::characterise [list $cell] $corner_facts $variant]

    set rows {}
    set total 0.0
    set points 0
    foreach run [bulic::ngspice::usage] {
        lappend rows [format "%-44s %6d %10.1f" [dict get $run name] [dict get $run points] [dict get $run cpu]]
        set total [expr {$total + [dict get $run cpu]}]
        incr points [dict get $run points]
    }
    puts [format "%-44s %6s %10s" session points "CPU s"]
    puts [join $rows \n]
    puts [format "%-44s %6d %10.1f" total $points $total]
    foreach failure [dict get $results $cell failures] {
        puts "failed: $failure"
    }
    file delete -force $folder
    return [expr {[dict get $results $cell failures] ne {}}]
}
