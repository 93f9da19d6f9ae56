# ---------------------------------------------------------------------------
# measure.test : delay, slew and capacitance against expected values
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

# ---------------------------------------------------------------------------
# Hand circuits
# ---------------------------------------------------------------------------

# Thresholds of the hand header are made up for these circuits, with
# unequal rise and fall values so a swapped edge shows.
set header [dict create \
    input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
    output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
    slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
    slew_lower_threshold_pct_fall 30.0 slew_upper_threshold_pct_fall 70.0 \
    slew_derate_from_library 1.0]

set models [makeFile ".lib tt\n.endl tt\n" hand_models.lib]
set corner [dict create name hand kit_corner hand process tt temperature 25 \
    models $models header $header rails {LOW 1.2 VPWR 1.8 VGND 0}]

set resistance 1e3
set capacitance 100e-15

proc hand_cell {name input_rail} {
    return [dict create name $name ports {A LOW VPWR VGND X} \
        pg_pins {LOW {pg_type primary_power voltage_name LOW}
                 VPWR {pg_type primary_power voltage_name VPWR}
                 VGND {pg_type primary_ground voltage_name VGND}} \
        inputs [dict create A [dict create power $input_rail ground VGND]] \
        outputs {X {power VPWR ground VGND}} \
        arcs {{from A to X sense positive_unate when "" side {}}}]
}

# RC low pass behind an ideal gain of VPWR over the input rail, so a ramp on
# LOW arrives at X as a full VPWR swing with no delay of its own.
set rc_netlist [join [list \
    ".subckt sky130_fd_sc_hd__hand_rc A LOW VPWR VGND X" \
    "B1 Y VGND V=v(A)*v(VPWR)/v(LOW)" \
    "R1 Y X $resistance" \
    "C1 X VGND $capacitance" \
    ".ends"] \n]
set rc_cell [hand_cell hand_rc LOW]

# Ramp of full length T into an RC, at FRACTION of the swing, by bisection
proc ramp_rc_crossing {ramp tau fraction} {
    set low 0.0
    set high [expr {$ramp + 40.0 * $tau}]
    for {set step 0} {$step < 200} {incr step} {
        set time [expr {($low + $high) / 2.0}]
        if {$time <= $ramp} {
            set value [expr {($time - $tau * (1.0 - exp(-$time / $tau))) / $ramp}]
        } else {
            set value [expr {1.0 - $tau / $ramp * (exp($ramp / $tau) - 1.0) * exp(-$time / $tau)}]
        }
        if {$value < $fraction} {
            set low $time
        } else {
            set high $time
        }
    }
    return $time
}

proc hand_sizing {delay slew} {
    set corners [list $delay $delay $delay $delay]
    set slews [list $slew $slew $slew $slew]
    return [dict create slews {1e-12 1e-9} loads {1e-15 1e-12} \
        rise [dict create delay $corners slew $slews] \
        fall [dict create delay $corners slew $slews]]
}

proc hand_point {slew} {
    global header resistance capacitance
    set tau [expr {$resistance * $capacitance}]
    set sizing [hand_sizing [expr {0.7 * $tau}] [expr {1.4 * $tau}]]
    set timing [bulic::decks::timing $header $sizing positive_unate $slew 1e-15]
    return [dict merge $timing [dict create slew $slew load 1e-15]]
}

proc run_one {name deck} {
    set results [bulic::ngspice::run_all [dict create $name $deck]]
    return [dict get $results $name]
}

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

# ---------------------------------------------------------------------------
# Delay and slew
# ---------------------------------------------------------------------------

set slew 1.5e-9
set point [hand_point $slew]
set deck [bulic::decks::arc $rc_cell $corner plain $rc_netlist [lindex [dict get $rc_cell arcs] 0] [list $point]]
set result [run_one hand_rc $deck]
set figures [bulic::measure::arc_point $rc_cell $corner [lindex [dict get $rc_cell arcs] 0] \
    [dict get $result points 0 figures]]

# the load capacitor of the deck sits in parallel with C1
set tau [expr {$resistance * ($capacitance + [dict get $point load])}]
# full ramps from the slew over each edge's slew threshold span
set ramp_rise [expr {$slew * 1.0 / ((80.0 - 20.0) / 100.0)}]
set ramp_fall [expr {$slew * 1.0 / ((70.0 - 30.0) / 100.0)}]

test measure-rc-1 {RC rise delay from the input's own rail equals the expected value} -body {
    set expected [expr {[ramp_rc_crossing $ramp_rise $tau 0.5] - $ramp_rise / 2.0}]
    expr {[relative [dict get $figures cell_rise] $expected] < 0.002}
} -result 1

