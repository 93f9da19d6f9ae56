# ---------------------------------------------------------------------------
# paths.test : crossing path deck, ngspice arrivals and the 10 % bound
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set cases [file join [file dirname [file normalize [info script]]] cases]
set sample [file join [bulic::root] samples plain bulic_tt_025C_1v80.lib]
set path_facts [bulic::paths::facts]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Arrivals in seconds at every pin of the crossing path, the same on both
# edges, with the arrival at OUT times the factor of each edge
proc arrivals {{rise 1.0} {fall 1.0}} {
    set base {IN 0 u1/A 1e-12 u1/X 190e-12 u2/A 192e-12 u2/X 350e-12 u3/A 460e-12
              u3/X 600e-12 u4/A 601e-12 u4/X 700e-12 OUT 701e-12}
    set result {}
    foreach edge {rise fall} factor [list $rise $fall] {
        dict set result $edge $base
        dict set result $edge OUT [expr {701e-12 * $factor}]
    }
    return $result
}

proc verdict {sta} {
    set figure [bulic::paths::compare $::path_facts $sta [arrivals]]
    list [dict get $figure worst] [format %.2f [dict get $figure error]] [dict get $figure verdict]
}

# ---------------------------------------------------------------------------
# Path and its bound
# ---------------------------------------------------------------------------

test paths-pins-1 {the path's pins run from IN through every stage's data pins to OUT} -body {
    bulic::paths::pins $path_facts
} -result {IN u1/A u1/X u2/A u2/X u3/A u3/X u4/A u4/X OUT}

test paths-bound-1 {a path 10.01 % slow in OpenSTA fails} -body {
    verdict [arrivals 1.1001 1.0]
} -result {rise 10.01 FAIL}

test paths-bound-2 {a path 9.99 % slow in OpenSTA passes} -body {
    verdict [arrivals 1.0999 1.0]
} -result {rise 9.99 PASS}

test paths-bound-3 {a path 10.01 % fast in OpenSTA fails, 9.99 % fast passes} -body {
    list [verdict [arrivals 1.0 0.8999]] [verdict [arrivals 1.0 0.9001]]
} -result {{fall -10.01 FAIL} {fall -9.99 PASS}}

test paths-worst-1 {the worse edge is picked when the fall is worse} -body {
    list [verdict [arrivals 1.05 1.08]] [verdict [arrivals 1.03 1.12]]
} -result {{fall 8.00 PASS} {fall 12.00 FAIL}}

test paths-worst-2 {the worse edge is picked when the rise is worse} -body {
    list [verdict [arrivals 1.08 1.05]] [verdict [arrivals 1.12 1.03]]
} -result {{rise 8.00 PASS} {rise 12.00 FAIL}}

test paths-worst-3 {a fast edge is worse than a slow one of smaller error, in both orders} -body {
    list [verdict [arrivals 1.06 0.89]] [verdict [arrivals 0.89 1.06]]
} -result {{fall -11.00 FAIL} {rise -11.00 FAIL}}

test paths-stage-1 {each stage's delay and error are its output arrival less its input's} -body {
    set sta [arrivals]
    dict set sta rise u2/X 370e-12
    set figure [bulic::paths::compare $path_facts $sta [arrivals]]
    set row [lindex [dict get $figure edges rise stages] 1]
    list [dict get $row instance] [format %.1f [expr {[dict get $row sta_delay] * 1e12}]] \
        [format %.1f [expr {[dict get $row spice_delay] * 1e12}]] [format %.2f [dict get $row delay_error]] \
        [format %.2f [dict get $row arrival_error]] [dict get $figure verdict]
} -result {u2 178.0 158.0 12.66 5.71 PASS}

# ---------------------------------------------------------------------------
# Missing and garbled arrivals
# ---------------------------------------------------------------------------

test paths-missing-1 {OpenSTA arrivals without the fall edge fail} -body {
    failure {bulic::paths::compare $path_facts [dict remove [arrivals] fall] [arrivals]}
} -result {BULIC {OpenSTA gives no arrival at IN for the input fall}}

test paths-missing-2 {OpenSTA arrivals without a stage pin fail} -body {
    set sta [arrivals]
    dict unset sta rise u3/A
    failure {bulic::paths::compare $path_facts $sta [arrivals]}
} -result {BULIC {OpenSTA gives no arrival at u3/A for the input rise}}

test paths-missing-3 {ngspice arrivals without OUT fail} -body {
    set spice [arrivals]
    dict unset spice fall OUT
    failure {bulic::paths::compare $path_facts [arrivals] $spice}
} -result {BULIC {ngspice gives no arrival at OUT for the input fall}}

