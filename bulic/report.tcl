# ---------------------------------------------------------------------------
# report.tcl : cost figures of make bench
# ---------------------------------------------------------------------------

namespace eval bulic::report {
    # ngspice CPU over transient-analysis time, the bound of the whole run
    variable ratio_bound 1.5
}

# Characterises the cells at one corner into an empty cache, so every
# session is simulated, and prints for each session its points, ngspice CPU
# seconds, the transient-analysis seconds that ngspice reports, and their
# ratio. A session without a transient figure fails the bench.
proc bulic::report::bench {args} {
    set options [dict create corner tt_025C_1v80 variant plain \
        cells {lpflow_lsbuf_lh_isowell_4 lpflow_isobufsrc_1}]
    if {[llength $args] % 2} {
        bulic::fail "bench takes --corner, --variant and --cells, each with a value"
    }
    foreach {name value} $args {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $options $key]} {
            bulic::fail "bench takes --corner, --variant and --cells, not $name"
        }
        dict set options $key $value
    }

    set folder [file join [bulic::root] build bench-cache]
    file delete -force $folder
    set bulic::ngspice::cache_folder $folder
    set corner [bulic::tables::corner [dict get $options corner]]
    set results [bulic::tables::characterise [dict get $options cells] $corner [dict get $options variant]]
    file delete -force $folder

    puts [table [bulic::ngspice::usage]]
    set failed 0
    dict for {name result} $results {
        foreach failure [dict get $result failures] {
            puts "failed: $name: $failure"
            set failed 1
        }
    }
    return $failed
}

# Rows of the session table and its total line
proc bulic::report::table {usage} {
    variable ratio_bound
    set lines [list [format "%-44s %6s %9s %9s %6s" session points "CPU s" "tran s" ratio]]
    set cpu 0.0
    set transient 0.0
    set points 0
    foreach run $usage {
        set seconds [dict get $run transient]
        if {![string is double -strict $seconds] || $seconds <= 0} {
            bulic::fail "session [dict get $run name] reported no transient-analysis time"
        }
        lappend lines [format "%-44s %6d %9.1f %9.1f %6.2f" [dict get $run name] [dict get $run points] \
            [dict get $run cpu] $seconds [expr {[dict get $run cpu] / $seconds}]]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        set transient [expr {$transient + $seconds}]
        incr points [dict get $run points]
    }
    if {$usage eq {}} {
        bulic::fail "no ngspice session ran"
    }
    set ratio [expr {$cpu / $transient}]
    lappend lines [format "%-44s %6d %9.1f %9.1f %6.2f" total $points $cpu $transient $ratio]
    lappend lines [format "ratio of ngspice CPU to transient analysis: %.2f (bound %.1f, %s)" \
        $ratio $ratio_bound [expr {$ratio <= $ratio_bound ? "met" : "missed"}]]
    return [join $lines \n]
}
