# ---------------------------------------------------------------------------
# sessions.test : shared ngspice sessions and the lone retry of a point
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

proc log_text {args} {
    return [join $args \n]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Values of every compose line of COLUMN in a deck, one list a group, the
# unused leading 0 dropped
proc deck_columns {deck column} {
    set found {}
    foreach {- values} [regexp -all -line -inline "^compose $column\\s+values\\s+0\\s+(.*)\$" $deck] {
        lappend found $values
    }
    if {$found eq {}} {
        return -code error "deck has no compose line for $column"
    }
    return $found
}

# ---------------------------------------------------------------------------
# Hand cell
# ---------------------------------------------------------------------------

set header [dict create \
    input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
    output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
    slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
    slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_fall 80.0 \
    slew_derate_from_library 1.0]

# A cache of its own, so every session of this file is simulated
set bulic::ngspice::cache_folder [makeDirectory sessions_cache]
file delete -force {*}[glob -nocomplain -directory $bulic::ngspice::cache_folder *]

set models [makeFile ".lib tt\n.endl tt\n" sessions_models.lib]
set corner [dict create name hand kit_corner hand process tt temperature 25 \
    models $models header $header rails {VPWR 1.8 VGND 0}]

# RC behind an ideal AND of A and B. Its sizing holds for a small load, so
# at 1 pF the time constant is ten times the one the window was sized for
# and X does not settle in any session. C1 gives A 2 fF and B none.
set resistance 1e3
set capacitance 100e-15
set netlist [log_text \
    ".subckt sky130_fd_sc_hd__hand_slow A B VPWR VGND X" \
    "C1 A VGND 2f" \
    "B1 Y VGND V=v(A)*v(B)/1.8" \
    "R1 Y X $resistance" \
    "C2 X VGND $capacitance" \
    ".ends"]
set cell [dict create name hand_slow ports {A B VPWR VGND X} \
    pg_pins {VPWR {pg_type primary_power voltage_name VPWR}
             VGND {pg_type primary_ground voltage_name VGND}} \
    inputs {A {power VPWR ground VGND} B {power VPWR ground VGND}} \
    outputs {X {power VPWR ground VGND}} \
    arcs {{from A to X sense positive_unate when "B" side {B 1}}
          {from B to X sense positive_unate when "A" side {A 1}}}]
lassign [dict get $cell arcs] arc_a arc_b

set tau [expr {$resistance * $capacitance}]
set delays [lrepeat 4 [expr {0.7 * $tau}]]
set slews [lrepeat 4 [expr {1.4 * $tau}]]
set sizing [dict create slews {1e-10 1e-09} loads {1e-15 1e-12} \
    rise [dict create delay $delays slew $slews] \
    fall [dict create delay $delays slew $slews]]

set work [dict create hand_slow [dict create cell $cell netlist $netlist failures {}]]

set plan_a [bulic::tables::plan_points $header $sizing positive_unate {{1e-10 1e-15} {1e-10 1e-12}}]
set plan_b [bulic::tables::plan_points $header $sizing positive_unate {{2e-10 2e-15}}]
set capacitance_point [dict merge [bulic::decks::capacitance_timing $header 1e-10] {slew 1e-10 load 1e-15}]
set sessions [dict create hand_slow.round1 [dict create cell hand_slow title "refinement round 1" \
    groups [list \
        [dict create kind arc arc $arc_a points $plan_a] \
        [dict create kind arc arc $arc_b points $plan_b] \
        [dict create kind capacitance arc $arc_a pin A points [list $capacitance_point]]]]]

set submitted {}
proc record_decks {command operation} {
    lappend ::submitted [lindex $command 1]
}
trace add execution bulic::ngspice::run_all enter record_decks
set outcomes [bulic::tables::run_sessions $work $corner plain $sessions]
trace remove execution bulic::ngspice::run_all enter record_decks
lassign $submitted first retries

# ---------------------------------------------------------------------------
# One session, several groups
# ---------------------------------------------------------------------------

test sessions-1 {two arcs and a pin run in one deck, each group with its own points} -body {
    set deck [dict get $first hand_slow.round1]
    list [dict keys $first] [regexp -all -line {^\.include } $deck] \
        [deck_columns $deck point_load] [regexp -all {bulic point 3 begin} $deck]
} -result {hand_slow.round1 1 {{1e-15 1e-12} 2e-15} 1}

test sessions-count-1 {a deck states the points of all its groups, and a retry deck its one point} -body {
    list [regexp -all -inline -line {^\* bulic points .*$} [dict get $first hand_slow.round1]] \
        [regexp -all -inline -line {^\* bulic points .*$} [dict get $retries hand_slow.round1.retry1]]
} -result {{{* bulic points 4}} {{* bulic points 1}}}

test sessions-2 {each group sets the side input of its own arc} -body {
    set deck [dict get $first hand_slow.round1]
    regexp -all -line -inline {^alter @v[AB]\[pwl\] = \[ 0 \S+ 1 \S+ \]$} $deck
} -result {{alter @vB[pwl] = [ 0 1.8 1 1.8 ]} {alter @vA[pwl] = [ 0 1.8 1 1.8 ]}\
    {alter @vB[pwl] = [ 0 1.8 1 1.8 ]}}

test sessions-3 {outcomes come back one list a group, in point order} -body {
    set found {}
    foreach list [dict get $outcomes hand_slow.round1] {
        lappend found [lmap outcome $list {lindex $outcome 0}]
    }
    set found
} -result {{pass fail} pass pass}

test sessions-4 {the capacitance point of A gives its 2 fF on both edges} -body {
    set values [lindex [dict get $outcomes hand_slow.round1] 2 0 1]
    lmap name {rise_capacitance fall_capacitance} {
        expr {abs([dict get $values $name] / 2e-15 - 1.0) < 0.01}
    }
} -result {1 1}

test sessions-5 {the session reports its transient-analysis time} -body {
    set usage [lindex [bulic::ngspice::usage] 0]
    set seconds [dict get $usage transient]
    expr {[string is double -strict $seconds] && $seconds > 0}
} -result 1

# ---------------------------------------------------------------------------
# A point that fails twice
# ---------------------------------------------------------------------------

test sessions-retry-1 {the point that failed twice is named with its slew and load} -body {
    lindex [dict get $outcomes hand_slow.round1] 0 1
} -match glob -result {fail {slew 0.1 ns load 1000 fF: *}}

test sessions-retry-2 {only the failed point is retried, alone, with a tenfold smaller step} -body {
    set point [lindex $plan_a 1]
    set retried [dict get [bulic::tables::retry_point $point] step]
    set deck [dict get $retries hand_slow.round1.retry1]
    list [dict keys $retries] \
        [expr {[deck_columns $deck point_step] == $retried}] \
        [expr {abs($retried * 10.0 / [dict get $point step] - 1.0) < 1e-3}] \
        [expr {[deck_columns $deck point_stop] == [dict get $point stop]}] \
        [deck_columns $deck point_load] [regexp -all -line {^\s*let index = k - 1 \+ 0$} $deck]
} -result {hand_slow.round1.retry1 1 1 1 1e-12 1}

# ---------------------------------------------------------------------------
# A session that fails as a whole
# ---------------------------------------------------------------------------

test sessions-fail-1 {a session whose netlist ngspice cannot read ends the run, naming it} -body {
    set broken [dict create hand_slow [dict create cell $cell failures {} \
        netlist [string map {"R1 Y X" "R1 Y X nokit_model"} $netlist]]]
    failure {bulic::tables::run_sessions $broken $corner plain [dict create hand_slow.grid \
        [dict create cell hand_slow title grid groups [list [dict create kind arc arc $arc_a points $plan_b]]]]}
} -match glob -result {BULIC {session hand_slow, grid, A_X, hand plain failed: *}}

# ---------------------------------------------------------------------------
# A point without an operating point
# ---------------------------------------------------------------------------

# P and Z form a relaxation loop that runs while A is high and X is low, so
# with A held high the B to X points have no operating point. ngspice
# prints that error on stderr at once, and it must fall inside the point
# that failed, not the point before it or outside every point.
set chatter_netlist [log_text \
    ".subckt sky130_fd_sc_hd__hand_chatter A B VPWR VGND X" \
    "C1 A VGND 2f" \
    "B1 Y VGND V=v(A)*v(B)/1.8" \
    "R1 Y X 1k" \
    "C2 X VGND 100f" \
    "B2 P VGND V = (v(A) > 0.9 && v(X) < 0.9) ? (v(Z) < 0.9 ? 1.8 : 0) : 0" \
    "R2 P Z 1k" \
    "C3 Z VGND 1p" \
    ".ends"]
set chatter_cell [dict replace $cell name hand_chatter]
set chatter_work [dict create hand_chatter [dict create cell $chatter_cell netlist $chatter_netlist failures {}]]
set chatter_sizing [dict create slews {1e-11 1e-10} loads {1e-15 3e-12} \
    rise [dict create delay {1e-10 2e-9 1e-10 2e-9} slew {2e-10 6e-9 2e-10 6e-9}] \
    fall [dict create delay {1e-10 2e-9 1e-10 2e-9} slew {2e-10 6e-9 2e-10 6e-9}]]
set chatter_a [bulic::tables::plan_points $header $chatter_sizing positive_unate {{1e-11 1e-15} {1e-10 1e-15}}]
set chatter_b [bulic::tables::plan_points $header $chatter_sizing positive_unate {{1e-11 1e-15} {1e-10 1e-15}}]
set chatter_sessions [dict create hand_chatter.round1 [dict create cell hand_chatter \
    title "refinement round 1" groups [list \
        [dict create kind arc arc $arc_a points $chatter_a] \
        [dict create kind arc arc $arc_b points $chatter_b] \
        [dict create kind capacitance arc $arc_a pin A points [list $capacitance_point]]]]]

test sessions-op-1 {an operating point that fails is booked to its own point, alone and in a session} -body {
    set outcomes [bulic::tables::run_sessions $chatter_work $corner plain $chatter_sessions]
    set found {}
    foreach list [dict get $outcomes hand_chatter.round1] {
        lappend found [lmap outcome $list {lindex $outcome 0}]
    }
    lappend found [string match "slew 0.01 ns load 1 fF: *" [lindex [dict get $outcomes hand_chatter.round1] 1 0 1]]
} -result {{pass pass} {fail fail} pass 1}

# the section file that the decks of this file made under build/models
file delete -- [bulic::models::path $models tt]

cleanupTests
