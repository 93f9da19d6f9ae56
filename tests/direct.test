# ---------------------------------------------------------------------------
# direct.test : bulic check direct on hand cells and hand figures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set cases    [file join [bulic::root] tests cases]
set hand_lib [file join $cases direct_hand.lib]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

# A copy of the hand library with MAP applied. A map that finds nothing to
# change fails, so no test runs on the unchanged case.
proc variant {name map} {
    set channel [open $::hand_lib r]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "map $map changes nothing in direct_hand.lib"
    }
    return [makeFile $changed $name]
}

# ---------------------------------------------------------------------------
# Hand cells
# ---------------------------------------------------------------------------

# Each cell drives X from VPWR through an ideal switch of 1 kohm while A is
# above half its rail, and to VGND through a second one while A is below,
# so the load charges and discharges through R and nothing else draws
# current. A carries 1 fF. hand_rails takes A on a 1.2 V LOWLVPWR that
# feeds a 1 Mohm resistor to ground, and hand_well has a 2 Mohm resistor
# from its nwell VPB, the bias pin of VPWR, to ground.
set netlists {
    hand_switch {
.model hand_on sw vt=0.9 vh=0 ron=1k roff=1e15
.model hand_off sw vt=-0.9 vh=0 ron=1k roff=1e15
.subckt sky130_fd_sc_hd__hand_switch A VPWR VGND X
C1 A VGND 1f
S1 VPWR X A VGND hand_on
S2 X VGND VGND A hand_off
.ends
    }
    hand_rails {
.model hand_low_on sw vt=0.6 vh=0 ron=1k roff=1e15
.model hand_low_off sw vt=-0.6 vh=0 ron=1k roff=1e15
.subckt sky130_fd_sc_hd__hand_rails A LOWLVPWR VPWR VGND X
C1 A VGND 1f
S1 VPWR X A VGND hand_low_on
S2 X VGND VGND A hand_low_off
R1 LOWLVPWR VGND 1meg
.ends
    }
    hand_well {
.model hand_on sw vt=0.9 vh=0 ron=1k roff=1e15
.model hand_off sw vt=-0.9 vh=0 ron=1k roff=1e15
.subckt sky130_fd_sc_hd__hand_well A VPWR VGND VPB X
C1 A VGND 1f
S1 VPWR X A VGND hand_on
S2 X VGND VGND A hand_off
R1 VPB VGND 2meg
.ends
    }
}