test measure-rc-2 {RC fall delay equals the expected value} -body {
    set expected [expr {[ramp_rc_crossing $ramp_fall $tau 0.5] - $ramp_fall / 2.0}]
    expr {[relative [dict get $figures cell_fall] $expected] < 0.002}
} -result 1

test measure-rc-3 {RC rise slew between 20 and 80 percent equals the expected value} -body {
    set expected [expr {[ramp_rc_crossing $ramp_rise $tau 0.8] - [ramp_rc_crossing $ramp_rise $tau 0.2]}]
    expr {[relative [dict get $figures rise_transition] $expected] < 0.002}
} -result 1

test measure-rc-4 {RC fall slew uses the fall thresholds, not the rise ones} -body {
    set expected [expr {[ramp_rc_crossing $ramp_fall $tau 0.7] - [ramp_rc_crossing $ramp_fall $tau 0.3]}]
    set swapped [expr {[ramp_rc_crossing $ramp_fall $tau 0.8] - [ramp_rc_crossing $ramp_fall $tau 0.2]}]
    list [expr {[relative [dict get $figures fall_transition] $expected] < 0.002}] \
         [expr {[relative [dict get $figures fall_transition] $swapped] > 0.1}]
} -result {1 1}

test measure-rc-5 {the input threshold is 50 percent of LOW, not of VPWR} -body {
    regexp {trig v\(A\) val=([0-9.]+) rise=1} $deck -> level
    set level
} -result 0.6

# The deck is copied with the input threshold taken on VPWR, as a measurement
# on the wrong rail would do. The delay moves by a quarter of the ramp.
test measure-rc-6 {a threshold on the wrong rail gives another delay and misses the expected value} -body {
    set wrong [string map {"trig v(A) val=0.6 rise=1" "trig v(A) val=0.9 rise=1"} $deck]
    set result [run_one hand_rc_wrong_rail $wrong]
    set moved [bulic::measure::arc_point $rc_cell $corner [lindex [dict get $rc_cell arcs] 0] \
        [dict get $result points 0 figures]]
    set expected [expr {[ramp_rc_crossing $ramp_rise $tau 0.5] - $ramp_rise / 2.0}]
    set shift [expr {[dict get $figures cell_rise] - [dict get $moved cell_rise]}]
    list [expr {[relative [dict get $moved cell_rise] $expected] < 0.002}] \
         [expr {abs($shift - $ramp_rise / 4.0) < 1e-12}]
} -result {0 1}

# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

set cap_netlist [join [list \
    ".subckt sky130_fd_sc_hd__hand_cap A LOW VPWR VGND X" \
    "C1 A VGND 2f" \
    "R1 X VGND 1k" \
    ".ends"] \n]
set cap_cell [hand_cell hand_cap LOW]

test measure-cap-1 {a linear 2 fF capacitor gives 2 fF on both edges and as the mean} -body {
    set arc [lindex [dict get $cap_cell arcs] 0]
    set deck [bulic::decks::capacitance $cap_cell $corner plain $cap_netlist $arc 100e-12 1e-15]
    set result [run_one hand_cap $deck]
    set values [bulic::measure::capacitance $cap_cell $corner A [dict get $result points 0 figures]]
    lmap name {rise_capacitance fall_capacitance capacitance} {
        expr {[relative [dict get $values $name] 2e-15] < 0.001}
    }
} -result {1 1 1}

test measure-cap-2 {a missing charge figure fails} -body {
    bulic::measure::capacitance $cap_cell $corner A {charge_rise -1.2e-15}
} -returnCodes error -match glob -result {*charge_fall missing*}

test measure-cap-3 {a charge of the wrong sign fails} -body {
    bulic::measure::capacitance $cap_cell $corner A {charge_rise 1.2e-15 charge_fall 1.2e-15}
} -returnCodes error -match glob -result {*not positive*}

# ---------------------------------------------------------------------------
# Point figures
# ---------------------------------------------------------------------------

set good {delay_rise 1e-10 delay_fall 2e-10 slew_rise 3e-11 slew_fall 4e-11
          settle_first 1.8 settle_last 0.0
          charge_low_first 0.0 charge_low_last 0.0 charge_vpwr_first -1e-14 charge_vpwr_last 0.0}

test measure-point-1 {settled figures convert to library tables} -body {
    dict get [bulic::measure::arc_point $rc_cell $corner [lindex [dict get $rc_cell arcs] 0] $good] fall_transition
} -result 4e-11

test measure-point-2 {an output just outside the settling band fails} -body {
    bulic::measure::arc_point $rc_cell $corner [lindex [dict get $rc_cell arcs] 0] \
        [dict replace $good settle_first 1.7819]
} -returnCodes error -match glob -result {*not settled*}

