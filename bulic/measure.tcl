# ---------------------------------------------------------------------------
# measure.tcl : threshold crossings, slews and pin charge
# ---------------------------------------------------------------------------

namespace eval bulic::measure {
    # settled output within this share of its swing
    variable settle_share 0.01

    # an output held by the other inputs may glitch by this share of its
    # swing, as signoff's logic check allows, while an input couples into it
    variable glitch_share 0.1
}

# Voltage at PCT percent of a LOW..HIGH swing
proc bulic::measure::level {low high pct} {
    return [expr {$low + ($high - $low) * $pct / 100.0}]
}

# Output edge that follows each input edge
proc bulic::measure::output_edges {arc} {
    if {[dict get $arc sense] eq "negative_unate"} {
        return {rise fall fall rise}
    }
    return {rise rise fall fall}
}

# ---------------------------------------------------------------------------
# Arc measurements
# ---------------------------------------------------------------------------

# The input crosses its delay threshold on its own rail (LOWLVPWR for a
# shifter's A), the output on its related power rail.
proc bulic::measure::arc_lines {cell corner arc} {
    set header [dict get $corner header]
    set from [dict get $arc from]
    set to [dict get $arc to]
    lassign [bulic::decks::pin_swing $cell $corner $from] in_low in_high
    lassign [bulic::decks::pin_swing $cell $corner $to] out_low out_high

    set lines {}
    foreach {in_edge out_edge} [output_edges $arc] {
        set in_level [level $in_low $in_high [dict get $header input_threshold_pct_$in_edge]]
        set out_level [level $out_low $out_high [dict get $header output_threshold_pct_$out_edge]]
        lappend lines [format "meas tran delay_%s trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1" \
            $out_edge $from $in_level $in_edge $to $out_level $out_edge]
    }
    foreach edge {rise fall} {
        set lower [level $out_low $out_high [dict get $header slew_lower_threshold_pct_$edge]]
        set upper [level $out_low $out_high [dict get $header slew_upper_threshold_pct_$edge]]
        if {$edge eq "rise"} {
            lappend lines [format "meas tran slew_rise trig v(%s) val=%.6g rise=1 targ v(%s) val=%.6g rise=1" \
                $to $lower $to $upper]
        } else {
            lappend lines [format "meas tran slew_fall trig v(%s) val=%.6g fall=1 targ v(%s) val=%.6g fall=1" \
                $to $upper $to $lower]
        }
    }
    lappend lines "meas tran settle_first find v($to) at=\$&first_end"
    lappend lines "meas tran settle_last find v($to) at=\$&last_end"

    # charge of every supply source, up to the input fall and after it
    foreach pin [sources $cell] {
        set name [figure_pin $pin]
        lappend lines "meas tran charge_${name}_first integ i(v$pin) from=0 to=\$&first_end"
        lappend lines "meas tran charge_${name}_last integ i(v$pin) from=\$&first_end to=\$&stop"
    }

    # in-session verdict: every figure present and the output settled
    lassign [settled_levels $cell $corner $arc] first last
    set tolerance [format %.6g [settle_tolerance $out_low $out_high]]
    set names [arc_figure_names $cell]
    lappend lines {*}[Verdict $names [list "abs(settle_first - $first) < $tolerance" \
        "abs(settle_last - $last) < $tolerance"]]
    return "    [join $lines "\n    "]"
}

# In-session verdict of a point: it passes when every figure of NAMES is
# there and every condition holds. The figures are printed either way.
proc bulic::measure::Verdict {names conditions} {
    set lines [Found $names $conditions]
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "if found = [expr {[llength $names] + 1}]" \
        "    echo \"bulic point \$&index pass\"" \
        "else" \
        "    echo \"bulic point \$&index fail\"" \
        "end"
    return $lines
}

