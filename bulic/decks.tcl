# ---------------------------------------------------------------------------
# decks.tcl : fills SPICE deck templates and sets the step rule
# ---------------------------------------------------------------------------

namespace eval bulic::decks {
    # Settling and step constants of the step rule
    variable settle_tau     7.0
    variable estimate_gain  1.5
    variable steps_per_edge 20.0
    variable lead_time      20e-12
    variable sizing_window  200e-9
    variable sizing_steps   2000.0

    # ngspice options shared by every deck
    variable options "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 gmin=1e-15"
}

# ---------------------------------------------------------------------------
# Template filling
# ---------------------------------------------------------------------------

proc bulic::decks::template {name} {
    set path [file join [bulic::root] decks $name.sp]
    if {![file readable $path]} {
        bulic::fail "deck template $name.sp not found in decks/"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every {{field}} of the template must be given, and every field given must be
# used, so a renamed field cannot leave a literal in a deck.
proc bulic::decks::fill {text fields} {
    set wanted [lsort -unique [regexp -all -inline {\{\{[a-z_]+\}\}} $text]]
    set map {}
    foreach field $wanted {
        set key [string range $field 2 end-2]
        if {![dict exists $fields $key]} {
            bulic::fail "deck field $key has no value"
        }
        lappend map $field [dict get $fields $key]
    }
    foreach key [dict keys $fields] {
        if {"\{\{$key\}\}" ni $wanted} {
            bulic::fail "deck field $key is not in the template"
        }
    }
    return [string map $map $text]
}

# Rounds to a few significant digits, so values survive ngspice's printing
proc bulic::decks::round {value {digits 4}} {
    if {$value == 0} {
        return 0
    }
    return [format "%.[expr {$digits - 1}]e" $value]
}

# ---------------------------------------------------------------------------
# Corner and cell facts used by every deck
# ---------------------------------------------------------------------------

# Voltage of each pg_pin of the cell at the corner
proc bulic::decks::rail_voltages {cell corner} {
    set rails [dict get $corner rails]
    set result {}
    dict for {pin facts} [dict get $cell pg_pins] {
        set name [dict get $facts voltage_name]
        if {![dict exists $rails $name]} {
            bulic::fail "corner [dict get $corner name] has no voltage for $name"
        }
        dict set result $pin [dict get $rails $name]
    }
    return $result
}

proc bulic::decks::rail_sources {cell corner} {
    set lines {}
    dict for {pin volts} [rail_voltages $cell $corner] {
        lappend lines [format "v%-9s %-9s 0 %s" $pin $pin $volts]
    }
    return [join $lines \n]
}

# Swing of a signal pin: its related ground and power rails
proc bulic::decks::pin_swing {cell corner pin} {
    set volts [rail_voltages $cell $corner]
    foreach group {inputs outputs} {
        if {[dict exists $cell $group $pin]} {
            set facts [dict get $cell $group $pin]
            return [list [dict get $volts [dict get $facts ground]] \
                         [dict get $volts [dict get $facts power]]]
        }
    }
    bulic::fail "pin $pin is not a signal pin of [dict get $cell name]"
}

# Constant level of every input but FROM, as the arc's side state gives it.
# Each group sets every input, because an altered source keeps its wave
# into the groups that follow.
proc bulic::decks::side_lines {cell corner from side} {
    set lines {}
    foreach pin [dict keys [dict get $cell inputs]] {
        if {$pin eq $from} {
            continue
        }
        if {![dict exists $side $pin]} {
            bulic::fail "[dict get $cell name]: input $pin has no side level when $from switches"
        }
        lassign [pin_swing $cell $corner $pin] low high
        set volts [expr {[dict get $side $pin] ? $high : $low}]
        lappend lines "alter @v$pin\[pwl\] = \[ 0 $volts 1 $volts \]"
    }
    if {$lines eq {}} {
        return "* no side inputs"
    }
    return [join $lines \n]
}

# One source per signal input, at its low level until a group sets it
proc bulic::decks::input_sources {cell corner} {
    set lines {}
    foreach pin [dict keys [dict get $cell inputs]] {
        lassign [pin_swing $cell $corner $pin] low high
        lappend lines [format "v%-9s %-9s 0 pwl(0 %s 1 %s)" $pin $pin $low $low]
    }
    return [join $lines \n]
}

proc bulic::decks::output_pin {cell} {
    set outputs [dict keys [dict get $cell outputs]]
    if {[llength $outputs] != 1} {
        bulic::fail "[dict get $cell name] has [llength $outputs] outputs, and a session loads exactly one"
    }
    return [lindex $outputs 0]
}

# ---------------------------------------------------------------------------
# Step rule
# ---------------------------------------------------------------------------

# Full ramp of an input edge whose library slew is SLEW
proc bulic::decks::ramp {header slew edge} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set derate [dict get $header slew_derate_from_library]
    return [expr {$slew * $derate / (($upper - $lower) / 100.0)}]
}

# Output time constant behind a measured library slew. A rise passes its
# slew thresholds tau ln((100 - lower) / (100 - upper)) apart, a fall
# tau ln(upper / lower) apart.
proc bulic::decks::time_constant {header slew edge} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set derate [dict get $header slew_derate_from_library]
    switch -- $edge {
        rise {
            set span [expr {log((100.0 - $lower) / (100.0 - $upper))}]
        }
        fall {
            set span [expr {log($upper / $lower)}]
        }
        default {
            bulic::fail "edge $edge is neither rise nor fall"
        }
    }
    return [expr {$slew * $derate / $span}]
}