set hand_cells {
    hand_switch {
        ports   {A VPWR VGND X}
        pg_pins {VPWR {pg_type primary_power voltage_name VPWR}
                 VGND {pg_type primary_ground voltage_name VGND}}
        power   VPWR
    }
    hand_rails {
        ports   {A LOWLVPWR VPWR VGND X}
        pg_pins {LOWLVPWR {pg_type primary_power voltage_name LOWLVPWR}
                 VPWR {pg_type primary_power voltage_name VPWR}
                 VGND {pg_type primary_ground voltage_name VGND}}
        power   LOWLVPWR
    }
    hand_well {
        ports   {A VPWR VGND VPB X}
        pg_pins {VPWR {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
                 VGND {pg_type primary_ground voltage_name VGND}
                 VPB {pg_type nwell voltage_name VPB}}
        power   VPWR
    }
}

set cells_folder [makeDirectory direct_cells]
dict for {name facts} $hand_cells {
    makeFile [list dict create name $name kind buffer ports [dict get $facts ports] \
        pg_pins [dict get $facts pg_pins] \
        inputs [list A [list power [dict get $facts power] ground VGND]] \
        outputs {X {power VPWR ground VGND function A power_down (!VPWR+VGND)}} \
        arcs {{from A to X sense positive_unate when "" side {}}}] \
        $name.tcl $cells_folder
}

set models [makeFile ".lib tt\n.endl tt\n" direct_models.lib]
set corner [dict create name hand models $models process tt temperature 25.0 libfile hand.lib \
    header {time_unit 1ns capacitive_load_unit {1 pf}}]

# The kit netlists and ports are replaced for the file, so that no kit
# model is read and every session lasts a fraction of a second.
set saved_folder $bulic::cells::folder
set bulic::cells::folder $cells_folder
rename bulic::cells::kit_ports saved_kit_ports
proc bulic::cells::kit_ports {name} {
    return [dict get $::hand_cells $name ports]
}
rename bulic::tables::netlist_text saved_netlist_text
proc bulic::tables::netlist_text {cell variant} {
    return [dict get $::netlists [dict get $cell name]]
}

# Kit grid of every hand cell, whose middle slew and smallest load are
# where its scalar capacitance is taken
rename bulic::kit::cell saved_kit_cell
proc bulic::kit::cell {libfile subckt} {
    return [dict create name $subckt tables [list [dict create pin X related_pin A group cell_rise \
        kind timing index_1 {0.02 0.08 0.3} index_2 {0.002 0.01 0.04}]]]
}

set library [bulic::report::library $hand_lib]

proc hand_plan {cell {library ""}} {
    if {$library eq ""} {
        set library $::library
    }
    return [bulic::checks::plan $library $cell $::corner plain]
}

# Parsed session of a plan's deck
proc hand_result {plan} {
    return [dict get [bulic::ngspice::run_all [dict create direct_test [dict get $plan deck]]] direct_test]
}

proc hand_figures {library} {
    return [bulic::checks::run [list [dict create corner $::corner variant plain path hand.lib \
        library $library]]]
}

proc failed_lines {figures} {
    set lines {}
    foreach figure $figures {
        if {[dict get $figure verdict] ni {pass note}} {
            lappend lines [bulic::checks::line $figure]
        }
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

proc figure {kind library direct} {
    return [dict create kind $kind corner hand variant plain cell hand_switch item probe \
        library $library direct $direct reason ""]
}

proc verdicts {kind direct libraries} {
    lmap library $libraries {
        dict get [bulic::checks::judge [figure $kind $library $direct]] verdict
    }
}

# 8 % of 100 fJ is 8 fJ, above the 2 fJ floor
test direct-bound-1 {energy: 8 % of the direct value binds, just inside and just past on both sides} -body {
    verdicts energy 100e-15 {107.99e-15 108.01e-15 92.01e-15 91.99e-15}
} -result {pass FAIL pass FAIL}

# 8 % of 10 fJ is 0.8 fJ, below the 2 fJ floor
test direct-bound-2 {energy: the 2 fJ floor binds, just inside and just past} -body {
    verdicts energy 10e-15 {11.99e-15 12.01e-15 8.01e-15 7.99e-15}
} -result {pass FAIL pass FAIL}

test direct-bound-3 {leakage: 15 % of the direct value binds} -body {
    verdicts leakage 100e-12 {114.99e-12 115.01e-12}
} -result {pass FAIL}

test direct-bound-4 {leakage: the 5 pW floor binds} -body {
    verdicts leakage 10e-12 {14.99e-12 15.01e-12}
} -result {pass FAIL}

test direct-bound-5 {capacitance: 3 % of the direct value binds} -body {
    verdicts capacitance 10e-15 {10.299e-15 10.301e-15}
} -result {pass FAIL}

test direct-bound-6 {capacitance: the 0.05 fF floor binds} -body {
    verdicts capacitance 1e-15 {1.0499e-15 1.0501e-15}
} -result {pass FAIL}

# A range from 1.0 fF to 1.2 fF: a direct value is judged against the
# nearer end, so 3 % or 0.05 fF outside either end is the limit
proc range_verdicts {least greatest directs} {
    lmap direct $directs {
        set library [bulic::checks::nearest $direct $least $greatest]
        dict get [bulic::checks::judge [dict create kind capacitance item range \
            corner tt variant plain cell hand library $library direct $direct reason ""]] verdict
    }
}

test direct-range-1 {capacitance range: inside passes, just past the floor below and above fails} -body {
    range_verdicts 1.0e-15 1.2e-15 {1.1e-15 0.9501e-15 0.9499e-15 1.2499e-15 1.2501e-15}
} -result {pass pass FAIL pass FAIL}

# 3 % of 10 fF is 0.3 fF, above the floor
test direct-range-2 {capacitance range: 3 % of the direct value binds past a wide range} -body {
    range_verdicts 8e-15 9e-15 {9.27e-15 9.28e-15 7.77e-15 7.76e-15}
} -result {pass FAIL pass FAIL}

test direct-range-3 {the nearest value of a range, from below, inside and above} -body {
    lmap value {0.5 1.5 2.5} {bulic::checks::nearest $value 1.0 2.0}
} -result {1.0 1.5 2.0}

test direct-range-4 {a range that runs backwards fails} -body {
    bulic::checks::nearest 1.5 2.0 1.0
} -returnCodes error -errorCode BULIC -match glob -result {*runs backwards*}

test direct-range-5 {a scalar capacitance is printed as a note with its error and never fails} -body {
    set figure [bulic::checks::judge [dict create kind capacitance item scalar corner tt variant plain \
        cell hand library 2e-15 direct 1e-15 reason "" judged 0]]
    list [dict get $figure verdict] [format %.3g [dict get $figure error]] \
        [lindex [bulic::checks::summary [list $figure]] 1]
} -result {note 1e-15 0}

# 8.5 fJ is within 8 % of 108.5 fJ but not of 100 fJ, and 7.5 fJ is
# within 8 % of 100 fJ but not of 92.5 fJ
test direct-bound-7 {the percentage is taken of the direct value, never the library value} -body {
    verdicts energy 100e-15 {108.5e-15 92.5e-15}
} -result {FAIL pass}

test direct-bound-8 {energy sums and cell leakage take the energy and leakage bounds} -body {
    list [verdicts {energy sum} 10e-15 {11.99e-15 12.01e-15}] [verdicts {cell leakage} 100e-12 {114.99e-12 115.01e-12}]
} -result {{pass FAIL} {pass FAIL}}

test direct-bound-9 {a figure without a library or a direct value, or with a reason, fails} -body {
    set reasoned [dict replace [figure energy 1e-15 1e-15] reason "ngspice failed point 3"]
    lmap figure [list [figure energy "" 1e-15] [figure energy 1e-15 ""] [figure energy nan 1e-15] $reasoned] {
        set judged [bulic::checks::judge $figure]
        list [dict get $judged verdict] [dict get $judged reason]
    }
} -result {{FAIL {no library value}} {FAIL {no direct value}} {FAIL {no library value}} {FAIL {ngspice failed point 3}}}

# ---------------------------------------------------------------------------
# Lines and the worst of each kind
# ---------------------------------------------------------------------------

test direct-line-1 {a judged figure prints as one line with values in fJ} -body {
    set figure [dict create kind energy corner tt_025C_1v80 variant plain cell lpflow_isobufsrc_1 \
        item "A rise X VPWR slew 0.1234 ns load 5.67 fF" library 3.21e-15 direct 3.30e-15 reason ""]
    bulic::checks::line [bulic::checks::judge $figure]
} -result {pass  energy      tt_025C_1v80 plain lpflow_isobufsrc_1 A rise X VPWR slew 0.1234 ns load 5.67 fF: library 3.21 fJ, direct 3.30 fJ, error 0.09 fJ (bound 2 fJ)}

test direct-line-2 {a figure without a direct value prints FAIL with its reason} -body {
    set figure [dict replace [figure leakage 2e-12 ""] reason "figure current_vpwr missing from point 0"]
    bulic::checks::line [bulic::checks::judge $figure]
} -result {FAIL  leakage     hand plain hand_switch probe: library 2 pW, no direct value (figure current_vpwr missing from point 0)}

# 3 fJ of an 8 fJ bound is 0.375 of it, and 1.5 fJ of a 2 fJ bound 0.75,
# so the smaller error is the worse one
test direct-worst-1 {the worst figure has the largest share of its bound, in both orders} -body {
    set large [dict replace [figure energy 103e-15 100e-15] item large]
    set small [dict replace [figure energy 11.5e-15 10e-15] item small]
    lmap order [list [list $large $small] [list $small $large]] {
        set judged [lmap figure $order {bulic::checks::judge $figure}]
        dict get [lindex [dict get [bulic::checks::worst $judged] energy] 1] item
    }
} -result {small small}

test direct-worst-2 {the worst is kept per kind, in both orders} -body {
    set energy [dict replace [figure energy 101e-15 100e-15] item energy]
    set leakage_low [dict replace [figure leakage 11e-12 10e-12] item low]
    set leakage_high [dict replace [figure leakage 14e-12 10e-12] item high]
    lmap order [list [list $energy $leakage_low $leakage_high] [list $leakage_high $energy $leakage_low]] {
        set worst [bulic::checks::worst [lmap figure $order {bulic::checks::judge $figure}]]
        list [dict get [lindex [dict get $worst energy] 1] item] [dict get [lindex [dict get $worst leakage] 1] item]
    }
} -result {{energy high} {energy high}}

test direct-summary-1 {the summary closes with the figure and failure counts, and a kind with none judged says so} -body {
    set figures [lmap figure [list [figure energy 101e-15 100e-15] [figure energy 120e-15 100e-15] \
        [figure leakage "" 1e-12]] {bulic::checks::judge $figure}]
    lassign [bulic::checks::summary $figures] text failed
    set lines [split $text \n]
    list $failed [lindex $lines end] [lsearch -inline $lines "worst capacitance*"] \
        [lsearch -inline $lines "worst leakage*"]
} -result {2 {bulic check direct: 3 figures, 2 failed} {worst capacitance none judged} {worst leakage     none judged}}

# ---------------------------------------------------------------------------
# When and states
# ---------------------------------------------------------------------------

set two_inputs {A {low 0 high 1.8} SLEEP {low 0 high 1.8}}

test direct-when-1 {a when sets the named inputs, high unless negated} -body {
    list [bulic::checks::when_levels "!A&SLEEP" $two_inputs] [bulic::checks::when_levels " A & !SLEEP " $two_inputs] \
        [bulic::checks::when_levels "" $two_inputs]
} -result {{A 0 SLEEP 1} {A 1 SLEEP 0} {}}

test direct-when-2 {a when that is no & of literals, names no input or names one twice fails} -body {
    lmap when {"A|SLEEP" "(A)" "A&B" "A&!A" "A&&SLEEP"} {
        failure {bulic::checks::when_levels $when $two_inputs}
    }
} -result {{BULIC {when "A|SLEEP" is not an & of pin names, each with an optional !}}\
    {BULIC {when "(A)" is not an & of pin names, each with an optional !}}\
    {BULIC {when "A&B" names B, which is no input of the cell}}\
    {BULIC {when "A&!A" names A twice}}\
    {BULIC {when "A&&SLEEP" is not an & of pin names, each with an optional !}}}

test direct-when-3 {a state that leaves an input unset fails, naming it} -body {
    list [bulic::checks::full_state {SLEEP 0 A 1} $two_inputs probe] \
        [failure {bulic::checks::full_state {A 1} $two_inputs {when "A"}}]
} -result {{A 1 SLEEP 0} {BULIC {when "A" leaves SLEEP unset}}}

# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

test direct-points-1 {every draw is strictly inside an interval and away from its ends and midpoint} -body {
    expr {srand(7)}
    set index {0.0 1.0 3.0 10.0}
    set bad 0
    for {set count 0} {$count < 500} {incr count} {
        set value [bulic::checks::draw $index]
        lassign [bulic::tables::bracket $index $value] lower fraction
        if {$fraction < 0.1 - 1e-12 || $fraction > 0.9 + 1e-12 || abs($fraction - 0.5) < 0.1 - 1e-12} {
            incr bad
        }
    }
    set bad
} -result 0

test direct-points-2 {an index of one value has nothing to draw from} -body {
    failure {bulic::checks::draw {0.5}}
} -result {BULIC {an index of 1 values has no interval to draw from}}

test direct-points-3 {plans drawn twice have the same points, and a shifter has one more at the last load} -body {
    set points {}
    foreach pass {1 2} {
        foreach cell {hand_switch hand_rails} {
            set plan [hand_plan $cell]
            lappend points [lmap index [dict get $plan edge_index] {
                set point [lindex [dict get $plan points] $index]
                list [dict get $point slew] [dict get $point load]
            }]
        }
    }
    set rails [lindex $points 1]
    list [expr {[lrange $points 0 1] eq [lrange $points 2 3]}] [llength [lindex $points 0]] [llength $rails] \
        [format %.6g [lindex $rails 2 1]] [expr {[lindex $rails 0 1] < 2e-14}]
} -result {1 2 4 2e-14 1}

test direct-points-4 {the full ramp is the slew times the derate over the threshold span} -body {
    set header {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_derate_from_library 0.5}
    format %.6g [bulic::checks::ramp $header 0.3e-9 rise]
} -result 2.5e-10

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

test direct-deck-1 {each rail is driven at the voltage the library maps it to} -body {
    set deck [dict get [hand_plan hand_rails] deck]
    lsearch -all -inline -regexp [split $deck \n] {^v(LOWLVPWR|VPWR|VGND) }
} -result {{vLOWLVPWR  LOWLVPWR  0 1.2} {vVPWR      VPWR      0 1.8} {vVGND      VGND      0 0.0}}

test direct-deck-2 {the deck names the corner's models and temperature and the bench options} -body {
    set deck [dict get [hand_plan hand_switch] deck]
    list [string match "* BULIC direct check of hand_switch at hand, plain netlist*" $deck] \
        [expr {[string first ".lib \"$models\" tt" $deck] >= 0}] [expr {[string first ".temp 25.0" $deck] >= 0}] \
        [expr {[string first ".option $bulic::decks::options" $deck] >= 0}] [regexp -all {set num_threads=1} $deck]
} -result {1 1 1 1 1}

test direct-deck-3 {the input of hand_rails swings on LOWLVPWR} -body {
    set plan [hand_plan hand_rails]
    set point [lindex [dict get $plan points] [lindex [dict get $plan edge_index] 0]]
    regexp -line {^alter @vA\[pwl\] = \[ 0 (\S+) \S+ (\S+) \S+ (\S+) \]$} [dict get $plan deck] -> first second last
    list [dict get $point edge] $first $second $last
} -result {rise 0.0 0.0 1.2}

test direct-deck-4 {a library pin that is no netlist port fails the cell} -body {
    set changed [dict replace $library facts [dict replace [dict get $library facts] hand_switch \
        [dict replace [dict get $library facts hand_switch] pins \
            [dict replace [dict get $library facts hand_switch pins] B \
                {direction input related_power_pin VPWR related_ground_pin VGND}]]]]
    dict get [hand_plan hand_switch $changed] problem
} -result {library pin B is no port of the netlist}

# ---------------------------------------------------------------------------
# Arithmetic on hand circuits
# ---------------------------------------------------------------------------

set switch_plan [hand_plan hand_switch]
set switch_result [hand_result $switch_plan]
set switch_measured [bulic::checks::measure $switch_plan $switch_result]

proc edge_parts {plan measured position rail} {
    lassign [lindex [dict get $measured energies] $position] verdict energy
    if {$verdict ne "pass"} {
        return -code error $energy
    }
    set point [lindex [dict get $plan points] [lindex [dict get $plan edge_index] $position]]
    return [list [dict get $point load] [dict get $energy edge] [dict get $energy rails $rail]]
}

# 1 % of C V squared is far tighter than the factor of 2 of booking half of
# it, or of booking it on both edges
test direct-switch-1 {the switch charging C through R draws C V squared, all of it switching, on the rise} -body {
    lassign [edge_parts $switch_plan $switch_measured 0 VPWR] load edge parts
    set cv2 [expr {$load * 1.8 * 1.8}]
    list $edge [expr {[relative [dict get $parts total] $cv2] < 0.01}] \
        [expr {[relative [dict get $parts switching] $cv2] < 1e-12}] \
        [expr {abs([dict get $parts internal]) < 0.01 * $cv2}]
} -result {rise 1 1 1}

test direct-switch-2 {the switch discharging C draws nothing from VPWR on the fall} -body {
    lassign [edge_parts $switch_plan $switch_measured 1 VPWR] load edge parts
    set cv2 [expr {$load * 1.8 * 1.8}]
    list $edge [expr {abs([dict get $parts total]) < 0.01 * $cv2}] [dict get $parts switching] \
        [expr {abs([dict get $parts internal]) < 0.01 * $cv2}]
} -result {fall 1 0.0 1}

test direct-switch-3 {1 fF on the input is 1 fF on both edges, at both points} -body {
    lmap key {{A rise drawn} {A fall drawn} {A rise defining} {A fall defining}} {
        lassign [dict get $switch_measured capacitances $key] verdict value
        list $verdict [expr {[relative $value 1e-15] < 0.01}]
    }
} -result {{pass 1} {pass 1} {pass 1} {pass 1}}

set rails_plan [hand_plan hand_rails]
set rails_measured [bulic::checks::measure $rails_plan [hand_result $rails_plan]]

# 1.2 V squared over 1 Mohm is 1.44 uW. VPWR sees 1.8 V over the 1e15 ohm
# of the open switch, 3.2e-15 W.
test direct-rails-1 {a resistor from LOWLVPWR to ground gives V squared over R on it and near zero on VPWR} -body {
    lmap state {{A 0} {A 1}} {
        lassign [dict get $rails_measured statics $state] verdict powers
        list $verdict [expr {[relative [dict get $powers LOWLVPWR] 1.44e-6] < 1e-4}] \
            [expr {abs([dict get $powers VPWR]) < 1e-13}]
    }
} -result {{pass 1 1} {pass 1 1}}

test direct-rails-2 {over an edge the resistor's energy is leakage, and its internal energy near zero} -body {
    lassign [edge_parts $rails_plan $rails_measured 0 LOWLVPWR] load edge parts
    set point [lindex [dict get $rails_plan points] [lindex [dict get $rails_plan edge_index] 0]]
    set expected [expr {1.44e-6 * [dict get $point stop]}]
    list [expr {[relative [dict get $parts total] $expected] < 1e-3}] [dict get $parts switching] \
        [expr {abs([dict get $parts internal]) < 1e-3 * $expected}]
} -result {1 0.0 1}

test direct-rails-3 {the switching part of hand_rails is booked on VPWR at 1.8 V, not on LOWLVPWR} -body {
    lassign [edge_parts $rails_plan $rails_measured 0 VPWR] load edge parts
    expr {[relative [dict get $parts switching] [expr {$load * 1.8 * 1.8}]] < 1e-12}
} -result 1

set well_plan [hand_plan hand_well]
set well_measured [bulic::checks::measure $well_plan [hand_result $well_plan]]

# 1.8 V squared over 2 Mohm is 1.62 uW, drawn from VPB and booked on VPWR
test direct-well-1 {the power of the nwell resistor is booked on VPWR through its related_bias_pin} -body {
    lassign [dict get $well_measured statics {A 0}] verdict powers
    list $verdict [dict keys $powers] [expr {[relative [dict get $powers VPWR] 1.62e-6] < 1e-4}]
} -result {pass VPWR 1}

# ---------------------------------------------------------------------------
# The whole check on the hand library
# ---------------------------------------------------------------------------

test direct-hand-1 {the hand library passes every figure} -body {
    set figures [hand_figures $library]
    list [llength $figures] [failed_lines $figures]
} -result {51 {}}

proc with_tables {library cell rail group values} {
    set facts [dict get $library facts $cell]
    set powers [lmap power [dict get $facts powers] {
        if {[dict get $power related_pg_pin] eq $rail} {
            dict set power tables $group values $values
        }
        set power
    }]
    dict set facts powers $powers
    dict set library facts $cell $facts
    return $library
}

# C V squared at the loads 0.001, 0.005 and 0.02 pF, in pJ
test direct-hand-2 {an internal energy that keeps C V squared fails on the rise and in the sum} -body {
    set changed [with_tables $library hand_switch VPWR rise_power [lrepeat 3 0.00324 0.0162 0.0648]]
    set lines [failed_lines [hand_figures $changed]]
    list [llength $lines] [lsearch -all -inline -glob $lines "FAIL  energy*hand_switch A rise X VPWR*"] \
        [llength [lsearch -all -inline -glob $lines "FAIL  energy sum  hand plain hand_switch*"]]
} -match glob -result {2 {{FAIL  energy      hand plain hand_switch A rise X VPWR slew * fJ*}} 1}

test direct-hand-3 {leakage booked on the wrong rail fails on both rails} -body {
    set path [variant direct_swapped.lib {{related_pg_pin : "LOWLVPWR";
            value : 1440;} {related_pg_pin : "LOWLVPWR";
            value : 3.24e-06;}}]
    set lines [failed_lines [hand_figures [bulic::report::library $path]]]
    lmap line $lines {lindex [split $line :] 0}
} -result {{FAIL  leakage     hand plain hand_rails !A LOWLVPWR} {FAIL  leakage     hand plain hand_rails A LOWLVPWR}}

test direct-hand-4 {a capacitance range twice its value fails} -body {
    set path [variant direct_capacitance.lib {{rise_capacitance_range (0.001, 0.001);}
        {rise_capacitance_range (0.002, 0.002);}}]
    set lines [failed_lines [hand_figures [bulic::report::library $path]]]
    lmap line $lines {lindex [split $line :] 0}
} -match glob -result {{FAIL  capacitance hand plain hand_switch A rise_capacitance_range *}\
    {FAIL  capacitance hand plain hand_rails A rise_capacitance_range *}\
    {FAIL  capacitance hand plain hand_well A rise_capacitance_range *}}

# The scalar is judged at the point where it is taken, the middle kit slew
# and the smallest kit load, and shown as a note at the drawn point
test direct-hand-5 {a scalar capacitance twice its value fails where it is taken and is a note elsewhere} -body {
    set path [variant direct_scalar.lib {{rise_capacitance : 0.001;} {rise_capacitance : 0.002;}}]
    set figures [hand_figures [bulic::report::library $path]]
    set notes {}
    foreach figure $figures {
        if {[dict get $figure verdict] eq "note" && [string match "A rise_capacitance *" [dict get $figure item]]} {
            lappend notes [format %.3f [expr {[dict get $figure error] / 1e-15}]]
        }
    }
    list [lmap line [failed_lines $figures] {lindex [split $line :] 0}] $notes
} -result {{{FAIL  capacitance hand plain hand_switch A rise_capacitance where taken, slew 0.08 ns load 2 fF}\
    {FAIL  capacitance hand plain hand_rails A rise_capacitance where taken, slew 0.08 ns load 2 fF}\
    {FAIL  capacitance hand plain hand_well A rise_capacitance where taken, slew 0.08 ns load 2 fF}}\
    {1.000 1.000 1.000}}

# lpflow_isobufsrc_1 A at tt takes 1.156 fF on the rise and 0.985 fF on the
# fall. Swapped, each edge misses by 16 % or more where it is taken.
test direct-hand-6 {scalar capacitances with their edges swapped fail in both orders} -body {
    lmap {written simulated} {0.985e-15 1.156e-15 1.156e-15 0.985e-15} {
        dict get [bulic::checks::judge [dict create kind capacitance item swapped corner tt \
            variant plain cell hand library $written direct $simulated reason ""]] verdict
    }
} -result {FAIL FAIL}

# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

test direct-input-1 {a missing library fails the check before anything runs} -setup {
    set bulic::cells::folder $saved_folder
    rename bulic::liberty::path saved_path
    proc bulic::liberty::path {corner variant} {
        return [file join [temporaryDirectory] direct_absent $variant $corner.lib]
    }
    set before [bulic::ngspice::simulated]
} -body {
    list [failure {bulic::checks::direct --set ci}] [expr {[bulic::ngspice::simulated] - $before}]
} -cleanup {
    set bulic::cells::folder $cells_folder
    rename bulic::liberty::path {}
    rename saved_path bulic::liberty::path
} -result [list [list BULIC "library [file join [temporaryDirectory] direct_absent plain tt_025C_1v80.lib] does not exist, so tt_025C_1v80 plain cannot be checked"] 0]

# Exit code and output, stdout and stderr together, of bin/bulic in a copy
# of the project that holds no library
proc run_check {args} {
    set folder [file join [temporaryDirectory] direct_project]
    file delete -force $folder
    file mkdir $folder
    foreach part {bin bulic cells decks} {
        file copy [file join [bulic::root] $part] $folder
    }
    set output [makeFile "" direct_output.txt]
    set code [catch {exec [info nameofexecutable] [file join $folder bin bulic] check {*}$args >& $output} \
        message options]
    set exit 0
    if {$code} {
        set details [dict get $options -errorcode]
        set exit [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : "error: $message"}]
    }
    set channel [open $output r]
    set text [string trim [read $channel]]
    close $channel
    file delete -force $folder
    return [list $exit $text]
}

test direct-input-2 {bin/bulic check direct with no library exits 1, naming the library} -body {
    run_check direct
} -result [list 1 "bulic: library [file join [temporaryDirectory] direct_project build lib plain tt_025C_1v80 bulic_tt_025C_1v80.lib] does not exist, so tt_025C_1v80 plain cannot be checked"]

test direct-input-3 {an unknown check or option fails} -body {
    list [lindex [run_check unseen] 0] [failure {bulic::checks::direct --sets ci}] [failure {bulic::checks::direct --report}]
} -result {2 {BULIC {check direct takes --set NAME and --report FILE, not --sets}}\
    {BULIC {check direct takes --set NAME and --report FILE}}}

test direct-input-4 {a garbled number in the library fails, naming the line} -body {
    set path [variant direct_garbled.lib {{value : 1620;} {value : 16.2.0;}}]
    failure {bulic::report::library $path}
} -match glob -result [list BULIC "[file join [temporaryDirectory] direct_garbled.lib] line *: value of a leakage_power group of cell hand_well (line *) value '16.2.0' is not a number"]

test direct-input-5 {a leakage_power group without related_pg_pin fails} -body {
    set path [variant direct_no_rail.lib {{            related_pg_pin : "VPWR";
            value : 1620;} {            value : 1620;}}]
    failure {bulic::report::library $path}
} -match glob -result [list BULIC "[file join [temporaryDirectory] direct_no_rail.lib]: a leakage_power group of cell hand_well (line *) has no related_pg_pin"]

test direct-input-6 {the check itself fails on a garbled library} -setup {
    set bulic::cells::folder $saved_folder
    set path [variant direct_garbled.lib {{value : 1620;} {value : 16.2.0;}}]
    rename bulic::liberty::path saved_path
    proc bulic::liberty::path {corner variant} {
        return [file join [temporaryDirectory] direct_garbled.lib]
    }
} -body {
    lindex [failure {bulic::checks::direct}] 0
} -cleanup {
    set bulic::cells::folder $cells_folder
    rename bulic::liberty::path {}
    rename saved_path bulic::liberty::path
} -result BULIC

test direct-input-7 {a when that leaves an input unset fails its leakage figure and the cell leakage} -body {
    set path [variant direct_unset.lib {{            when : "!A";
            related_pg_pin : "LOWLVPWR";} {            related_pg_pin : "LOWLVPWR";}}]
    set lines [failed_lines [hand_figures [bulic::report::library $path]]]
    lmap line $lines {lindex [split $line :] 0}
} -result {{FAIL  leakage     hand plain hand_rails (no when) LOWLVPWR} {FAIL  leakage     hand plain hand_rails !A LOWLVPWR}\
    {FAIL  cell leakage hand plain hand_rails mean of 2 states}}

test direct-input-8 {the reason names the input left unset} -body {
    set path [variant direct_unset.lib {{            when : "!A";
            related_pg_pin : "LOWLVPWR";} {            related_pg_pin : "LOWLVPWR";}}]
    set figures [hand_figures [bulic::report::library $path]]
    lsort -unique [lmap figure $figures {
        if {[dict get $figure verdict] in {pass note}} {
            continue
        }
        dict get $figure reason
    }]
} -result {{a leakage_power group fails: when "" leaves A unset}\
    {the library has no leakage_power group for !A on LOWLVPWR} {when "" leaves A unset}}

test direct-input-9 {a leakage group on a pin that is no power pin fails} -body {
    set path [variant direct_ground.lib {{            when : "A";
            related_pg_pin : "VPWR";
            value : 1620;} {            when : "A";
            related_pg_pin : "VGND";
            value : 1620;}}]
    set lines [failed_lines [hand_figures [bulic::report::library $path]]]
    lmap line $lines {lindex [split $line :] 0}
} -result {{FAIL  leakage     hand plain hand_well A VGND} {FAIL  leakage     hand plain hand_well A VPWR}\
    {FAIL  cell leakage hand plain hand_well mean of 2 states}}

# The mean of the states left would still match a cell_leakage_power
# written without the dropped state
test direct-input-18 {a library that drops one leakage state fails on it} -body {
    set changed $library
    set groups [dict get $library facts hand_switch leakage]
    dict set changed facts hand_switch leakage [lrange $groups 1 end]
    set lines [failed_lines [hand_figures $changed]]
    lmap line $lines {lindex [split $line :] 0}
} -match glob -result {{FAIL  leakage     hand plain hand_switch * VPWR} {FAIL  cell leakage hand plain hand_switch mean of 2 states}}

test direct-input-19 {a second group for one state and rail fails} -body {
    set changed $library
    set groups [dict get $library facts hand_switch leakage]
    dict set changed facts hand_switch leakage [concat $groups [lrange $groups 0 0]]
    set lines [failed_lines [hand_figures $changed]]
    lmap line $lines {lindex [split $line :] 0}
} -match glob -result {{FAIL  leakage     hand plain hand_switch * VPWR} {FAIL  cell leakage hand plain hand_switch mean of 2 states}}

# Point 0 is the operating point of !A, point 2 the rising edge of A
test direct-input-10 {a point that ngspice failed fails the figures that need it, and no other} -body {
    set result $switch_result
    dict set result points 2 status fail
    dict set result points 2 errors {{doAnalyses: TRAN:  Timestep too small}}
    set figures [lmap figure [bulic::checks::figures $switch_plan $result] {bulic::checks::judge $figure}]
    lmap line [failed_lines $figures] {lindex [split $line :] 0}
} -result {{FAIL  energy      hand plain hand_switch A rise X VPWR slew 0.04179 ns load 8.366 fF}\
    {FAIL  energy sum  hand plain hand_switch A to X slew 0.04179 ns load 8.366 fF}}

test direct-input-11 {the reason of a point that ngspice failed names it and its error} -body {
    set result $switch_result
    dict set result points 2 status fail
    dict set result points 2 errors {{doAnalyses: TRAN:  Timestep too small}}
    set figure [lindex [bulic::checks::figures $switch_plan $result] 3]
    dict get $figure reason
} -result {ngspice failed point 2: doAnalyses: TRAN:  Timestep too small}

test direct-input-12 {a figure missing from a passed point fails} -body {
    set result $switch_result
    dict unset result points 0 figures current_vpwr
    dict unset result points 3 figures charge_vpwr
    set figures [lmap figure [bulic::checks::figures $switch_plan $result] {bulic::checks::judge $figure}]
    lmap figure $figures {
        if {[dict get $figure verdict] in {pass note}} {
            continue
        }
        list [dict get $figure kind] [dict get $figure reason]
    }
} -result {{leakage {operating point !A failed: figure current_vpwr missing from point 0}}\
    {{cell leakage} {operating point !A failed: figure current_vpwr missing from point 0}}\
    {energy {operating point !A failed: figure current_vpwr missing from point 0}}\
    {energy {figure charge_vpwr missing from point 3}}\
    {{energy sum} {operating point !A failed: figure current_vpwr missing from point 0}}}

test direct-input-13 {an output that ends between the rails fails, though its point passed} -body {
    set result $switch_result
    dict set result points 2 figures out_end 0.9
    set figure [bulic::checks::judge [lindex [bulic::checks::figures $switch_plan $result] 3]]
    list [dict get $figure verdict] [dict get $figure reason]
} -result {FAIL {point 2: output at 0.9 V is not within 0.009 V of a rail at the end of the window}}

test direct-input-14 {a session that failed as a whole fails every figure of its cell} -body {
    set result [dict replace $switch_result status error errors {{ngspice exited with code 1}}]
    set figures [bulic::checks::figures $switch_plan $result]
    list [llength $figures] [lsort -unique [lmap figure $figures {dict get $figure reason}]]
} -result {14 {{the ngspice session failed: ngspice exited with code 1}}}

# The library claims a transition of a picosecond, so the window is about
# 0.2 ns, while a 100 kohm switch into 8 fF settles in about 5 ns.
test direct-input-15 {an output still moving at the end of the window fails in the deck} -setup {
    set saved_netlists $netlists
    dict set netlists hand_switch [string map {ron=1k ron=100k} [dict get $netlists hand_switch]]
} -body {
    set plan [hand_plan hand_switch]
    set figures [bulic::checks::figures $plan [hand_result $plan]]
    lmap figure $figures {
        if {[dict get $figure kind] ne "energy"} {
            continue
        }
        dict get $figure reason
    }
} -cleanup {
    set netlists $saved_netlists
} -result [lmap index {2 3} {
    format "point %d did not pass in its deck, so a figure is missing or the output did not start and end at a rail" $index
}]

test direct-input-16 {a library without power groups fails every power figure and names why} -body {
    set changed $library
    dict set changed facts hand_switch [dict replace [dict get $library facts hand_switch] \
        leakage {} powers {} cell_leakage_power ""]
    set figures [lmap figure [hand_figures $changed] {bulic::checks::judge $figure}]
    lsort -unique [lmap figure $figures {
        if {[dict get $figure cell] ne "hand_switch" || [dict get $figure verdict] in {pass note}} {
            continue
        }
        list [dict get $figure kind] [dict get $figure reason]
    }]
} -result {{energy {the library has no internal_power of VPWR for this arc}}\
    {leakage {the library has no leakage_power group}}\
    {{cell leakage} {the library has no cell_leakage_power}}\
    {{energy sum} {the library has no internal_power of VPWR for this arc}}}

test direct-input-17 {an internal_power group whose when matches no arc fails} -body {
    set path [variant direct_when.lib {{                related_pg_pin : "LOWLVPWR";} {                related_pg_pin : "LOWLVPWR";
                when : "!A";}}]
    set figures [lmap figure [hand_figures [bulic::report::library $path]] {bulic::checks::judge $figure}]
    lmap line [failed_lines $figures] {lindex [split $line :] 0}
} -match glob -result {{FAIL  energy      hand plain hand_rails A rise X LOWLVPWR *}\
    {FAIL  energy      hand plain hand_rails A fall X LOWLVPWR *}\
    {FAIL  energy sum  hand plain hand_rails A to X *}\
    {FAIL  energy      hand plain hand_rails A rise X LOWLVPWR *}\
    {FAIL  energy      hand plain hand_rails A fall X LOWLVPWR *}\
    {FAIL  energy sum  hand plain hand_rails A to X *}\
    {FAIL  energy      hand plain hand_rails A to X LOWLVPWR}}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

test direct-report-1 {the report names its command, commit and set, and has one table per library} -body {
    set figures [lrange [hand_figures $library] 0 2]
    set text [bulic::checks::report_text $figures \
        [list [dict create corner $corner variant plain path hand.lib]] \
        "bin/bulic check direct --report out.md" abc1234 ci]
    set lines [split $text \n]
    list [lindex $lines 2] [lsearch -all -inline -glob $lines "## *"] \
        [llength [lsearch -all -inline -glob $lines "| leakage *"]] [lsearch -inline -glob $lines "| cell*"]
} -match glob -result {{Generated by `bin/bulic check direct --report out.md` at commit abc1234 on set ci. Do not edit.}\
    {{## 1 hand, plain netlist}} 2 {| cell leakage | hand_switch | mean of 2 states | 0.00324 pW | 0.00324 pW | * pW | 5 pW | pass |}}

# ---------------------------------------------------------------------------

rename bulic::tables::netlist_text {}
rename saved_netlist_text bulic::tables::netlist_text
rename bulic::cells::kit_ports {}
rename saved_kit_ports bulic::cells::kit_ports
rename bulic::kit::cell {}
rename saved_kit_cell bulic::kit::cell
set bulic::cells::folder $saved_folder

cleanupTests
