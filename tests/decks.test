# ---------------------------------------------------------------------------
# decks.test : deck templates, rail sources and the step rule
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

# Values of one compose column line of a deck, the unused leading 0 dropped
proc deck_column {deck column} {
    if {![regexp -line "^compose $column\\s+values\\s+0\\s+(.*)\$" $deck -> values]} {
        return -code error "deck has no compose line for $column"
    }
    return $values
}

# Same delay and slew at all four sizing corners
proc hand_sizing {delay slew} {
    set corners [list $delay $delay $delay $delay]
    set slews [list $slew $slew $slew $slew]
    return [dict create slews {1e-11 1.5e-9} loads {5e-16 2e-13} \
        rise [dict create delay $corners slew $slews] \
        fall [dict create delay $corners slew $slews]]
}

set kit_corner [bulic::tables::corner tt_025C_1v80]
set kit_header [dict get $kit_corner header]

# ---------------------------------------------------------------------------
# Template filling
# ---------------------------------------------------------------------------

test decks-fill-1 {a field the template wants and is not given fails} -body {
    failure {bulic::decks::fill "r1 {{node}} 0 {{value}}" {node out}}
} -result {BULIC {deck field value has no value}}

test decks-fill-2 {a field given and not in the template fails} -body {
    failure {bulic::decks::fill "r1 {{node}} 0 1k" {node out value 2k}}
} -result {BULIC {deck field value is not in the template}}

test decks-fill-3 {a small template is filled exactly, a repeated field in each place} -body {
    bulic::decks::fill "* {{title}}\nr1 {{node}} 0 {{value}}\nc1 {{node}} 0 1f\n" \
        {title probe node out value 2k}
} -result "* probe\nr1 out 0 2k\nc1 out 0 1f\n"

# ---------------------------------------------------------------------------
# Ramp and settling
# ---------------------------------------------------------------------------

test decks-ramp-1 {the kit thresholds are 20 and 80 percent with no derate} -body {
    lmap name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
               slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
               slew_derate_from_library} {
        expr {double([dict get $kit_header $name])}
    }
} -result {20.0 80.0 20.0 80.0 1.0}

test decks-ramp-2 {at the kit thresholds the full ramp is the slew over 0.6} -body {
    lmap slew {1e-11 1.5e-9} {
        list [expr {[relative [bulic::decks::ramp $kit_header $slew rise] [expr {$slew / 0.6}]] < 1e-12}] \
             [expr {[relative [bulic::decks::ramp $kit_header $slew fall] [expr {$slew / 0.6}]] < 1e-12}]
    }
} -result {{1 1} {1 1}}

test decks-ramp-3 {a derate of 0.5 halves the ramp} -body {
    set derated [dict replace $kit_header slew_derate_from_library 0.5]
    set slew 1.5e-9
    set expected [expr {$slew * [dict get $derated slew_derate_from_library] / 0.6}]
    list [expr {[relative [bulic::decks::ramp $derated $slew rise] $expected] < 1e-12}] \
         [expr {[relative [bulic::decks::ramp $derated $slew rise] \
                    [expr {[bulic::decks::ramp $kit_header $slew rise] / 2.0}]] < 1e-12}]
} -result {1 1}

# Each edge must hold its ramp, the delay and seven output time constants,
# with tau = S / ln(4) at 20 and 80 percent thresholds.
test decks-settle-1 {the window of each edge covers ramp, delay and seven tau} -body {
    set problems {}
    foreach {delay slew} {5e-11 3e-11 4e-10 1.2e-9 2e-9 6e-10} {
        set sizing [hand_sizing $delay $slew]
        set tau [expr {$slew / log(4.0)}]
        foreach input {1e-11 3e-10 1.5e-9} {
            foreach load {5e-16 2e-13} {
                set timing [bulic::decks::timing $kit_header $sizing positive_unate $input $load]
                set rise_window [expr {[dict get $timing fall_start] - [dict get $timing rise_start]}]
                set fall_window [expr {[dict get $timing stop] - [dict get $timing fall_start]}]
                set rise_needed [expr {[bulic::decks::ramp $kit_header $input rise] + $delay + 7.0 * $tau}]
                set fall_needed [expr {[bulic::decks::ramp $kit_header $input fall] + $delay + 7.0 * $tau}]
                if {$rise_window < $rise_needed || $fall_window < $fall_needed} {
                    lappend problems "delay $delay slew $slew at $input $load:\
                        windows $rise_window $fall_window, needed $rise_needed $fall_needed"
                }
            }
        }
    }
    set problems
} -result {}