test measure-point-3 {an output just inside the settling band passes} -body {
    dict get [bulic::measure::arc_point $rc_cell $corner [lindex [dict get $rc_cell arcs] 0] \
        [dict replace $good settle_last 0.0179]] cell_rise
} -result 1e-10

test measure-point-4 {a missing figure fails} -body {
    bulic::measure::arc_point $rc_cell $corner [lindex [dict get $rc_cell arcs] 0] \
        [dict remove $good slew_fall]
} -returnCodes error -match glob -result {*slew_fall missing*}

test measure-point-5 {a missing supply charge fails} -body {
    bulic::measure::arc_point $rc_cell $corner [lindex [dict get $rc_cell arcs] 0] \
        [dict remove $good charge_vpwr_last]
} -returnCodes error -match glob -result {*charge_vpwr_last missing*}

# ---------------------------------------------------------------------------
# Energy and leakage
# ---------------------------------------------------------------------------

# An ideal switch pair drives X to VPWR through R while A is high on its own
# rail LOW, and to VGND while it is low. VPWR delivers C V squared while the
# load charges, half of it lost in R, and nothing while it discharges, so
# all of the rise is switching energy and no edge has internal energy. A
# resistor from LOW to ground leaks V squared over R on LOW alone.
set switch_resistance 2e3
set leak_resistance   1e6
set switch_netlist [join [list \
    ".subckt sky130_fd_sc_hd__hand_switch A LOW VPWR VGND X" \
    "S1 VPWR X A VGND swon" \
    "S2 X VGND VGND A swoff" \
    "R1 LOW VGND $leak_resistance" \
    ".model swon sw vt=0.6 vh=0 ron=$switch_resistance roff=1e15" \
    ".model swoff sw vt=-0.6 vh=0 ron=$switch_resistance roff=1e15" \
    ".ends"] \n]
set switch_cell [hand_cell hand_switch LOW]
set switch_load 20e-15

proc switch_point {slew load} {
    global header switch_resistance
    set tau [expr {$switch_resistance * $load}]
    set sizing [hand_sizing [expr {0.7 * $tau}] [expr {2.2 * $tau}]]
    set timing [bulic::decks::timing $header $sizing positive_unate $slew $load]
    return [dict merge $timing [dict create slew $slew load $load]]
}

set switch_plan [switch_point 100e-12 $switch_load]
set switch_arc [lindex [dict get $switch_cell arcs] 0]
set switch_deck [bulic::decks::session $switch_cell $corner plain $switch_netlist switch [list \
    [dict create kind leakage points [bulic::measure::states $switch_cell]] \
    [dict create kind arc arc $switch_arc points [list $switch_plan]]]]
set switch_result [run_one hand_switch $switch_deck]
set switch_leakage {}
foreach state [bulic::measure::states $switch_cell] index {0 1} {
    dict set switch_leakage [bulic::measure::state_key $switch_cell $state] \
        [bulic::measure::leakage $switch_cell $corner [dict get $switch_result points $index figures]]
}
set switch_energy [bulic::measure::energy $switch_cell $corner $switch_arc $switch_plan \
    [dict get $switch_result points 2 figures] $switch_leakage]
set cv2 [expr {$switch_load * 1.8 ** 2}]

test measure-energy-1 {the switch cell's session passes every point} -body {
    list [dict get $switch_result status] \
        [lmap index {0 1 2} {dict get $switch_result points $index status}]
} -result {ok {pass pass pass}}

test measure-energy-2 {rise: C V squared total, all of it switching, no internal energy} -body {
    set parts [dict get $switch_energy rise VPWR]
    list [expr {[relative [dict get $parts total] $cv2] < 0.01}] \
         [expr {[relative [dict get $parts switching] $cv2] < 1e-9}] \
         [expr {abs([dict get $parts internal]) < 0.01 * $cv2}]
} -result {1 1 1}

test measure-energy-3 {fall: nothing from VPWR and no switching part} -body {
    set parts [dict get $switch_energy fall VPWR]
    list [expr {abs([dict get $parts total]) < 0.01 * $cv2}] [dict get $parts switching] \
         [expr {abs([dict get $parts internal]) < 0.01 * $cv2}]
} -result {1 0.0 1}

# Half of C V squared, as a bench booking the energy stored in the load
# would subtract, leaves half of it as internal energy
test measure-energy-4 {half of C V squared as switching part would leave internal energy} -body {
    set parts [dict get $switch_energy rise VPWR]
    set wrong [expr {[dict get $parts total] - $cv2 / 2.0 - [dict get $parts leakage]}]
    expr {[relative $wrong [expr {$cv2 / 2.0}]] < 0.02}
} -result 1