test paths-garbled-1 {an OpenSTA arrival that is no number fails} -body {
    set sta [arrivals]
    dict set sta rise u4/X 0.70x
    failure {bulic::paths::compare $path_facts $sta [arrivals]}
} -result {BULIC {OpenSTA arrival at u4/X for the input rise is not a number: 0.70x}}

test paths-garbled-2 {an ngspice arrival that is no number fails} -body {
    set spice [arrivals]
    dict set spice fall u1/X {}
    failure {bulic::paths::compare $path_facts [arrivals] $spice}
} -result {BULIC {ngspice arrival at u1/X for the input fall is not a number: }}

test paths-garbled-3 {an ngspice path delay that is not positive fails} -body {
    set spice [arrivals]
    dict set spice rise OUT 0
    failure {bulic::paths::compare $path_facts [arrivals] $spice}
} -result {BULIC {ngspice path delay for the input rise is not positive: 0 s}}

# ---------------------------------------------------------------------------
# Printed figures of a run
# ---------------------------------------------------------------------------

set corner [bulic::tables::corner tt_025C_1v80]
set layout [bulic::paths::layout $path_facts $corner]

# Figures of a run in which pin k of the path crosses at k * 10 ps after
# IN, each pin at its settled level at the end of each window
proc run_figures {} {
    set figures {}
    foreach edge {rise fall} start {1e-9 3e-9} settled {1.8 0.0} {
        set k 0
        foreach pin $::layout {
            set node [dict get $pin node]
            dict set figures at_${edge}_$node [expr {$start + $k * 10e-12}]
            dict set figures slew_${edge}_$node 50e-12
            dict set figures end_${edge}_$node $settled
            incr k
        }
    }
    return $figures
}

test paths-run-1 {arrivals are each pin's crossing less the input port's} -body {
    set result [bulic::paths::spice_arrivals $layout [run_figures]]
    lmap pin {IN u2/A OUT} {format %.1f [expr {[dict get $result arrivals fall $pin] * 1e12}]}
} -result {0.0 30.0 90.0}

test paths-run-2 {a figure missing from the run fails} -body {
    failure {bulic::paths::spice_arrivals $layout [dict remove [run_figures] at_fall_u3_x]}
} -result {BULIC {figure at_fall_u3_x missing}}

test paths-run-3 {a garbled figure of the run fails} -body {
    set figures [run_figures]
    dict set figures slew_rise_u2_a 5.0e-1l
    failure {bulic::paths::spice_arrivals $layout $figures}
} -result {BULIC {figure slew_rise_u2_a is not a number: 5.0e-1l}}

test paths-run-4 {OUT 1 % of its swing short of its rail at the end of a window fails, 0.99 % passes} -body {
    set figures [run_figures]
    dict set figures end_rise_out 1.7822
    set passed [catch {bulic::paths::spice_arrivals $layout $figures}]
    dict set figures end_rise_out 1.782
    list $passed [failure {bulic::paths::spice_arrivals $layout $figures}]
} -result {0 {BULIC {OUT is at 1.782 V at the end of the input rise, not settled at 1.8 V}}}

# ---------------------------------------------------------------------------
# Path description
# ---------------------------------------------------------------------------

test paths-description-1 {a description with one wire too few fails} -body {
    failure {bulic::paths::facts [file join $cases path_short_wires.tcl]}
} -result {BULIC {path description path_short_wires.tcl needs one wire more than its 2 stages}}

test paths-description-2 {a wire whose resistance is no number fails} -body {
    failure {bulic::paths::facts [file join $cases path_garbled_wire.tcl]}
} -result {BULIC {path description path_garbled_wire.tcl: wire out has no positive resistance}}

test paths-description-3 {a side input that blocks the data fails} -body {
    failure {bulic::paths::stages [bulic::paths::facts [file join $cases path_blocked.tcl]]}
} -result {BULIC {stage u2: X of lpflow_isobufsrc_1 does not follow A at SLEEP 1}}

test paths-libraries-1 {a corner whose group lacks a cell of the path fails} -body {
    failure {bulic::paths::libraries ci ss_100C_1v60 $path_facts}
} -result {BULIC {set ci holds no built library with every cell of the path at a kit corner}}