# ---------------------------------------------------------------------------
# Unequal thresholds and a derate of 0.5
# ---------------------------------------------------------------------------

# The expected values are computed from the thresholds of kit_skewed.lib as
# written below, not from the header the bench reads: slew thresholds 20
# and 90 % on a rise, 10 and 70 % on a fall, and a derate of 0.5.
set cases [file join [file dirname [file normalize [info script]]] cases]
set skewed_header [bulic::kit::header [file join $cases kit_skewed.lib]]

test decks-skew-1 {the skewed header holds the thresholds the expected values use} -body {
    lmap name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
               slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
               slew_derate_from_library} {
        dict get $skewed_header $name
    }
} -result {20.0 90.0 10.0 70.0 0.5}

# A linear ramp spends (upper - lower) / 100 of its length between the
# slew thresholds, and that time is the library slew times the derate.
test decks-skew-2 {the full ramp of each edge is the slew times the derate over its own threshold span} -body {
    set slew 1.5e-9
    list [expr {[relative [bulic::decks::ramp $skewed_header $slew rise] [expr {$slew * 0.5 / 0.7}]] < 1e-12}] \
         [expr {[relative [bulic::decks::ramp $skewed_header $slew fall] [expr {$slew * 0.5 / 0.6}]] < 1e-12}]
} -result {1 1}

# An exponential rise 1 - exp(-t / tau) passes the lower and upper
# fractions tau ln((1 - lower) / (1 - upper)) apart, a fall exp(-t / tau)
# passes the upper and lower ones tau ln(upper / lower) apart.
test decks-skew-3 {the time constant of each edge follows its own exponential and the derate} -body {
    set slew 3e-10
    set rise [expr {$slew * 0.5 / log((100.0 - 20.0) / (100.0 - 90.0))}]
    set fall [expr {$slew * 0.5 / log(70.0 / 10.0)}]
    list [expr {[relative [bulic::decks::time_constant $skewed_header $slew rise] $rise] < 1e-12}] \
         [expr {[relative [bulic::decks::time_constant $skewed_header $slew fall] $fall] < 1e-12}]
} -result {1 1}

# The rule gives each window the input ramp, the estimated delay and
# settle_tau time constants, both terms times estimate_gain. The times are
# rounded to three digits, so each window is held to the rounding of its
# two ends. Rise and fall estimates differ, so a window that took the
# other edge's estimate or time constant shows.
test decks-skew-4 {each window of the step rule is the ramp, the delay and the time constants of its own edges} -body {
    set gain   $bulic::decks::estimate_gain
    set settle $bulic::decks::settle_tau
    set sizing [dict create slews {1e-11 1.5e-9} loads {5e-16 2e-13} \
        rise {delay {1e-10 1e-10 1e-10 1e-10} slew {4e-10 4e-10 4e-10 4e-10}} \
        fall {delay {3e-10 3e-10 3e-10 3e-10} slew {1e-10 1e-10 1e-10 1e-10}}]
    set slew 6e-10
    set ramp_rise [expr {$slew * 0.5 / 0.7}]
    set ramp_fall [expr {$slew * 0.5 / 0.6}]
    set tau_rise  [expr {4e-10 * 0.5 / log(80.0 / 10.0)}]
    set tau_fall  [expr {1e-10 * 0.5 / log(70.0 / 10.0)}]
    set window_rise [expr {$gain * (1e-10 + $settle * $tau_rise)}]
    set window_fall [expr {$gain * (3e-10 + $settle * $tau_fall)}]
    set found {}
    foreach sense {positive_unate negative_unate} \
            first [list $window_rise $window_fall] last [list $window_fall $window_rise] {
        set timing [bulic::decks::timing $skewed_header $sizing $sense $slew 1e-14]
        set rise_start [dict get $timing rise_start]
        set fall_start [dict get $timing fall_start]
        set stop       [dict get $timing stop]
        lappend found \
            [expr {abs(($fall_start - $rise_start) - ($ramp_rise + $first))
                   <= 0.005 * ($rise_start + $fall_start)}] \
            [expr {abs(($stop - $fall_start) - ($ramp_fall + $last))
                   <= 0.005 * ($fall_start + $stop)}]
    }
    set found
} -result {1 1 1 1}