test measure-energy-5 {LOW pays its leakage on both edges and has no internal energy} -body {
    set found {}
    foreach edge {rise fall} {
        set parts [dict get $switch_energy $edge LOW]
        lappend found [expr {[dict get $parts total] > 0}] [dict get $parts switching] \
            [expr {[relative [dict get $parts leakage] [dict get $parts total]] < 0.001}] \
            [expr {abs([dict get $parts internal]) < 1e-3 * [dict get $parts total]}]
    }
    set found
} -result {1 0.0 1 1 1 0.0 1 1}

test measure-leakage-1 {the resistor leaks V squared over R on LOW, and VPWR leaks nothing} -body {
    set found {}
    dict for {key rails} $switch_leakage {
        lappend found $key \
            [expr {[relative [dict get $rails LOW] [expr {1.2 ** 2 / $leak_resistance}]] < 1e-3}] \
            [expr {abs([dict get $rails VPWR]) < 1e-12}]
    }
    set found
} -result {{A 0} 1 1 {A 1} 1 1}

test measure-leakage-2 {a missing rail current fails} -body {
    bulic::measure::leakage $switch_cell $corner {leak_low -1e-6}
} -returnCodes error -match glob -result {*leak_vpwr missing*}

test measure-energy-6 {a state without leakage fails the energy} -body {
    bulic::measure::energy $switch_cell $corner $switch_arc $switch_plan \
        [dict get $switch_result points 2 figures] [dict remove $switch_leakage {A 1}]
} -returnCodes error -match glob -result {*no leakage of state A 1*}

# ---------------------------------------------------------------------------
# Switching energy on a backup supply
# ---------------------------------------------------------------------------

# The switch cell again, its output now charged from a backup rail KAPWR at
# 1.5 V, as lpflow_clkbufkapwr_2 charges X from KAPWR. VPWR is a primary
# rail at 1.8 V that only leaks through a resistor. The rails differ, so a
# switching part booked on VPWR or taken at VPWR's voltage shows.
set backup_corner [dict replace $corner rails {KAPWR 1.5 VPWR 1.8 VGND 0}]
set backup_netlist [join [list \
    ".subckt sky130_fd_sc_hd__hand_backup A KAPWR VPWR VGND X" \
    "S1 KAPWR X A VGND swon" \
    "S2 X VGND VGND A swoff" \
    "R1 VPWR VGND $leak_resistance" \
    ".model swon sw vt=0.6 vh=0 ron=$switch_resistance roff=1e15" \
    ".model swoff sw vt=-0.6 vh=0 ron=$switch_resistance roff=1e15" \
    ".ends"] \n]
set backup_cell [dict create name hand_backup ports {A KAPWR VPWR VGND X} \
    pg_pins {KAPWR {pg_type backup_power  voltage_name KAPWR}
             VPWR  {pg_type primary_power voltage_name VPWR}
             VGND  {pg_type primary_ground voltage_name VGND}} \
    inputs {A {power KAPWR ground VGND}} \
    outputs {X {power KAPWR ground VGND}} \
    always_on KAPWR \
    arcs {{from A to X sense positive_unate when "" side {}}}]
set backup_arc [lindex [dict get $backup_cell arcs] 0]
set backup_deck [bulic::decks::session $backup_cell $backup_corner plain $backup_netlist backup [list \
    [dict create kind leakage points [bulic::measure::states $backup_cell]] \
    [dict create kind arc arc $backup_arc points [list $switch_plan]]]]
set backup_result [run_one hand_backup $backup_deck]
set backup_leakage {}
foreach state [bulic::measure::states $backup_cell] index {0 1} {
    dict set backup_leakage [bulic::measure::state_key $backup_cell $state] \
        [bulic::measure::leakage $backup_cell $backup_corner [dict get $backup_result points $index figures]]
}
set backup_figures [dict get $backup_result points 2 figures]
set backup_energy [bulic::measure::energy $backup_cell $backup_corner $backup_arc $switch_plan \
    $backup_figures $backup_leakage]
set backup_cv2 [expr {$switch_load * 1.5 ** 2}]

test measure-backup-1 {the backup cell's session passes every point} -body {
    list [dict get $backup_result status] \
        [lmap index {0 1 2} {dict get $backup_result points $index status}]
} -result {ok {pass pass pass}}

test measure-backup-2 {rise: KAPWR pays C V squared at 1.5 V, all of it switching, no internal energy} -body {
    set parts [dict get $backup_energy rise KAPWR]
    list [expr {[relative [dict get $parts total] $backup_cv2] < 0.01}] \
         [expr {[relative [dict get $parts switching] $backup_cv2] < 1e-9}] \
         [expr {abs([dict get $parts internal]) < 0.01 * $backup_cv2}]
} -result {1 1 1}