test paths-command-1 {bin/bulic check paths at a corner without the path's cells exits 1, naming the cause} -body {
    set status [catch {exec [info nameofexecutable] [file join [bulic::root] bin bulic] check paths \
        --corner ss_100C_1v60 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {bulic: set ci holds no built library with every cell of the path at a kit corner}}

test paths-report-1 {the report gives every stage of both edges and the path row of each library} -body {
    set figure [bulic::paths::compare $path_facts [arrivals 1.02 0.97] [arrivals]]
    dict set figure corner tt_025C_1v80
    dict set figure variant plain
    dict set figure path $sample
    set text [bulic::paths::report_text $path_facts [list $figure] "bin/bulic check paths" abc1234 ci]
    list [llength [regexp -all -line -inline {^\| (?:rise|fall) \| u[1-4] \|} $text]] \
        [regexp -all -line -inline {^\| (?:rise|fall) \| path \| OUT \| .*$} $text] \
        [string match "*worst on the input fall, -3.0 % (PASS)*" $text]
} -result {8 {{| rise | path | OUT | 715.0 ps | 701.0 ps | +2.0 % | | | |} {| fall | path | OUT | 680.0 ps | 701.0 ps | -3.0 % | | | |}} 1}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

set library [bulic::report::library $sample]
set timing [bulic::paths::spice_timing $path_facts $corner $library]
set deck [bulic::paths::deck $path_facts $corner plain $timing]

test paths-deck-1 {the deck holds every cell's netlist once and an instance of each} -body {
    lmap stage [dict get $path_facts stages] {
        set subckt [bulic::cells::subckt [dict get $stage cell]]
        list [llength [regexp -all -inline -line "^\\.subckt $subckt " $deck]] \
             [regexp -line "^x[dict get $stage instance] .* $subckt\$" $deck]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

# Wire n2 (15 kOhm, 10 fF) runs from u2/X to u3/A
test paths-deck-2 {each wire is one resistor with half its capacitance at each end} -body {
    list [llength [regexp -all -line -inline {^r\S+ \S+ \S+ [0-9.e+-]+$} $deck]] \
         [llength [regexp -all -line -inline {^c\S+ \S+ 0 [0-9.e+-]+$} $deck]] \
         [regexp -line -inline {^rn2 .*$} $deck] \
         [regexp -line -inline {^cn2_a .*$} $deck] \
         [regexp -line -inline {^cn2_b .*$} $deck]
} -result {5 11 {{rn2 u2_x u3_a 15000}} {{cn2_a u2_x 0 5.00000e-15}} {{cn2_b u3_a 0 5.00000e-15}}}

# At 20 and 80 % slew thresholds and a derate of 1, a 100 ps slew is a
# full ramp of 100 / 0.6 = 166.7 ps on LOWLVPWR (1.8 V at tt).
test paths-deck-3 {IN ramps up then down over the header's full ramp of the input slew} -body {
    regexp -line {^vin in 0 pwl\(([^)]*)\)$} $deck -> wave
    lassign $wave - v0 t1 v1 t2 v2 t3 v3 t4 v4
    list $v0 $v1 $v2 $v3 $v4 [format %.2f [expr {($t2 - $t1) * 1e12}]] \
        [format %.2f [expr {($t4 - $t3) * 1e12}]]
} -result {0.0 0.0 1.8 1.8 0.0 166.67 166.67}

test paths-deck-4 {every pg_pin and side input has its own source} -body {
    list [regexp -line {^vu1_lowlvpwr\s+u1_lowlvpwr\s+0 1.8$} $deck] \
         [regexp -line {^vu3_kapwr\s+u3_kapwr\s+0 1.8$} $deck] \
         [regexp -line {^vu2_sleep\s+u2_sleep\s+0 0.0$} $deck] \
         [regexp -line {^vu4_sleep_b\s+u4_sleep_b\s+0 1.8$} $deck] \
         [llength [regexp -all -line -inline {^vu[0-9]_\S+ } $deck]]
} -result {1 1 1 1 20}

test paths-deck-5 {the step is at most a twentieth of the input ramp and of every estimated stage slew} -body {
    set fastest [dict get $timing rise_ramp]
    foreach edge {rise fall} {
        foreach stage [bulic::paths::estimate $path_facts $library $edge] {
            set fastest [expr {min($fastest, [dict get $stage slew])}]
        }
    }
    expr {[dict get $timing step] <= $fastest / 20.0 * 1.001}
} -result 1

# ---------------------------------------------------------------------------
# One run at tt on the plain netlists
# ---------------------------------------------------------------------------

test paths-spice-1 {the path at tt, plain, arrives later at every pin down the path on both edges} -body {
    set result [bulic::paths::spice $path_facts tt_025C_1v80 plain $sample]
    set problems {}
    foreach edge {rise fall} {
        set last -1.0
        dict for {pin arrival} [dict get $result arrivals $edge] {
            if {$arrival <= $last && $pin ne "IN"} {
                lappend problems "$edge $pin $arrival"
            }
            set last $arrival
        }
        set out [dict get $result arrivals $edge OUT]
        if {$out < 300e-12 || $out > 2e-9} {
            lappend problems "$edge OUT $out"
        }
    }
    set problems
} -result {}

cleanupTests
