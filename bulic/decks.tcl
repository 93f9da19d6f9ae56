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

proc bulic::decks::side_sources {cell corner side} {
    set lines {}
    dict for {pin level} $side {
        lassign [pin_swing $cell $corner $pin] low high
        set volts [expr {$level ? $high : $low}]
        lappend lines [format "v%-9s %-9s 0 %s" $pin $pin $volts]
    }
    if {$lines eq {}} {
        return "* none"
    }
    return [join $lines \n]
}

proc bulic::decks::common_fields {cell corner variant netlist} {
    variable options
    return [dict create \
        cell        [dict get $cell name] \
        corner      [dict get $corner name] \
        variant     $variant \
        models      [dict get $corner models] \
        process     [dict get $corner process] \
        temperature [dict get $corner temperature] \
        options     $options \
        netlist     [string trim $netlist] \
        rails       [rail_sources $cell $corner] \
        ports       [dict get $cell ports] \
        subckt      [bulic::cells::subckt [dict get $cell name]]]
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

# Output time constant behind a measured library slew
proc bulic::decks::time_constant {header slew edge} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set derate [dict get $header slew_derate_from_library]
    return [expr {$slew * $derate / log((100.0 - $lower) / (100.0 - $upper))}]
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

    set windows {}
    set fastest {}
    foreach edge $edges ramp [list $ramp_rise $ramp_fall] {
        set delay [estimate $sizing $edge delay $slew $load]
        set out   [estimate $sizing $edge slew  $slew $load]
        set tau [time_constant $header $out $edge]
        lappend windows [expr {$ramp + $estimate_gain * (max($delay, 0.0) + $settle_tau * $tau)}]
        lappend fastest $out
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

# ---------------------------------------------------------------------------
# Arc deck
# ---------------------------------------------------------------------------

# POINTS is a list of dicts {slew load step stop rise_start fall_start
# rise_ramp fall_ramp}, in seconds and farads.
proc bulic::decks::arc {cell corner variant netlist arc points} {
    set from [dict get $arc from]
    set to [dict get $arc to]
    lassign [pin_swing $cell $corner $from] low high

    set columns {slews slew loads load rise_starts rise_start fall_starts fall_start
                 rise_ramps rise_ramp fall_ramps fall_ramp stops stop steps step}
    set fields [common_fields $cell $corner $variant $netlist]
    foreach {column key} $columns {
        set values {}
        foreach point $points {
            lappend values [dict get $point $key]
        }
        dict set fields $column [join $values " "]
    }
    dict set fields count     [llength $points]
    dict set fields from      $from
    dict set fields to        $to
    dict set fields from_low  $low
    dict set fields from_high $high
    dict set fields sides     [side_sources $cell $corner [dict get $arc side]]
    dict set fields measures  [bulic::measure::arc_lines $cell $corner $arc]
    return [fill [template arc] $fields]
}

# ---------------------------------------------------------------------------
# Capacitance deck
# ---------------------------------------------------------------------------

# The pin is driven through one rise and one fall at SLEW into the arc's side
# state, with the output loaded by LOAD.
proc bulic::decks::capacitance {cell corner variant netlist arc slew load window} {
    set pin [dict get $arc from]
    lassign [pin_swing $cell $corner $pin] low high
    set header [dict get $corner header]
    set ramp_rise [ramp $header $slew rise]
    set ramp_fall [ramp $header $slew fall]
    set rise_start [round 20e-12 3]
    set fall_start [round [expr {$rise_start + $ramp_rise + $window}] 3]
    set stop [round [expr {$fall_start + $ramp_fall + $window}] 3]
    set step [round [expr {min($ramp_rise, $ramp_fall) / 50.0}] 3]
    set wave [list 0 $low $rise_start $low [expr {$rise_start + $ramp_rise}] $high \
                  $fall_start $high [expr {$fall_start + $ramp_fall}] $low]

    set fields [common_fields $cell $corner $variant $netlist]
    dict set fields pin      $pin
    dict set fields to       [dict get $arc to]
    dict set fields sides    [side_sources $cell $corner [dict get $arc side]]
    dict set fields wave     [join $wave " "]
    dict set fields load     $load
    dict set fields step     $step
    dict set fields stop     $stop
    dict set fields measures [bulic::measure::capacitance_lines $cell $corner $pin \
        $rise_start $ramp_rise $fall_start $ramp_fall]
    return [fill [template capacitance] $fields]
}