test measure-backup-3 {VPWR takes no switching part and only its leakage on either edge} -body {
    set found {}
    foreach edge {rise fall} {
        set parts [dict get $backup_energy $edge VPWR]
        lappend found [dict get $parts switching] \
            [expr {[relative [dict get $parts leakage] [dict get $parts total]] < 0.001}] \
            [expr {abs([dict get $parts internal]) < 1e-3 * $backup_cv2}]
    }
    set found
} -result {0.0 1 1 0.0 1 1}

test measure-backup-4 {fall: nothing from KAPWR and no switching part} -body {
    set parts [dict get $backup_energy fall KAPWR]
    list [expr {abs([dict get $parts total]) < 0.01 * $backup_cv2}] [dict get $parts switching]
} -result {1 0.0}

# The same figures with X related to VPWR, as a description that named the
# primary rail would give: KAPWR keeps C V squared as internal energy and
# VPWR goes negative by C V squared at 1.8 V
test measure-backup-5 {switching booked on VPWR instead would leave C V squared internal on KAPWR} -body {
    set wrong [dict replace $backup_cell outputs {X {power VPWR ground VGND}}]
    set energy [bulic::measure::energy $wrong $backup_corner $backup_arc $switch_plan \
        $backup_figures $backup_leakage]
    list [expr {[relative [dict get $energy rise KAPWR internal] $backup_cv2] < 0.01}] \
         [expr {[relative [dict get $energy rise VPWR internal] [expr {-$switch_load * 1.8 ** 2}]] < 0.01}]
} -result {1 1}

# The real description at tt, with a made-up charge on each source: the
# switching part of a rise is the load times KAPWR squared, on KAPWR alone
test measure-backup-6 {clkbufkapwr_2 books its switching part on KAPWR} -body {
    set cell [bulic::cells::load lpflow_clkbufkapwr_2]
    set tt [bulic::tables::corner tt_025C_1v80]
    set arc [lindex [dict get $cell arcs] 0]
    set leakage {}
    foreach state [bulic::measure::states $cell] {
        dict set leakage [bulic::measure::state_key $cell $state] {KAPWR 0.0 VPWR 0.0}
    }
    set figures {}
    foreach source [bulic::measure::sources $cell] charge {-3e-14 -1e-16 -2e-16} {
        set name [bulic::measure::figure_pin $source]
        dict set figures charge_${name}_first $charge
        dict set figures charge_${name}_last -1e-15
    }
    set point [dict create load 1e-14 rise_start 2e-11 rise_ramp 1e-10 fall_start 2e-9 \
        fall_ramp 1e-10 stop 4e-9]
    set energy [bulic::measure::energy $cell $tt $arc $point $figures $leakage]
    set volts [dict get $tt rails KAPWR]
    list [bulic::measure::sources $cell] \
        [expr {[relative [dict get $energy rise KAPWR switching] [expr {1e-14 * $volts ** 2}]] < 1e-12}] \
        [dict get $energy rise VPWR switching] [dict get $energy fall KAPWR switching] \
        [expr {[relative [dict get $energy rise KAPWR total] [expr {3e-14 * $volts}]] < 1e-12}]
} -result {{KAPWR VPB VPWR} 1 0.0 0.0 1}

# ---------------------------------------------------------------------------
# Unequal thresholds and a derate of 0.5
# ---------------------------------------------------------------------------

# kit_skewed.lib puts every threshold of a fall elsewhere than the same
# threshold of a rise, none of them about 50 %, with a derate of 0.5. The
# expected values are computed from these numbers as written here, not from
# the header the bench reads, so a fall that takes a rise threshold or a
# derate applied the wrong way shows:
#   input 60 % rise, 40 % fall; output 55 % rise, 35 % fall;
#   slew 20 to 90 % rise, 10 to 70 % fall; derate 0.5.
set cases [file join [file dirname [file normalize [info script]]] cases]
set skewed_header [bulic::kit::header [file join $cases kit_skewed.lib]]
set skewed_corner [dict replace $corner header $skewed_header]

test measure-skew-1 {the skewed header holds the numbers the expected values use} -body {
    lmap name {input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
               slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
               slew_derate_from_library} {
        dict get $skewed_header $name
    }
} -result {60.0 40.0 55.0 35.0 20.0 90.0 10.0 70.0 0.5}

# The RC cell of the delay tests, its sizing slew that of the RC's 20 to
# 90 % rise in library units
set skew_slew 1.5e-9
set skew_tau [expr {$resistance * ($capacitance + 1e-15)}]
set skew_sizing [hand_sizing [expr {0.7 * $skew_tau}] [expr {$skew_tau * log(8.0) / 0.5}]]
set skew_point [dict merge \
    [bulic::decks::timing $skewed_header $skew_sizing positive_unate $skew_slew 1e-15] \
    [dict create slew $skew_slew load 1e-15]]