# Estimate of one output edge at a point, bilinear in slew and load over the
# four sizing corners and clamped to them, so it never leaves their range.
proc bulic::decks::estimate {sizing edge what slew load} {
    lassign [dict get $sizing slews] slew_low slew_high
    lassign [dict get $sizing loads] load_low load_high
    set x [expr {$slew_high > $slew_low ? ($slew - $slew_low) / ($slew_high - $slew_low) : 0.0}]
    set y [expr {$load_high > $load_low ? ($load - $load_low) / ($load_high - $load_low) : 0.0}]
    set x [expr {min(1.0, max(0.0, $x))}]
    set y [expr {min(1.0, max(0.0, $y))}]
    set corners [dict get $sizing $edge $what]
    lassign $corners low_low low_high high_low high_high
    return [expr {(1 - $x) * (1 - $y) * $low_low + (1 - $x) * $y * $low_high
                  + $x * (1 - $y) * $high_low + $x * $y * $high_high}]
}

# Stop time, maximum step and edge times of one index point. The rule depends
# only on the point and on the arc's sizing run, so grid, refinement and
# unseen-point sessions give one point the same step and stop.
proc bulic::decks::timing {header sizing sense slew load} {
    variable settle_tau
    variable estimate_gain
    variable steps_per_edge
    variable lead_time

    set ramp_rise [ramp $header $slew rise]
    set ramp_fall [ramp $header $slew fall]

    # output edge after the input rise, and after the input fall
    if {$sense eq "negative_unate"} {
        set edges {fall rise}
    } else {
        set edges {rise fall}
    }

    # The estimates are library slews, so an output edge lasts the slew
    # times the derate between its thresholds.
    set derate [dict get $header slew_derate_from_library]
    set windows {}
    set fastest {}
    foreach edge $edges ramp [list $ramp_rise $ramp_fall] {
        set delay [estimate $sizing $edge delay $slew $load]
        set out   [estimate $sizing $edge slew  $slew $load]
        set tau [time_constant $header $out $edge]
        lappend windows [expr {$ramp + $estimate_gain * (max($delay, 0.0) + $settle_tau * $tau)}]
        lappend fastest [expr {$out * $derate}]
    }

    set shortest [expr {min($ramp_rise, $ramp_fall, [tcl::mathfunc::min {*}$fastest])}]
    set step [round [expr {$shortest / $steps_per_edge}] 3]
    set rise_start [round $lead_time 3]
    set fall_start [round [expr {$rise_start + [lindex $windows 0]}] 3]
    set stop [round [expr {$fall_start + [lindex $windows 1]}] 3]
    return [dict create step $step stop $stop rise_start $rise_start \
        fall_start $fall_start rise_ramp $ramp_rise fall_ramp $ramp_fall]
}

# Sizing sessions run at the four corners of the grid with a fixed long window
proc bulic::decks::sizing_timing {header slew} {
    variable sizing_window
    variable sizing_steps
    variable lead_time
    set ramp_rise [ramp $header $slew rise]
    set ramp_fall [ramp $header $slew fall]
    set rise_start [round $lead_time 3]
    set fall_start [round [expr {$rise_start + $ramp_rise + $sizing_window}] 3]
    set stop [round [expr {$fall_start + $ramp_fall + $sizing_window}] 3]
    set step [round [expr {$sizing_window / $sizing_steps}] 3]
    return [dict create step $step stop $stop rise_start $rise_start \
        fall_start $fall_start rise_ramp $ramp_rise fall_ramp $ramp_fall]
}