# Lines that leave found at one more than the count of NAMES when every
# figure is there and every condition holds
proc bulic::measure::Found {names conditions} {
    set lines {}
    lappend lines "let found = 0"
    foreach name $names {
        lappend lines "if length($name) > 0" "    let found = found + 1" "end"
    }
    set indent "    "
    set opening [list "if found = [llength $names]"]
    set closing [list "end"]
    foreach condition $conditions {
        lappend opening "${indent}if $condition"
        set closing [linsert $closing 0 "${indent}end"]
        append indent "    "
    }
    lappend lines {*}$opening "${indent}let found = found + 1" {*}$closing
    return $lines
}

proc bulic::measure::arc_figure_names {cell} {
    set names {delay_rise delay_fall slew_rise slew_fall settle_first settle_last}
    foreach pin [sources $cell] {
        lappend names charge_[figure_pin $pin]_first charge_[figure_pin $pin]_last
    }
    return $names
}

proc bulic::measure::settle_tolerance {low high} {
    variable settle_share
    return [expr {abs($high - $low) * $settle_share}]
}

# Output levels expected after the first and the second input edge
proc bulic::measure::settled_levels {cell corner arc} {
    lassign [bulic::decks::pin_swing $cell $corner [dict get $arc to]] low high
    if {[dict get $arc sense] eq "negative_unate"} {
        return [list $low $high]
    }
    return [list $high $low]
}

# Library figures of one point from its printed figures, in seconds. A
# missing figure or an unsettled output is an error, never a default.
proc bulic::measure::arc_point {cell corner arc figures} {
    foreach name [arc_figure_names $cell] {
        if {![dict exists $figures $name]} {
            bulic::fail "figure $name missing"
        }
    }
    return [edge_figures $cell $corner $arc $figures]
}

# Delays and slews of an arc point whose output settled at both ends
proc bulic::measure::edge_figures {cell corner arc figures} {
    lassign [bulic::decks::pin_swing $cell $corner [dict get $arc to]] low high
    set tolerance [settle_tolerance $low $high]
    lassign [settled_levels $cell $corner $arc] first last
    foreach name {settle_first settle_last} expected [list $first $last] {
        set value [dict get $figures $name]
        if {abs($value - $expected) >= $tolerance} {
            bulic::fail "output not settled: $name is $value V, expected $expected V"
        }
    }
    set derate [dict get $corner header slew_derate_from_library]
    foreach name {slew_rise slew_fall} {
        if {[dict get $figures $name] <= 0} {
            bulic::fail "figure $name is not positive"
        }
    }
    return [dict create \
        cell_rise       [dict get $figures delay_rise] \
        cell_fall       [dict get $figures delay_fall] \
        rise_transition [expr {[dict get $figures slew_rise] / $derate}] \
        fall_transition [expr {[dict get $figures slew_fall] / $derate}]]
}

# ---------------------------------------------------------------------------
# Input capacitance
# ---------------------------------------------------------------------------

# Charge into the pin while its own ramp runs between the capacitance
# thresholds, which are the library's slew thresholds on the pin's rail.
# The ramp of EDGE starts at START and lasts RAMP.
proc bulic::measure::capacitance_line {cell corner pin edge start ramp} {
    set header [dict get $corner header]
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    switch -- $edge {
        rise {
            set from [expr {$start + $ramp * $lower / 100.0}]
            set to [expr {$start + $ramp * $upper / 100.0}]
        }
        fall {
            set from [expr {$start + $ramp * (100.0 - $upper) / 100.0}]
            set to [expr {$start + $ramp * (100.0 - $lower) / 100.0}]
        }
        default {
            bulic::fail "edge $edge is neither rise nor fall"
        }
    }
    return [join [list \
        [format "meas tran charge_%s integ i(v%s) from=%.9e to=%.9e" $edge $pin $from $to] \
        "print charge_$edge"] \n]
}