set skew_arc [lindex [dict get $rc_cell arcs] 0]
set skew_result [run_one hand_rc_skewed \
    [bulic::decks::arc $rc_cell $skewed_corner plain $rc_netlist $skew_arc [list $skew_point]]]
set skew_figures [bulic::measure::arc_point $rc_cell $skewed_corner $skew_arc \
    [dict get $skew_result points 0 figures]]

# Full ramps from the slew, the derate and each edge's slew threshold span
set skew_ramp_rise [expr {$skew_slew * 0.5 / ((90.0 - 20.0) / 100.0)}]
set skew_ramp_fall [expr {$skew_slew * 0.5 / ((70.0 - 10.0) / 100.0)}]

# A falling output at a share of its swing is a rising one at the rest,
# and a falling input crosses its threshold share at the rest of its ramp.
test measure-skew-2 {rise delay: input at 60 %, output at 55 %} -body {
    set expected [expr {[ramp_rc_crossing $skew_ramp_rise $skew_tau 0.55] - 0.60 * $skew_ramp_rise}]
    expr {[relative [dict get $skew_figures cell_rise] $expected] < 0.002}
} -result 1

test measure-skew-3 {fall delay: input at 40 %, output at 35 %} -body {
    set expected [expr {[ramp_rc_crossing $skew_ramp_fall $skew_tau 0.65] - 0.60 * $skew_ramp_fall}]
    expr {[relative [dict get $skew_figures cell_fall] $expected] < 0.002}
} -result 1

test measure-skew-4 {rise transition: 20 to 90 % over the derate} -body {
    set expected [expr {([ramp_rc_crossing $skew_ramp_rise $skew_tau 0.9]
                         - [ramp_rc_crossing $skew_ramp_rise $skew_tau 0.2]) / 0.5}]
    expr {[relative [dict get $skew_figures rise_transition] $expected] < 0.002}
} -result 1

test measure-skew-5 {fall transition: 70 to 10 % over the derate} -body {
    set expected [expr {([ramp_rc_crossing $skew_ramp_fall $skew_tau 0.9]
                         - [ramp_rc_crossing $skew_ramp_fall $skew_tau 0.3]) / 0.5}]
    expr {[relative [dict get $skew_figures fall_transition] $expected] < 0.002}
} -result 1

test measure-skew-6 {a printed slew becomes a library transition divided by the derate} -body {
    set point [bulic::measure::arc_point $rc_cell $skewed_corner $skew_arc $good]
    list [expr {[relative [dict get $point rise_transition] [expr {3e-11 / 0.5}]] < 1e-12}] \
         [expr {[relative [dict get $point fall_transition] [expr {4e-11 / 0.5}]] < 1e-12}]
} -result {1 1}

# The 2 fF capacitor again: each edge's charge is taken between its own
# slew thresholds and divided by the voltage between them
test measure-skew-7 {a linear 2 fF capacitor gives 2 fF on both edges between each edge's own thresholds} -body {
    set arc [lindex [dict get $cap_cell arcs] 0]
    set deck [bulic::decks::capacitance $cap_cell $skewed_corner plain $cap_netlist $arc 100e-12 1e-15]
    set result [run_one hand_cap_skewed $deck]
    set values [bulic::measure::capacitance $cap_cell $skewed_corner A [dict get $result points 0 figures]]
    set charges [dict get $result points 0 figures]
    list {*}[lmap name {rise_capacitance fall_capacitance capacitance} {
            expr {[relative [dict get $values $name] 2e-15] < 0.001}
        }] \
        [expr {[relative [dict get $charges charge_rise] [expr {-2e-15 * 1.2 * 0.7}]] < 0.001}] \
        [expr {[relative [dict get $charges charge_fall] [expr {2e-15 * 1.2 * 0.6}]] < 0.001}]
} -result {1 1 1 1 1}

# The switch cell with a second switch that draws V squared over R from
# VPWR while A is high. Its hysteresis closes it at 60 % of A's rail on the
# rise and opens it at 40 % on the fall, where the bench splits each window
# between the leakage of the states before and after the edge, so a window
# split at the wrong threshold leaves leakage in the internal energy.
set leak_on 20e3
set leaky_netlist [join [list \
    ".subckt sky130_fd_sc_hd__hand_leaky A LOW VPWR VGND X" \
    "S1 VPWR X A VGND swon" \
    "S2 X VGND VGND A swoff" \
    "S3 VPWR N A VGND swleak" \
    "R3 N VGND $leak_on" \
    ".model swon sw vt=0.6 vh=0 ron=$switch_resistance roff=1e15" \
    ".model swoff sw vt=-0.6 vh=0 ron=$switch_resistance roff=1e15" \
    ".model swleak sw vt=0.6 vh=0.12 ron=1 roff=1e15" \
    ".ends"] \n]