# Capacitance points run each edge alone from its operating point, with the
# same lead time as the arc decks and a step of a fiftieth of the ramp.
proc bulic::decks::capacitance_timing {header slew} {
    variable lead_time
    set ramp_rise [ramp $header $slew rise]
    set ramp_fall [ramp $header $slew fall]
    set start [round $lead_time 3]
    set step [round [expr {min($ramp_rise, $ramp_fall) / 50.0}] 3]
    return [dict create step $step start $start rise_ramp $ramp_rise fall_ramp $ramp_fall \
        rise_stop [round [expr {$start + 1.1 * $ramp_rise}] 3] \
        fall_stop [round [expr {$start + 1.1 * $ramp_fall}] 3]]
}

# ---------------------------------------------------------------------------
# Session deck
# ---------------------------------------------------------------------------

# GROUPS run in turn in one ngspice session, so the model library is loaded
# once. Each is a dict with kind (arc, hidden, capacitance, leakage or
# functional) and points; arc, hidden, capacitance and functional groups
# name their arc, a capacitance group its pin, a hidden group the side state
# at which the arc's input leaves the output where it is, a functional group
# its range, end and the rails it moves, and the points of a leakage group
# are input states. Points are numbered through the session in group order.
proc bulic::decks::session {cell corner variant netlist title groups} {
    variable options
    set texts {}
    set first 0
    foreach group $groups {
        set points [dict get $group points]
        switch -- [dict get $group kind] {
            arc {
                lappend texts [arc_group $cell $corner [dict get $group arc] $points $first]
            }
            hidden {
                set arc [dict replace [dict get $group arc] side [dict get $group side]]
                lappend texts [arc_group $cell $corner $arc $points $first \
                    [bulic::measure::hidden_lines $cell $corner [dict get $arc from] [dict get $group side]]]
            }
            leakage {
                set index $first
                foreach state $points {
                    lappend texts [leakage_group $cell $corner $state $index]
                    incr index
                }
            }
            functional {
                if {[llength $points] != 1} {
                    bulic::fail "a functional group holds one point, not [llength $points]"
                }
                lappend texts [functional_group $cell $corner $group $first]
            }
            capacitance {
                if {[llength $points] != 1} {
                    bulic::fail "a capacitance group holds one point, not [llength $points]"
                }
                lappend texts [capacitance_group $cell $corner [dict get $group arc] \
                    [dict get $group pin] [lindex $points 0] $first]
            }
            default {
                bulic::fail "unknown session group [dict get $group kind]"
            }
        }
        incr first [llength $points]
    }
    if {$first == 0} {
        bulic::fail "session $title of [dict get $cell name] has no points"
    }
    return [fill [template session] [dict create \
        title       $title \
        cell        [dict get $cell name] \
        corner      [dict get $corner name] \
        variant     $variant \
        models      [bulic::models::deck_path [dict get $corner models] [dict get $corner process]] \
        process     [dict get $corner process] \
        temperature [dict get $corner temperature] \
        options     $options \
        netlist     [string trim $netlist] \
        rails       [rail_sources $cell $corner] \
        inputs      [input_sources $cell $corner] \
        ports       [dict get $cell ports] \
        subckt      [bulic::cells::subckt [dict get $cell name]] \
        output      [output_pin $cell] \
        count       $first \
        groups      [string trim [join $texts \n\n]]]]
}

# POINTS is a list of dicts {slew load step stop rise_start fall_start
# rise_ramp fall_ramp}, in seconds and farads.
# MEASURES replaces the arc's delay and slew lines, as a hidden group needs.
proc bulic::decks::arc_group {cell corner arc points first {measures ""}} {
    set from [dict get $arc from]
    set to [dict get $arc to]
    lassign [pin_swing $cell $corner $from] low high

    set columns {slews slew loads load rise_starts rise_start fall_starts fall_start
                 rise_ramps rise_ramp fall_ramps fall_ramp stops stop steps step}
    set fields {}
    foreach {column key} $columns {
        set values {}
        foreach point $points {
            lappend values [dict get $point $key]
        }
        dict set fields $column [join $values " "]
    }
    dict set fields count     [llength $points]
    dict set fields first     $first
    dict set fields last      [expr {$first + [llength $points] - 1}]
    dict set fields from      $from
    dict set fields to        $to
    dict set fields from_low  $low
    dict set fields from_high $high
    dict set fields sides     [side_lines $cell $corner $from [dict get $arc side]]
    if {$measures eq ""} {
        set measures [bulic::measure::arc_lines $cell $corner $arc]
    }
    dict set fields measures  $measures
    return [fill [template arc] $fields]
}