# rise_capacitance, fall_capacitance and their mean, in farads. The source
# current is negative while it charges the pin.
proc bulic::measure::capacitance {cell corner pin figures} {
    set header [dict get $corner header]
    lassign [bulic::decks::pin_swing $cell $corner $pin] low high
    set result {}
    foreach edge {rise fall} sign {-1.0 1.0} {
        if {![dict exists $figures charge_$edge]} {
            bulic::fail "figure charge_$edge missing for pin $pin"
        }
        set span [expr {($high - $low) * ([dict get $header slew_upper_threshold_pct_$edge]
                                          - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
        set value [expr {$sign * [dict get $figures charge_$edge] / $span}]
        if {$value <= 0} {
            bulic::fail "capacitance of $pin on $edge is not positive ($value F)"
        }
        dict set result ${edge}_capacitance $value
    }
    dict set result capacitance [expr {([dict get $result rise_capacitance]
                                        + [dict get $result fall_capacitance]) / 2.0}]
    return $result
}

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

# Power pins, each with the pg_pins whose sources it pays for: itself and
# the well it biases. Grounds sit at 0 V and draw no energy.
proc bulic::measure::supplies {cell} {
    set result {}
    dict for {pin facts} [dict get $cell pg_pins] {
        if {[dict get $facts pg_type] ni {primary_power backup_power}} {
            continue
        }
        set paid [list $pin]
        if {[dict exists $facts related_bias_pin]} {
            lappend paid [dict get $facts related_bias_pin]
        }
        dict set result $pin $paid
    }
    if {$result eq {}} {
        bulic::fail "[dict get $cell name] has no power pin"
    }
    return $result
}

proc bulic::measure::sources {cell} {
    return [lsort -unique [concat {*}[dict values [supplies $cell]]]]
}

# ngspice prints vector names in lower case
proc bulic::measure::figure_pin {pin} {
    return [string tolower $pin]
}

# Power drawn from each power pin by currents CURRENTS (source pin ->
# amperes, negative while the source delivers), in watts, or the energy
# from charges in coulombs
proc bulic::measure::paid {cell corner currents} {
    set volts [bulic::decks::rail_voltages $cell $corner]
    set result {}
    dict for {pin paid} [supplies $cell] {
        set total 0.0
        foreach source $paid {
            set total [expr {$total - [dict get $volts $source] * [dict get $currents $source]}]
        }
        dict set result $pin $total
    }
    return $result
}

# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

# Every input combination, the first input slowest, each as pin -> 0 or 1
proc bulic::measure::states {cell} {
    set states {{}}
    foreach pin [dict keys [dict get $cell inputs]] {
        set grown {}
        foreach state $states {
            lappend grown [dict merge $state [dict create $pin 0]] \
                          [dict merge $state [dict create $pin 1]]
        }
        set states $grown
    }
    return $states
}

# A state as the inputs of the cell in order, so states compare as strings
proc bulic::measure::state_key {cell state} {
    set key {}
    foreach pin [dict keys [dict get $cell inputs]] {
        if {![dict exists $state $pin]} {
            bulic::fail "state $state of [dict get $cell name] leaves $pin unset"
        }
        lappend key $pin [dict get $state $pin]
    }
    return $key
}

proc bulic::measure::leakage_lines {cell index} {
    set names {}
    set lines {}
    foreach pin [sources $cell] {
        set name leak_[figure_pin $pin]
        lappend lines "let $name = v[figure_pin $pin]#branch"
        lappend names $name
    }
    lappend lines "let found = 0"
    foreach name $names {
        lappend lines "if length($name) > 0" "    let found = found + 1" "end"
    }
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "if found = [llength $names]" "    echo \"bulic point $index pass\"" "end"
    return [join $lines \n]
}

# Leakage power of each power pin at one state, in watts
proc bulic::measure::leakage {cell corner figures} {
    set currents {}
    foreach pin [sources $cell] {
        set name leak_[figure_pin $pin]
        if {![dict exists $figures $name]} {
            bulic::fail "figure $name missing"
        }
        dict set currents $pin [dict get $figures $name]
    }
    return [paid $cell $corner $currents]
}

# ---------------------------------------------------------------------------
# Internal energy
# ---------------------------------------------------------------------------

# Energy of each power pin over both windows of one point in which input
# FROM rises and then falls, with the other inputs at SIDE, as {first {PIN
# {total T leakage L}} last {...}} in joules. The first window runs from 0
# to the input fall, the second from there to the stop time. Leakage is the
# static power of the state before the input crosses its threshold, and of
# the state after it for the rest of the window. LEAKAGE maps each state
# key to its power per pin.
proc bulic::measure::Windows {cell corner from side point figures leakage} {
    set header [dict get $corner header]
    set low  [state_key $cell [dict merge $side [dict create $from 0]]]
    set high [state_key $cell [dict merge $side [dict create $from 1]]]
    foreach key [list $low $high] {
        if {![dict exists $leakage $key]} {
            bulic::fail "no leakage of state $key"
        }
    }

    set rise_start [dict get $point rise_start]
    set fall_start [dict get $point fall_start]
    set stop [dict get $point stop]
    set rise_cross [expr {$rise_start + [dict get $point rise_ramp]
                          * [dict get $header input_threshold_pct_rise] / 100.0}]
    set fall_cross [expr {$fall_start + [dict get $point fall_ramp]
                          * (100.0 - [dict get $header input_threshold_pct_fall]) / 100.0}]

    set windows [list \
        first 0.0         $rise_cross $fall_start $low  $high \
        last  $fall_start $fall_cross $stop       $high $low]
    set result {}
    foreach {window start cross end before after} $windows {
        set charges {}
        foreach pin [sources $cell] {
            set name charge_[figure_pin $pin]_$window
            if {![dict exists $figures $name]} {
                bulic::fail "figure $name missing"
            }
            dict set charges $pin [dict get $figures $name]
        }
        dict for {pin total} [paid $cell $corner $charges] {
            set static [expr {[dict get $leakage $before $pin] * ($cross - $start)
                              + [dict get $leakage $after $pin] * ($end - $cross)}]
            dict set result $window $pin [dict create total $total leakage $static]
        }
    }
    return $result
}

# Energy of each power pin over both windows of one arc point, keyed by the
# output edge of the window: {rise {PIN {total T switching S leakage L
# internal I}} fall {...}}, in joules. The switching part is C V squared of
# the load on an output rise, on the pin that charges it.
proc bulic::measure::energy {cell corner arc point figures leakage} {
    set to [dict get $arc to]
    lassign [bulic::decks::pin_swing $cell $corner $to] out_low out_high
    set charger [dict get $cell outputs $to power]
    set switching [expr {[dict get $point load] * ($out_high - $out_low) ** 2}]

    lassign [output_edges $arc] - first_edge - last_edge
    set parts [Windows $cell $corner [dict get $arc from] [dict get $arc side] $point $figures $leakage]
    set result {}
    foreach window {first last} edge [list $first_edge $last_edge] {
        dict for {pin energy} [dict get $parts $window] {
            set part [expr {$edge eq "rise" && $pin eq $charger ? $switching : 0.0}]
            dict set result $edge $pin [dict merge $energy [dict create switching $part \
                internal [expr {[dict get $energy total] - $part - [dict get $energy leakage]}]]]
        }
    }
    return $result
}

# Energy of each power pin while input PIN rises and falls with the output
# held by SIDE, keyed by the input edge, with no switching part
proc bulic::measure::hidden_energy {cell corner pin side point figures leakage} {
    set parts [Windows $cell $corner $pin $side $point $figures $leakage]
    set result {}
    foreach window {first last} edge {rise fall} {
        dict for {rail energy} [dict get $parts $window] {
            dict set result $edge $rail [dict merge $energy [dict create switching 0.0 \
                internal [expr {[dict get $energy total] - [dict get $energy leakage]}]]]
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Input power with the output held
# ---------------------------------------------------------------------------

# The output's level while PIN switches at SIDE
proc bulic::measure::held_level {cell corner pin side} {
    set output [bulic::decks::output_pin $cell]
    set function [dict get $cell outputs $output function]
    set low [bulic::cells::evaluate $function [dict merge $side [dict create $pin 0]]]
    set high [bulic::cells::evaluate $function [dict merge $side [dict create $pin 1]]]
    if {$low != $high} {
        bulic::fail "[dict get $cell name] output $output follows $pin at $side"
    }
    lassign [bulic::decks::pin_swing $cell $corner $output] out_low out_high
    return [expr {$low ? $out_high : $out_low}]
}

# The rise runs from the operating point of the state before it, as the
# arc deck starts. The fall runs in a second transient from the operating
# point of the state after the rise, not from the end of the first window.
# A node that the rise leaves floating (sndPA of lpflow_isobufsrc_8 with A
# low) settles there by leakage only, over far longer than the window, and
# in use an enable stays asserted that long.
proc bulic::measure::hidden_lines {cell corner pin side} {
    set output [bulic::decks::output_pin $cell]
    lassign [bulic::decks::pin_swing $cell $corner $output] out_low out_high
    lassign [bulic::decks::pin_swing $cell $corner $pin] in_low in_high
    set level [held_level $cell $corner $pin $side]
    set tolerance [format %.6g [settle_tolerance $out_low $out_high]]
    set glitch [format %.6g [glitch_tolerance $out_low $out_high]]

    # rise, in the transient of the arc deck
    lassign [HeldMeasures $cell $output first 0 \$&first_end first_end] names lines
    set conditions [HeldConditions first $level $glitch $tolerance]
    lappend lines "set held_first = 0" {*}[Found $names $conditions] \
        "if found = [expr {[llength $names] + 1}]" "    set held_first = 1" "end"
    foreach name $names {
        lappend lines "print $name"
    }

    # fall, from the operating point of the state after the rise
    lappend lines "" \
        "let held_wave = vector(6)" \
        "let held_wave\[0\] = 0" \
        "let held_wave\[1\] = $in_high" \
        "let held_wave\[2\] = point_fall\[k\]" \
        "let held_wave\[3\] = $in_high" \
        "let held_wave\[4\] = point_fall\[k\] + point_ramp_fall\[k\]" \
        "let held_wave\[5\] = $in_low" \
        "alter @v$pin\[pwl\] = held_wave" \
        "tran \$&step \$&stop 0 \$&step"
    lassign [HeldMeasures $cell $output last \$&first_end \$&stop last_end] names more
    lappend lines {*}$more
    set conditions [linsert [HeldConditions last $level $glitch $tolerance] 0 "\$held_first = 1"]
    lappend lines {*}[Verdict $names $conditions]
    return "    [join $lines "\n    "]"
}

# Names and lines of the held output's extremes from the start of the run
# to the end of WINDOW, its level there and the charge of every supply
# over the window
proc bulic::measure::HeldMeasures {cell output window from to end} {
    set names [list held_lowest_$window held_highest_$window settle_$window]
    set lines [list \
        "meas tran held_lowest_$window min v($output) from=0 to=$to" \
        "meas tran held_highest_$window max v($output) from=0 to=$to" \
        "meas tran settle_$window find v($output) at=\$&$end"]
    foreach source [sources $cell] {
        set name charge_[figure_pin $source]_$window
        lappend lines "meas tran $name integ i(v$source) from=$from to=$to"
        lappend names $name
    }
    return [list $names $lines]
}

proc bulic::measure::HeldConditions {window level glitch tolerance} {
    return [list "abs(held_lowest_$window - $level) < $glitch" \
        "abs(held_highest_$window - $level) < $glitch" \
        "abs(settle_$window - $level) < $tolerance"]
}

# The figures of one point, once the output is seen to hold its level
# through both runs and to have settled at the end of each window
proc bulic::measure::hidden_point {cell corner pin side figures} {
    set output [bulic::decks::output_pin $cell]
    lassign [bulic::decks::pin_swing $cell $corner $output] out_low out_high
    set level [held_level $cell $corner $pin $side]
    set glitch [glitch_tolerance $out_low $out_high]
    set settle [settle_tolerance $out_low $out_high]
    foreach name {held_lowest_first held_highest_first settle_first
                  held_lowest_last held_highest_last settle_last} \
            tolerance [list $glitch $glitch $settle $glitch $glitch $settle] {
        if {![dict exists $figures $name]} {
            bulic::fail "figure $name missing"
        }
        if {abs([dict get $figures $name] - $level) >= $tolerance} {
            bulic::fail "output reached [dict get $figures $name] V ($name) while $pin switched at $side"
        }
    }
    return $figures
}

proc bulic::measure::glitch_tolerance {low high} {
    variable glitch_share
    return [expr {abs($high - $low) * $glitch_share}]
}

# ---------------------------------------------------------------------------
# Functional run at the ends of a shifter range
# ---------------------------------------------------------------------------

# One group per end of every checked range of a shifter, with the range's
# rails at that end and every other rail at the corner. A rises and falls
# at the largest kit slew of its arc into the smallest kit load, with the
# long windows of the sizing points. The group carries the levels that X
# must reach at that end, because its measures are written before the
# cell's sizing is known. A range that the kit cell lacks gets no group,
# and its verdict says so.
proc bulic::measure::functional_groups {corner entry} {
    set cell [dict get $entry cell]
    set groups {}
    foreach range [bulic::tables::checked_ranges $cell] {
        set ends [dict get $entry kit_cell $range]
        if {[llength $ends] != 2} {
            continue
        }
        set arc [bulic::tables::capacitance_arc $cell [dict get $cell level_shifter data]]
        set record [dict get $entry arcs [bulic::tables::arc_name $arc]]
        set slew [lindex [dict get $record kit_slews] end]
        set point [dict merge [bulic::decks::sizing_timing [dict get $corner header] $slew] \
            [dict create slew $slew load [lindex [dict get $record loads] 0]]]
        foreach end {low high} volts $ends {
            set rails {}
            foreach rail [bulic::tables::range_rails $cell $range] {
                dict set rails $rail $volts
            }
            set group [dict create kind functional range $range end $end arc $arc \
                rails $rails points [list $point]]
            dict set group levels [functional_levels $cell $corner $group]
            lappend groups $group
        }
    }
    return $groups
}

# The corner as a functional point sees it, with its range's rails moved
proc bulic::measure::functional_corner {corner group} {
    dict for {rail volts} [dict get $group rails] {
        if {![dict exists $corner rails $rail]} {
            bulic::fail "corner [dict get $corner name] has no rail $rail to move"
        }
        dict set corner rails $rail $volts
    }
    return $corner
}

# X's level before A rises, after it rises and after it falls, and the
# settling tolerance, all at the point's rails
proc bulic::measure::functional_levels {cell corner group} {
    set moved [functional_corner $corner $group]
    set arc [dict get $group arc]
    lassign [bulic::decks::pin_swing $cell $moved [dict get $arc to]] low high
    lassign [settled_levels $cell $moved $arc] first last
    return [dict create start $last rise $first fall $last \
        tolerance [format %.6g [settle_tolerance $low $high]]]
}

# Hold of each stage of a functional point: from, to and X's level
proc bulic::measure::functional_stages {group} {
    set point [lindex [dict get $group points] 0]
    set levels [dict get $group levels]
    return [list \
        rise [dict get $point rise_start] [dict get $point fall_start] [dict get $levels rise] \
        fall [dict get $point fall_start] [dict get $point stop] [dict get $levels fall]]
}

# X's extremes before A rises, and after each edge of A the last time that
# X crosses the edge of its tolerance band, with X at the end of the hold.
# The window of an arc point needs the cell's sizing, which the same
# session measures, so the crossing is judged afterwards. X that stays in
# its band from that time to the next edge has no glitch there. The
# crossing is looked for only when X is both outside and inside the band
# in the hold, because a failed measure is an error line that voids the
# point and hides X's level from the verdict.
proc bulic::measure::functional_lines {group} {
    set to [dict get $group arc to]
    set point [lindex [dict get $group points] 0]
    set levels [dict get $group levels]
    set tolerance [dict get $levels tolerance]
    set last [format %.6e [expr {[dict get $point stop] - [dict get $point step]}]]

    set lines [list \
        "meas tran functional_start_lowest min v($to) from=0 to=[dict get $point rise_start]" \
        "meas tran functional_start_highest max v($to) from=0 to=[dict get $point rise_start]" \
        "meas tran functional_rise find v($to) at=[dict get $point fall_start]" \
        "meas tran functional_fall find v($to) at=$last"]
    set settles {}
    foreach {stage from until level} [functional_stages $group] {
        lappend lines \
            "let functional_error_$stage = abs(v($to) - $level)" \
            "meas tran functional_${stage}_nearest min functional_error_$stage from=$from to=$until" \
            "meas tran functional_${stage}_farthest max functional_error_$stage from=$from to=$until" \
            "if functional_${stage}_nearest < $tolerance" \
            "    if functional_${stage}_farthest > $tolerance" \
            "        meas tran functional_${stage}_settle when functional_error_$stage=$tolerance cross=LAST from=$from to=$until" \
            "    end" \
            "end"
        lappend settles functional_${stage}_settle
    }
    foreach name $settles {
        lappend lines "if length($name) > 0" "    print $name" "end"
    }
    lappend lines {*}[Verdict {functional_start_lowest functional_start_highest
        functional_rise functional_fall} {}]
    return [join $lines \n]
}

# A printed figure as a number, or an error naming it
proc bulic::measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        bulic::fail "figure $name missing"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        bulic::fail "figure $name is not a number: $value"
    }
    return $value
}

# The figures of a functional point once X is seen at its level all
# through the hold before A rises and at the end of the hold after each
# edge, with the time it last came into its band after each edge, each
# level within the settling tolerance of the output's swing at the
# point's rails
proc bulic::measure::functional_point {cell corner group figures} {
    set from [dict get $group arc from]
    set to [dict get $group arc to]
    set levels [dict get $group levels]
    set tolerance [dict get $levels tolerance]
    foreach name {functional_start_lowest functional_start_highest} {
        set value [figure $figures $name]
        if {abs($value - [dict get $levels start]) >= $tolerance} {
            bulic::fail [format "%s is %.4g V before %s rises, not within %.4g V of %.4g V" \
                $to $value $from $tolerance [dict get $levels start]]
        }
    }
    foreach {stage start until -} [functional_stages $group] {
        set level [dict get $levels $stage]
        set value [figure $figures functional_$stage]
        if {abs($value - $level) >= $tolerance} {
            bulic::fail [format "%s is %.4g V after %s %ss, not within %.4g V of %.4g V" \
                $to $value $from $stage $tolerance $level]
        }
        set settle [figure $figures functional_${stage}_settle]
        if {$settle < $start || $settle > $until} {
            bulic::fail [format "figure functional_%s_settle is %.4g s, outside the hold from %.4g s to %.4g s" \
                $stage $settle $start $until]
        }
    }
    return $figures
}

# Time from each edge of A to the end of the window that an arc point at
# the group's slew and load gives X to settle: the step rule's first window
# after the rise, and after the fall up to the last sample before the stop
proc bulic::measure::functional_windows {corner group sizing} {
    set point [lindex [dict get $group points] 0]
    set timing [bulic::decks::timing [dict get $corner header] $sizing \
        [dict get $group arc sense] [dict get $point slew] [dict get $point load]]
    return [dict create \
        rise [expr {[dict get $timing fall_start] - [dict get $timing rise_start]}] \
        fall [expr {[dict get $timing stop] - [dict get $timing step] - [dict get $timing fall_start]}]]
}

# A functional point's figures, from functional_point, once X is seen in
# its band for good within the window of an arc point after each edge of
# A. The figures gain the time X took and its window after each edge.
proc bulic::measure::functional_settled {cell corner group sizing figures} {
    set from [dict get $group arc from]
    set to [dict get $group arc to]
    set tolerance [dict get $group levels tolerance]
    set windows [functional_windows $corner $group $sizing]
    set where [bulic::tables::point_name [lindex [dict get $group points] 0]]
    foreach {stage start until level} [functional_stages $group] {
        set window [dict get $windows $stage]
        if {$start + $window >= $until} {
            bulic::fail [format "the %.4g ns window after %s %ss of an arc point at %s outlasts the run's hold of %.4g ns" \
                [expr {$window * 1e9}] $from $stage $where [expr {($until - $start) * 1e9}]]
        }
        set after [expr {[figure $figures functional_${stage}_settle] - $start}]
        if {$after >= $window} {
            bulic::fail [format "%s comes within %.4g V of %.4g V for good %.4g ns after %s %ss, past the %.4g ns window of an arc point at %s" \
                $to $tolerance $level [expr {$after * 1e9}] $from $stage [expr {$window * 1e9}] $where]
        }
        dict set figures functional_${stage}_after $after
        dict set figures functional_${stage}_window $window
    }
    return $figures
}

# Verdict of one range of a characterised cell: {pass {LOW HIGH}} when the
# kit cell gives it and its functional run passed at both ends or none is
# due, {fail REASON} when a run failed, is missing or was never judged
# against its window, and {none {}} when the cell is no shifter
proc bulic::measure::range_verdict {result range} {
    set cell [dict get $result cell]
    if {![dict exists $cell level_shifter]} {
        return {none {}}
    }
    set ends [dict get $result kit_cell $range]
    if {[llength $ends] != 2} {
        return [list fail "the kit cell gives no $range"]
    }
    if {$range ni [bulic::tables::checked_ranges $cell]} {
        return [list pass $ends]
    }
    foreach end {low high} volts $ends {
        set where "[join [bulic::tables::range_rails $cell $range] { and }] at $volts V"
        if {![dict exists $result functional [list $range $end]]} {
            return [list fail "no functional run with $where"]
        }
        lassign [dict get $result functional [list $range $end]] verdict reason
        if {$verdict ne "pass"} {
            return [list fail "functional run with $where failed: $reason"]
        }
        foreach stage {rise fall} {
            foreach part {after window} {
                if {![dict exists $reason functional_${stage}_$part]} {
                    return [list fail "functional run with $where has no functional_${stage}_$part"]
                }
            }
        }
    }
    return [list pass $ends]
}

# Slowest settling of X over both ends of a checked range, as the largest
# share of its window: {AFTER WINDOW END STAGE}, the first of equal shares
proc bulic::measure::range_slowest {result range} {
    set slowest {}
    set share -1.0
    foreach end {low high} {
        set figures [lindex [dict get $result functional [list $range $end]] 1]
        foreach stage {rise fall} {
            set after [dict get $figures functional_${stage}_after]
            set window [dict get $figures functional_${stage}_window]
            if {$after / $window > $share} {
                set share [expr {$after / $window}]
                set slowest [list $after $window $end $stage]
            }
        }
    }
    return $slowest
}

# Build lines of the ranges of a cell that is written. A range that failed
# has left the cell out, so it cannot be here.
proc bulic::measure::range_lines {name corner variant result} {
    set cell [dict get $result cell]
    set lines {}
    foreach range {input_voltage_range output_voltage_range} {
        lassign [range_verdict $result $range] verdict value
        switch -- $verdict {
            pass {
                set line [format "%-28s %s %s V to %s V" $name $range {*}$value]
                if {$range ni [bulic::tables::checked_ranges $cell]} {
                    append line ", as the kit cell gives it, no functional run due"
                } else {
                    lassign [range_slowest $result $range] after window end stage
                    set volts [lindex $value [expr {$end eq "low" ? 0 : 1}]]
                    append line [format ", functional run passed at both ends, slowest X settles\
                        %.3g ns into its %.3g ns window (%s at %s V, after %s %ss)" \
                        [expr {$after * 1e9}] [expr {$window * 1e9}] \
                        [join [bulic::tables::range_rails $cell $range] { and }] $volts \
                        [dict get $cell level_shifter data] $stage]
                }
                lappend lines $line
            }
            fail {
                bulic::fail "$range of $name at [dict get $corner name] ($variant) failed,\
                    so the cell cannot be written: $value"
            }
        }
    }
    return $lines
}
