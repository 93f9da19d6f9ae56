#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl : runs the model-set study and writes its report
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require bulic
source [file join $root studies models study.tcl]
source [file join $root studies models runner.tcl]

proc usage {} {
    puts stderr "usage: tclsh studies/models/run.tcl \[--jobs N\] \[--points FILE\] \[--out FILE\] \[--report-only\]"
    exit 2
}

set options [dict create jobs [bulic::ngspice::jobs] points build/study/models/points.csv \
    out reports/models.md report-only 0]
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments word]
    switch -- $word {
        --jobs - --points - --out {
            if {![llength $arguments]} usage
            set arguments [lassign $arguments value]
            dict set options [string range $word 2 end] $value
        }
        --report-only {
            dict set options report-only 1
        }
        default usage
    }
}
if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
    usage
}

cd $root
set out [dict get $options out]
if {[catch {
    if {![dict get $options report-only]} {
        file delete -- $out
        bulic::study::run [dict get $options jobs] [dict get $options points]
    }
    set points [bulic::study::read_points [dict get $options points]]
    bulic::write $out [bulic::study::report $points [dict get $options points]]
} message]} {
    file delete -- $out
    puts stderr "study failed: $message"
    exit 1
}
puts "wrote $out"