# The pin is driven through one rise and one fall at the point's slew into
# the arc's side state, with the output loaded by the point's load.
proc bulic::decks::capacitance_group {cell corner arc pin point index} {
    lassign [pin_swing $cell $corner $pin] low high
    set start [dict get $point start]
    set rise_end [expr {$start + [dict get $point rise_ramp]}]
    set fall_end [expr {$start + [dict get $point fall_ramp]}]
    return [fill [template capacitance] [dict create \
        pin           $pin \
        index         $index \
        sides         [side_lines $cell $corner $pin [dict get $arc side]] \
        load          [dict get $point load] \
        step          [dict get $point step] \
        rise_stop     [dict get $point rise_stop] \
        fall_stop     [dict get $point fall_stop] \
        rise_wave     [format "0 %s %s %s %.9e %s" $low $start $low $rise_end $high] \
        fall_wave     [format "0 %s %s %s %.9e %s" $high $start $high $fall_end $low] \
        rise_measures [bulic::measure::capacitance_line $cell $corner $pin rise $start [dict get $point rise_ramp]] \
        fall_measures [bulic::measure::capacitance_line $cell $corner $pin fall $start [dict get $point fall_ramp]]]]
}

# One end of a shifter range: the range's rails move to the end, A rises
# and falls between the levels of its own rail there, and every rail goes
# back to the corner's value before the next group.
proc bulic::decks::functional_group {cell corner group index} {
    set point [lindex [dict get $group points] 0]
    set moved [bulic::measure::functional_corner $corner $group]
    set arc [dict get $group arc]
    set pin [dict get $arc from]
    lassign [pin_swing $cell $moved $pin] low high

    set moves {}
    set restores {}
    set volts [rail_voltages $cell $corner]
    dict for {pg_pin value} [rail_voltages $cell $moved] {
        if {$value != [dict get $volts $pg_pin]} {
            lappend moves "alter v$pg_pin dc = $value"
            lappend restores "alter v$pg_pin dc = [dict get $volts $pg_pin]"
        }
    }
    if {$moves eq {}} {
        set moves [list "* every rail of the range is at this end already"]
        set restores [list "* no rail to put back"]
    }

    set rise_end [expr {[dict get $point rise_start] + [dict get $point rise_ramp]}]
    set fall_end [expr {[dict get $point fall_start] + [dict get $point fall_ramp]}]
    return [fill [template functional] [dict create \
        range    [dict get $group range] \
        end      [dict get $group end] \
        index    $index \
        sides    [side_lines $cell $moved $pin [dict get $arc side]] \
        moves    [join $moves \n] \
        restores [join $restores \n] \
        load     [dict get $point load] \
        pin      $pin \
        wave     [format "0 %s %s %s %.9e %s %s %s %.9e %s" $low [dict get $point rise_start] $low \
                      $rise_end $high [dict get $point fall_start] $high $fall_end $low] \
        step     [dict get $point step] \
        stop     [dict get $point stop] \
        measures [bulic::measure::functional_lines $group]]]
}

# Operating point of one input state, each input at its rail
proc bulic::decks::leakage_group {cell corner state index} {
    set lines {}
    set names {}
    foreach pin [dict keys [dict get $cell inputs]] {
        if {![dict exists $state $pin]} {
            bulic::fail "leakage state of [dict get $cell name] leaves $pin unset"
        }
        lassign [pin_swing $cell $corner $pin] low high
        set volts [expr {[dict get $state $pin] ? $high : $low}]
        lappend lines "alter @v$pin\[pwl\] = \[ 0 $volts 1 $volts \]"
        lappend names "$pin=[dict get $state $pin]"
    }
    return [fill [template leakage] [dict create \
        state    [join $names " "] \
        index    $index \
        levels   [join $lines \n] \
        measures [bulic::measure::leakage_lines $cell $index]]]
}

# A session of one arc group, as tests and single runs use it
proc bulic::decks::arc {cell corner variant netlist arc points} {
    return [session $cell $corner $variant $netlist arc \
        [list [dict create kind arc arc $arc points $points]]]
}

# A session of one capacitance point of PIN at SLEW and LOAD
proc bulic::decks::capacitance {cell corner variant netlist arc slew load} {
    set point [dict merge [capacitance_timing [dict get $corner header] $slew] \
        [dict create slew $slew load $load]]
    return [session $cell $corner $variant $netlist capacitance \
        [list [dict create kind capacitance arc $arc pin [dict get $arc from] points [list $point]]]]
}