set leaky_cell [hand_cell hand_leaky LOW]
set leaky_arc [lindex [dict get $leaky_cell arcs] 0]
set leaky_slew 1.5e-9
set leaky_sizing [hand_sizing [expr {0.7 * $switch_resistance * $switch_load}] \
    [expr {$switch_resistance * $switch_load * log(8.0) / 0.5}]]
set leaky_point [dict merge \
    [bulic::decks::timing $skewed_header $leaky_sizing positive_unate $leaky_slew $switch_load] \
    [dict create slew $leaky_slew load $switch_load]]
set leaky_result [run_one hand_leaky [bulic::decks::session $leaky_cell $skewed_corner plain \
    $leaky_netlist leaky [list \
        [dict create kind leakage points [bulic::measure::states $leaky_cell]] \
        [dict create kind arc arc $leaky_arc points [list $leaky_point]]]]]
set leaky_leakage {}
foreach state [bulic::measure::states $leaky_cell] index {0 1} {
    dict set leaky_leakage [bulic::measure::state_key $leaky_cell $state] \
        [bulic::measure::leakage $leaky_cell $skewed_corner [dict get $leaky_result points $index figures]]
}
set leaky_energy [bulic::measure::energy $leaky_cell $skewed_corner $leaky_arc $leaky_point \
    [dict get $leaky_result points 2 figures] $leaky_leakage]

# VPWR leaks from A's 60 % crossing to the fall, and from the fall to A's
# 40 % crossing, each at 1.8 V squared over R3 and the switch
set leaky_power [expr {1.8 ** 2 / ($leak_on + 1.0)}]
set leaky_rise_cross [expr {[dict get $leaky_point rise_start] + 0.60 * $leaky_slew * 0.5 / 0.7}]
set leaky_fall_cross [expr {[dict get $leaky_point fall_start] + 0.60 * $leaky_slew * 0.5 / 0.6}]

test measure-skew-8 {the leaky switch cell's session passes every point} -body {
    list [dict get $leaky_result status] \
        [lmap index {0 1 2} {dict get $leaky_result points $index status}]
} -result {ok {pass pass pass}}

test measure-skew-9 {the leakage of A high is V squared over R, of A low nothing} -body {
    list [expr {[relative [dict get $leaky_leakage {A 1} VPWR] $leaky_power] < 1e-3}] \
         [expr {abs([dict get $leaky_leakage {A 0} VPWR]) < 1e-6 * $leaky_power}]
} -result {1 1}

test measure-skew-10 {each window's leakage runs from or to A's own threshold crossing} -body {
    set rise [expr {$leaky_power * ([dict get $leaky_point fall_start] - $leaky_rise_cross)}]
    set fall [expr {$leaky_power * ($leaky_fall_cross - [dict get $leaky_point fall_start])}]
    list [expr {[relative [dict get $leaky_energy rise VPWR leakage] $rise] < 1e-3}] \
         [expr {[relative [dict get $leaky_energy fall VPWR leakage] $fall] < 1e-3}]
} -result {1 1}

# A window split at the other edge's input threshold moves a fifth of the
# ramp, which leaves over half of C V squared in the internal energy.
test measure-skew-11 {rise: C V squared switching and no internal energy; fall: no internal energy} -body {
    set rise [dict get $leaky_energy rise VPWR]
    set fall [dict get $leaky_energy fall VPWR]
    list [expr {[relative [dict get $rise switching] $cv2] < 1e-9}] \
         [expr {abs([dict get $rise internal]) < 0.02 * $cv2}] \
         [dict get $fall switching] \
         [expr {abs([dict get $fall internal]) < 0.02 * $cv2}]
} -result {1 1 0.0 1}

# ---------------------------------------------------------------------------
# Rails of a cell without VNB
# ---------------------------------------------------------------------------

test measure-rails-1 {tap_1 drives its four pg_pins and integrates VPWRIN, VPWR and VPB} -body {
    set cell [bulic::cells::load lpflow_lsbuf_lh_hl_isowell_tap_1]
    set tt [bulic::tables::corner tt_025C_1v80]
    list [lmap line [split [bulic::decks::rail_sources $cell $tt] \n] {lindex $line 0}] \
        [bulic::measure::sources $cell] \
        [bulic::decks::pin_swing $cell $tt A] [bulic::decks::pin_swing $cell $tt X]
} -result {{vVPWRIN vVPWR vVGND vVPB} {VPB VPWR VPWRIN} {0.0 1.8} {0.0 1.8}}