# An estimated library slew of 60 ps is an output edge of 30 ps between its
# thresholds, shorter than either ramp of the 150 ps input
test decks-skew-5 {the step is a twentieth of the shortest input ramp or output edge} -body {
    set sizing [hand_sizing 1e-10 6e-11]
    set timing [bulic::decks::timing $skewed_header $sizing positive_unate 1.5e-10 1e-14]
    set expected [expr {min(1.5e-10 * 0.5 / 0.7, 1.5e-10 * 0.5 / 0.6, 6e-11 * 0.5) / 20.0}]
    expr {[relative [dict get $timing step] $expected] < 0.005}
} -result 1

# ---------------------------------------------------------------------------
# Estimates from the sizing corners
# ---------------------------------------------------------------------------

# Corners run slew low then high, load low then high within each slew
set corners_sizing [dict create slews {1e-10 1.1e-9} loads {2e-15 2.02e-13} \
    rise [dict create delay {10e-12 20e-12 40e-12 80e-12} slew {1e-11 1e-11 1e-11 1e-11}] \
    fall [dict create delay {1e-11 1e-11 1e-11 1e-11} slew {1e-11 1e-11 1e-11 1e-11}]]

test decks-estimate-1 {off the corners the estimate is bilinear in slew and load} -body {
    # a quarter along the slews, three quarters along the loads
    set expected [expr {0.75 * 0.25 * 10e-12 + 0.75 * 0.75 * 20e-12
                        + 0.25 * 0.25 * 40e-12 + 0.25 * 0.75 * 80e-12}]
    set value [bulic::decks::estimate $corners_sizing rise delay 3.5e-10 1.52e-13]
    list [format %.6g $expected] [expr {[relative $value $expected] < 1e-9}]
} -result {3.0625e-11 1}

