# ---------------------------------------------------------------------------
# measure.tcl : threshold crossings, slews and pin charge
# ---------------------------------------------------------------------------

namespace eval bulic::measure {
    # settled output within this share of its swing
    variable settle_share 0.01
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

    # in-session verdict: every figure present and the output settled
    lassign [settled_levels $cell $corner $arc] first last
    set tolerance [format %.6g [settle_tolerance $out_low $out_high]]
    lappend lines "let found = 0"
    foreach name [arc_figure_names] {
        lappend lines "if length($name) > 0" "    let found = found + 1" "end"
    }
    lappend lines "if found = [llength [arc_figure_names]]" \
        "    if abs(settle_first - $first) < $tolerance" \
        "        if abs(settle_last - $last) < $tolerance" \
        "            let found = found + 1" \
        "        end" \
        "    end" \
        "end"
    foreach name [arc_figure_names] {
        lappend lines "print $name"
    }
    lappend lines "if found = [expr {[llength [arc_figure_names]] + 1}]" \
        "    echo \"bulic point \$&index pass\"" \
        "else" \
        "    echo \"bulic point \$&index fail\"" \
        "end"
    return "    [join $lines "\n    "]"
}

proc bulic::measure::arc_figure_names {} {
    return {delay_rise delay_fall slew_rise slew_fall settle_first settle_last}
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
    set header [dict get $corner header]
    foreach name [arc_figure_names] {
        if {![dict exists $figures $name]} {
            bulic::fail "figure $name missing"
        }
    }
    lassign [bulic::decks::pin_swing $cell $corner [dict get $arc to]] low high
    set tolerance [settle_tolerance $low $high]
    lassign [settled_levels $cell $corner $arc] first last
    foreach name {settle_first settle_last} expected [list $first $last] {
        set value [dict get $figures $name]
        if {abs($value - $expected) >= $tolerance} {
            bulic::fail "output not settled: $name is $value V, expected $expected V"
        }
    }
    set derate [dict get $header slew_derate_from_library]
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