# VPB's charge is paid by VPWR, its related_bias_pin, and VPWRIN pays its own
test measure-rails-2 {tap_1 energy: VPWR pays its own charge and VPB's, VPWRIN its own} -body {
    set cell [bulic::cells::load lpflow_lsbuf_lh_hl_isowell_tap_1]
    set tt [bulic::tables::corner tt_025C_1v80]
    bulic::measure::paid $cell $tt {VPWRIN -1e-15 VPWR -2e-15 VPB -4e-15}
} -result {VPWRIN 1.8e-15 VPWR 1.08e-14}

# ---------------------------------------------------------------------------
# Output held while an input switches
# ---------------------------------------------------------------------------

# X = A & B on VPWR: with B low, A leaves X at 0 V
set and_cell [dict create name hand_and ports {A B LOW VPWR VGND X} \
    pg_pins {LOW {pg_type primary_power voltage_name LOW}
             VPWR {pg_type primary_power voltage_name VPWR}
             VGND {pg_type primary_ground voltage_name VGND}} \
    inputs {A {power VPWR ground VGND} B {power VPWR ground VGND}} \
    outputs {X {power VPWR ground VGND function (A&B)}} \
    arcs {{from A to X sense positive_unate when "B" side {B 1}}}]
set held {held_lowest_first -0.05 held_highest_first 0.05 settle_first 0.001
          held_lowest_last -0.04 held_highest_last 0.04 settle_last -0.001}

proc held_verdict {figures} {
    if {[catch {bulic::measure::hidden_point $::and_cell $::corner A {B 0} $figures} message]} {
        return $message
    }
    return pass
}

test measure-held-1 {a glitch just inside 10 % of the swing passes, just past it fails, either way, in both runs} -body {
    lmap {name value} {held_highest_first 0.1799 held_highest_first 0.1801
                       held_lowest_first -0.1799 held_lowest_first -0.1801
                       held_highest_last 0.1799 held_highest_last 0.1801
                       held_lowest_last -0.1799 held_lowest_last -0.1801} {
        string range [held_verdict [dict replace $held $name $value]] 0 3
    }
} -result {pass outp pass outp pass outp pass outp}

test measure-held-2 {the end of each window must be within 1 % of the swing} -body {
    lmap {name value} {settle_first 0.0179 settle_first 0.0181 settle_last 0.0179 settle_last 0.0181} {
        string range [held_verdict [dict replace $held $name $value]] 0 3
    }
} -result {pass outp pass outp}

test measure-held-3 {a missing figure of either run fails} -body {
    list [held_verdict [dict remove $held settle_last]] [held_verdict [dict remove $held held_lowest_first]]
} -result {{figure settle_last missing} {figure held_lowest_first missing}}

# The first run ends at the input's fall, and the second starts from the
# operating point with the input high and falls at the same time
test measure-held-5 {the fall of a held point runs again from the operating point of the state after the rise} -body {
    set lines [split [bulic::measure::hidden_lines $and_cell $corner A {B 0}] \n]
    set trans [lsearch -all -regexp $lines {^\s*tran }]
    set wave [lmap line [lsearch -all -inline -regexp $lines {held_wave\[[0-9]\] =}] {
        lindex [split $line =] 1
    }]
    list [llength $trans] [string trim [lindex $lines [lindex $trans 0]]] [lmap value $wave {string trim $value}] \
        [string trim [lsearch -inline -regexp $lines {charge_vpwr_first integ}]] \
        [string trim [lsearch -inline -regexp $lines {charge_vpwr_last integ}]] \
        [expr {[lsearch -regexp $lines {charge_vpwr_last integ}] > [lindex $trans 0]}] \
        [expr {[lsearch -regexp $lines {charge_vpwr_first integ}] < [lindex $trans 0]}]
} -result {1 {tran $&step $&stop 0 $&step} {0 1.8 {point_fall[k]} 1.8 {point_fall[k] + point_ramp_fall[k]} 0}\
    {meas tran charge_vpwr_first integ i(vVPWR) from=0 to=$&first_end}\
    {meas tran charge_vpwr_last integ i(vVPWR) from=$&first_end to=$&stop} 1 1}

test measure-held-6 {the point passes only when the first run passed too} -body {
    set lines [split [bulic::measure::hidden_lines $and_cell $corner A {B 0}] \n]
    lmap pattern {{set held_first = 0} {set held_first = 1} {if \$held_first = 1} {bulic point \$&index pass}} {
        llength [lsearch -all -regexp $lines $pattern]
    }
} -result {1 1 1 1}

test measure-held-4 {an input that moves the output at its side state is no held state} -body {
    bulic::measure::held_level $and_cell $corner A {B 1}
} -returnCodes error -errorCode BULIC -result {hand_and output X follows A at B 1}

# the section file that the decks of this file made under build/models
file delete -- [bulic::models::path $models tt]

cleanupTests