test decks-estimate-2 {outside the range the estimate is clamped to the nearest corner} -body {
    list [expr {[relative [bulic::decks::estimate $corners_sizing rise delay 5e-9 1e-16] 40e-12] < 1e-12}] \
         [expr {[relative [bulic::decks::estimate $corners_sizing rise delay 1e-12 1e-12] 20e-12] < 1e-12}] \
         [expr {[relative [bulic::decks::estimate $corners_sizing rise delay 5e-9 7e-13] 80e-12] < 1e-12}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# One step rule for every session
# ---------------------------------------------------------------------------

set header [dict create \
    input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
    output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
    slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
    slew_lower_threshold_pct_fall 30.0 slew_upper_threshold_pct_fall 70.0 \
    slew_derate_from_library 1.0]
set hand_corner [dict create name hand kit_corner hand process tt temperature 25 \
    models [makeFile ".lib tt\n.endl tt\n" decks_models.lib] header $header rails {VPWR 1.8 VGND 0}]
set hand_cell [dict create name hand_buffer ports {A VPWR VGND X} \
    pg_pins {VPWR {pg_type primary_power voltage_name VPWR}
             VGND {pg_type primary_ground voltage_name VGND}} \
    inputs {A {power VPWR ground VGND}} \
    outputs {X {power VPWR ground VGND}} \
    arcs {{from A to X sense positive_unate when "" side {}}}]
set hand_netlist ".subckt sky130_fd_sc_hd__hand_buffer A VPWR VGND X\nB1 X VGND V=v(A)\n.ends"
set hand_arc [lindex [dict get $hand_cell arcs] 0]

set grid_slews {1e-11 2.3e-11 5.3e-11 1.22e-10 2.81e-10 6.47e-10 1.5e-09}
set grid_loads {5e-16 1.2e-15 3.4e-15 9.5e-15 2.65e-14 7.4e-14 2.06e-13}
set grid_sizing [dict create slews {1e-11 1.5e-09} loads {5e-16 2.06e-13} \
    rise [dict create delay {4e-11 1.2e-10 9e-11 2.1e-10} slew {2e-11 1.5e-10 6e-11 2.2e-10}] \
    fall [dict create delay {3e-11 1e-10 8e-11 1.9e-10} slew {1.5e-11 1.2e-10 5e-11 1.8e-10}]]

proc hand_deck {slews loads} {
    global header grid_sizing hand_cell hand_corner hand_netlist hand_arc
    set pairs {}
    foreach slew $slews {
        foreach load $loads {
            lappend pairs [list $slew $load]
        }
    }
    set points [bulic::tables::plan_points $header $grid_sizing positive_unate $pairs]
    return [bulic::decks::arc $hand_cell $hand_corner plain $hand_netlist $hand_arc $points]
}

set grid_deck [hand_deck $grid_slews $grid_loads]
set alone_deck [hand_deck [lindex $grid_slews 2] [lindex $grid_loads 4]]

test decks-step-1 {the grid deck holds 49 points whose steps and stops differ} -body {
    lmap column {point_slew point_load point_step point_stop} {
        set values [deck_column $grid_deck $column]
        list [llength $values] [expr {[llength [lsort -unique -real $values]] > 1}]
    }
} -result {{49 1} {49 1} {49 1} {49 1}}

test decks-step-2 {one point gets the same step and stop in the grid and alone} -body {
    # slew 5.3e-11 and load 2.65e-14 sit in column 2 * 7 + 4 of the grid
    set column [expr {2 * 7 + 4}]
    lmap name {point_slew point_load point_step point_stop point_rise point_fall} {
        set alone [deck_column $alone_deck $name]
        list [llength $alone] [expr {[lindex [deck_column $grid_deck $name] $column] eq $alone}]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test decks-step-3 {the deck columns carry the step rule of that point} -body {
    set timing [bulic::decks::timing $header $grid_sizing positive_unate 5.3e-11 2.65e-14]
    list [expr {[deck_column $alone_deck point_step] == [dict get $timing step]}] \
         [expr {[deck_column $alone_deck point_stop] == [dict get $timing stop]}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Rails of a multi-supply cell
# ---------------------------------------------------------------------------

set shifter [bulic::cells::load lpflow_lsbuf_lh_isowell_4]
set shifter_netlist [bulic::tables::netlist_text $shifter plain]
set shifter_arc [lindex [dict get $shifter arcs] 0]

proc shifter_deck {corner} {
    global shifter shifter_netlist shifter_arc
    set sizing [hand_sizing 2e-10 1e-10]
    set timing [bulic::decks::timing [dict get $corner header] $sizing positive_unate 1e-10 5e-15]
    set point [dict merge $timing {slew 1e-10 load 5e-15}]
    return [bulic::decks::arc $shifter $corner plain $shifter_netlist $shifter_arc [list $point]]
}

# Sources of the form vNAME NAME 0 VOLTS, as pin -> list of volts
proc fixed_sources {deck} {
    set sources {}
    foreach {- source node volts} [regexp -all -line -inline \
            {^v(\S+)\s+(\S+)\s+0\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $deck] {
        if {$source eq $node} {
            dict lappend sources $node $volts
        }
    }
    return $sources
}

test decks-rails-1 {every pg_pin gets one source at its voltage_map value} -body {
    set sources [fixed_sources [shifter_deck $kit_corner]]
    set map [dict get $kit_header voltage_map]
    set lines {}
    dict for {pin facts} [dict get $shifter pg_pins] {
        set volts [dict get $sources $pin]
        lappend lines [list $pin [llength $volts] \
            [expr {[lindex $volts 0] == [dict get $map [dict get $facts voltage_name]]}]]
    }
    list [lsort [dict keys $sources]] [lsort [dict keys [dict get $shifter pg_pins]]] $lines
} -result {{LOWLVPWR VGND VNB VPB VPWR} {LOWLVPWR VGND VNB VPB VPWR}\
    {{LOWLVPWR 1 1} {VPWR 1 1} {VGND 1 1} {VPB 1 1} {VNB 1 1}}}

test decks-rails-2 {LOWLVPWR comes from the shifted corner and sets the input's high level} -body {
    set deck [shifter_deck [bulic::tables::corner tt_025C_1v80_lh lpflow_lsbuf_lh_isowell_4]]
    set sources [fixed_sources $deck]
    regexp -line {^\s*let wave\[1\] = (\S+)$} $deck -> low
    regexp -line {^\s*let wave\[5\] = (\S+)$} $deck -> high
    regexp -line {^\s*let wave\[7\] = (\S+)$} $deck -> held
    list [dict get $sources LOWLVPWR] [dict get $sources VPWR] $low $high $held
} -result {1.2 1.8 0.0 1.2 1.2}

# the section file that the decks of this file made under build/models
file delete -- [bulic::models::path [dict get $hand_corner models] tt]

cleanupTests
