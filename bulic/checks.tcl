# ---------------------------------------------------------------------------
# checks.tcl : direct runs of energy, leakage and pin capacitance
# ---------------------------------------------------------------------------

namespace eval bulic::checks {
    # Every cell draws its points from this seed, so a point does not move
    # when another cell or library is added.
    variable seed 48271

    # Bound of each kind: percent of the direct value and the floor in SI
    # units, whichever is larger
    variable bounds {
        energy          {8.0  2e-15}
        {energy sum}    {8.0  2e-15}
        {hidden energy} {8.0  2e-15}
        leakage         {15.0 5e-12}
        {cell leakage}  {15.0 5e-12}
        capacitance     {3.0  5e-17}
    }

    # printed unit, its size in SI and the digits after the point, or g for
    # four significant digits, because leakage spans six decades
    variable units {
        energy          {fJ 1e-15 2}
        {energy sum}    {fJ 1e-15 2}
        {hidden energy} {fJ 1e-15 2}
        leakage         {pW 1e-12 g}
        {cell leakage}  {pW 1e-12 g}
        capacitance     {fF 1e-15 4}
    }

    # A draw keeps this share of its interval away from both ends and from
    # the midpoint, where the characterisation has simulated.
    variable draw_margin 0.1

    # The point in the last interval of both axes lies at least this share
    # into each of them, so it weighs the table's corner value by 0.56 or
    # more, and a doubled corner moves the library's value that far.
    variable corner_share 0.75

    # Edge window and step
    variable settle_share   0.005

    # a held output may glitch by this share of its swing while an input
    # couples into it, as long as it is back within the settling share
    variable glitch_share   0.1
    variable lead_time      50e-12
    variable settle_gain    2.0
    variable settle_slews   8.0
    variable steps_per_edge 25.0

    # Capacitance runs stop just past the ramp
    variable charge_steps 100.0
    variable charge_tail  0.05

    variable power_types {primary_power backup_power}
    variable well_types  {nwell pwell}
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# bin/bulic check direct [--set NAME] [--corner CORNERS] [--cells CELLS]
# [--report FILE]. Returns 1 when a figure failed. --corner and --cells
# narrow the set, and a named cell that a library lacks fails there.
proc bulic::checks::direct {args} {
    set usage "check direct takes --set NAME, --corner CORNERS, --cells CELLS and --report FILE"
    set options [dict create set ci corner "" cells "" report ""]
    if {[llength $args] % 2} {
        bulic::fail $usage
    }
    foreach {name value} $args {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $options $key] || $value eq ""} {
            bulic::fail "$usage, not $name"
        }
        dict set options $key $value
    }
    foreach key {corner cells} label {corners cells} {
        set names [dict get $options $key]
        if {[catch {llength $names}]} {
            bulic::fail "check direct: $label '$names' is no list"
        }
        foreach name [lsort $names] next [lrange [lsort $names] 1 end] {
            if {$name eq $next} {
                bulic::fail "check direct: $label names $name twice"
            }
        }
    }
    # every library of every group must be there before any is read
    set paths [concat {*}[bulic::inputs::built_libraries [dict get $options set] \
        [dict get $options corner] [dict get $options cells]]]
    set jobs {}
    foreach {corner_name variant path cells} $paths {
        set job [dict create corner [bulic::tables::corner $corner_name $cells] variant $variant \
            path $path library [bulic::report::library $path]]
        if {[dict get $options cells] ne ""} {
            dict set job cells $cells
        }
        lappend jobs $job
    }

    set figures [run $jobs]
    lassign [summary $figures] text failed
    puts $text
    if {[dict get $options report] ne ""} {
        set command [bulic::inputs::check_command direct $options {corner cells report}]
        bulic::write [dict get $options report] \
            [report_text $figures $jobs $command [bulic::commit] [dict get $options set]]
    }
    return [expr {$failed > 0}]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# JOBS is a list of dicts {corner variant path library}, each with cells
# when only those are judged. Every cell judged is one ngspice session, and
# all sessions share one pool. Returns the judged figures.
proc bulic::checks::run {jobs} {
    set plans {}
    set decks {}
    set labels {}
    foreach job $jobs {
        set corner [dict get $job corner]
        set variant [dict get $job variant]
        set library [dict get $job library]
        set cell_names [dict get $library cells]
        if {[dict exists $job cells]} {
            set cell_names [dict get $job cells]
        }
        foreach cell_name $cell_names {
            set tag "[dict get $corner name].$variant.$cell_name.direct"
            if {$cell_name ni [dict get $library cells]} {
                dict set plans $tag [dict create cell $cell_name corner [dict get $corner name] \
                    variant $variant problem "the library has no cell $cell_name" points {}]
                continue
            }
            set plan [plan $library $cell_name $corner $variant]
            dict set plans $tag $plan
            if {[dict get $plan problem] eq ""} {
                dict set decks $tag [dict get $plan deck]
                dict set labels $tag "$cell_name, direct, [dict get $corner name] $variant"
            }
        }
    }

    set results [bulic::ngspice::run_all $decks $labels]
    set figures {}
    dict for {tag plan} $plans {
        set result {}
        if {[dict exists $results $tag]} {
            set result [dict get $results $tag]
        }
        foreach figure [figures $plan $result] {
            lappend figures [judge $figure]
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Cell facts from the library judged
# ---------------------------------------------------------------------------

# Rails, inputs and output of a cell as its library gives them. Every
# voltage comes from the library's voltage_map through the pg_pin's
# voltage_name, and every signal swing from the pin's related pins.
proc bulic::checks::electrical {library cell_name} {
    variable power_types
    variable well_types
    set facts [dict get $library facts $cell_name]
    set map [dict get $library voltage_map]

    set rails [dict create]
    dict for {pin pg} [dict get $facts pg_pins] {
        set name [dict get $pg voltage_name]
        if {![dict exists $map $name]} {
            bulic::fail "pg_pin $pin has voltage_name $name, which the library has no voltage_map for"
        }
        dict set rails $pin [dict create voltage [dict get $map $name] type [dict get $pg pg_type] \
            bias [dict get $pg related_bias_pin]]
    }
    set powers {}
    dict for {pin rail} $rails {
        if {[dict get $rail type] ni $power_types} {
            continue
        }
        set bias [dict get $rail bias]
        if {$bias ne ""} {
            if {![dict exists $rails $bias] || [dict get $rails $bias type] ni $well_types} {
                bulic::fail "power pin $pin has related_bias_pin $bias, which is no nwell or pwell pg_pin"
            }
        }
        lappend powers $pin
    }
    if {$powers eq {}} {
        bulic::fail "the cell has no primary_power or backup_power pg_pin"
    }

    set inputs [dict create]
    set outputs [dict create]
    dict for {pin pin_facts} [dict get $facts pins] {
        set swing {}
        foreach name {related_ground_pin related_power_pin} {
            set rail [dict get $pin_facts $name]
            if {$rail eq ""} {
                bulic::fail "pin $pin has no $name"
            }
            if {![dict exists $rails $rail]} {
                bulic::fail "pin $pin has $name $rail, which is no pg_pin of the cell"
            }
            lappend swing [dict get $rails $rail voltage]
        }
        lassign $swing low high
        if {$high <= $low} {
            bulic::fail "pin $pin swings from $low V to $high V"
        }
        set entry [dict create low $low high $high power [dict get $pin_facts related_power_pin]]
        switch -- [dict get $pin_facts direction] {
            input   { dict set inputs $pin $entry }
            output  { dict set outputs $pin $entry }
            default { bulic::fail "pin $pin has direction [dict get $pin_facts direction]" }
        }
    }
    if {[dict size $inputs] == 0} {
        bulic::fail "the cell has no input pin"
    }
    if {[dict size $outputs] != 1} {
        bulic::fail "the cell has [dict size $outputs] output pins, and the deck loads exactly one"
    }
    set output [lindex [dict keys $outputs] 0]
    set output_power [dict get $outputs $output power]
    if {$output_power ni $powers} {
        bulic::fail "output $output has related_power_pin $output_power, which is no power pin"
    }
    return [dict create rails $rails powers $powers inputs $inputs output $output \
        output_swing [dict get $outputs $output]]
}

# Levels set by a `when`: an & of pin names, each with an optional !. A
# name that is no input, or that is named twice, fails.
proc bulic::checks::when_levels {when inputs} {
    set levels [dict create]
    if {[string trim $when] eq ""} {
        return $levels
    }
    foreach literal [split $when &] {
        set literal [string trim $literal]
        if {![regexp {^(!?)\s*([A-Za-z_][A-Za-z0-9_]*)$} $literal -> negated pin]} {
            bulic::fail "when \"$when\" is not an & of pin names, each with an optional !"
        }
        if {![dict exists $inputs $pin]} {
            bulic::fail "when \"$when\" names $pin, which is no input of the cell"
        }
        if {[dict exists $levels $pin]} {
            bulic::fail "when \"$when\" names $pin twice"
        }
        dict set levels $pin [expr {$negated eq "" ? 1 : 0}]
    }
    return $levels
}

# Level of every input, in the library's input order. Fails, naming them,
# when LEVELS leaves inputs unset.
proc bulic::checks::full_state {levels inputs what} {
    set unset {}
    set state {}
    foreach pin [dict keys $inputs] {
        if {![dict exists $levels $pin]} {
            lappend unset $pin
        } else {
            lappend state $pin [dict get $levels $pin]
        }
    }
    if {$unset ne {}} {
        bulic::fail "$what leaves [join $unset { and }] unset"
    }
    return $state
}

# Every combination of the input levels, the first input slowest, each as
# a pin level list in the library's input order
proc bulic::checks::all_states {inputs} {
    set states {{}}
    foreach pin [dict keys $inputs] {
        set grown {}
        foreach state $states {
            lappend grown [concat $state [list $pin 0]] [concat $state [list $pin 1]]
        }
        set states $grown
    }
    return $states
}

proc bulic::checks::state_name {state} {
    set parts {}
    foreach {pin level} $state {
        lappend parts [expr {$level ? $pin : "!$pin"}]
    }
    return [join $parts &]
}

# " when STATE", or nothing for the state of no other input
proc bulic::checks::WhenPart {state} {
    if {$state eq {}} {
        return ""
    }
    return " when [state_name $state]"
}

# ---------------------------------------------------------------------------
# Liberty functions
# ---------------------------------------------------------------------------

# Value, 0 or 1, of a Liberty function with its pins at LEVELS. Inversion
# binds first, then ^, then &, then | and +, each from the left, which is
# the order of the Liberty reference manual and of OpenSTA. A function that
# does not parse, or that names a pin LEVELS does not hold, fails.
proc bulic::checks::function_value {function levels} {
    set tokens [FunctionTokens $function]
    set position 0
    set value [Either $function $tokens position $levels]
    if {$position < [llength $tokens]} {
        bulic::fail "function \"$function\" has '[lindex $tokens $position]' where an operator or its end belongs"
    }
    return $value
}

proc bulic::checks::FunctionTokens {function} {
    set tokens {}
    set rest $function
    while {[string trim $rest] ne ""} {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[&|+!^()])(.*)$} $rest -> token rest]} {
            bulic::fail "function \"$function\" holds '[string trim $rest]', which is no pin name,\
                constant or operator"
        }
        lappend tokens $token
    }
    return $tokens
}

# | and +
proc bulic::checks::Either {function tokens position_name levels} {
    upvar 1 $position_name position
    set value [Both $function $tokens position $levels]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set value [expr {[Both $function $tokens position $levels] | $value}]
    }
    return $value
}

# &
proc bulic::checks::Both {function tokens position_name levels} {
    upvar 1 $position_name position
    set value [Differ $function $tokens position $levels]
    while {[lindex $tokens $position] eq "&"} {
        incr position
        set value [expr {[Differ $function $tokens position $levels] & $value}]
    }
    return $value
}

# ^
proc bulic::checks::Differ {function tokens position_name levels} {
    upvar 1 $position_name position
    set value [Term $function $tokens position $levels]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set value [expr {[Term $function $tokens position $levels] ^ $value}]
    }
    return $value
}

# !, parentheses, pin names and constants
proc bulic::checks::Term {function tokens position_name levels} {
    upvar 1 $position_name position
    set token [lindex $tokens $position]
    incr position
    switch -regexp -- $token {
        {^!$} {
            return [expr {![Term $function $tokens position $levels]}]
        }
        {^\($} {
            set value [Either $function $tokens position $levels]
            if {[lindex $tokens $position] ne ")"} {
                bulic::fail "function \"$function\" opens a parenthesis that it does not close"
            }
            incr position
            return $value
        }
        {^[01]$} {
            return $token
        }
        {^[A-Za-z_]} {
            if {![dict exists $levels $token]} {
                bulic::fail "function \"$function\" names $token, which is no input of the cell"
            }
            return [expr {[dict get $levels $token] ? 1 : 0}]
        }
        {^$} {
            bulic::fail "function \"$function\" ends where a pin name, a constant or ( belongs"
        }
        default {
            bulic::fail "function \"$function\" has '$token' where a pin name, a constant or ( belongs"
        }
    }
}

# For every input pin, the states of the other inputs in which FUNCTION
# does not depend on the pin, each as a pin level list in input order
proc bulic::checks::ignored_states {function inputs} {
    set result [dict create]
    foreach pin [dict keys $inputs] {
        set states {}
        foreach state [all_states [dict remove $inputs $pin]] {
            set values [lmap level {0 1} {function_value $function [dict replace $state $pin $level]}]
            if {[lindex $values 0] == [lindex $values 1]} {
                lappend states $state
            }
        }
        dict set result $pin $states
    }
    return $result
}

# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

# Fraction into an interval, never near its ends or its midpoint
proc bulic::checks::Fraction {} {
    variable draw_margin
    set fraction [expr {$draw_margin + rand() * (1.0 - 4.0 * $draw_margin)}]
    if {$fraction >= 0.5 - $draw_margin} {
        set fraction [expr {$fraction + 2.0 * $draw_margin}]
    }
    return $fraction
}

# A value strictly inside a randomly chosen interval of INDEX among those
# of PART: all, the lower or the upper half of the intervals (one interval
# is both), or last, the last interval from corner_share of it on
proc bulic::checks::draw {index {part all}} {
    variable draw_margin
    variable corner_share
    set count [expr {[llength $index] - 1}]
    if {$count < 1} {
        bulic::fail "an index of [llength $index] values has no interval to draw from"
    }
    switch -- $part {
        all     { set range [list 0 [expr {$count - 1}]] }
        lower   { set range [list 0 [expr {($count - 1) / 2}]] }
        upper   { set range [list [expr {$count / 2}] [expr {$count - 1}]] }
        last    { set range [list [expr {$count - 1}] [expr {$count - 1}]] }
        default { bulic::fail "no part $part of an index to draw from" }
    }
    lassign $range first last
    set lower [expr {$first + int(rand() * ($last - $first + 1))}]
    if {$part eq "last"} {
        set fraction [expr {$corner_share + rand() * (1.0 - $draw_margin - $corner_share)}]
    } else {
        set fraction [Fraction]
    }
    set low [lindex $index $lower]
    set high [lindex $index $lower+1]
    return [expr {$low + $fraction * ($high - $low)}]
}

# Points of one table in library units, {x y} each, or {x} on a table of
# one index. One point is drawn in each pair of halves of the two axes, the
# last of them in the last interval of both, so a changed corner value
# moves the library's value there by at least corner_share squared of the
# change. Every table of one arc, or of one input pin and state, takes the
# points of one such draw.
proc bulic::checks::table_points {index_1 {index_2 {}}} {
    set points {}
    foreach parts {{lower lower} {lower upper} {upper lower} {last last}} {
        lassign $parts first second
        set point [list [draw $index_1 $first]]
        if {$index_2 ne {}} {
            lappend point [draw $index_2 $second]
        }
        lappend points $point
    }
    return $points
}

# Why POINTS do not spread over a table on INDEX_1 and INDEX_2, or "" when
# they do: four or more, each strictly inside an interval of each axis and
# off its midpoint by the draw margin, and one in the last interval of
# each axis
proc bulic::checks::spread {points index_1 {index_2 {}}} {
    variable draw_margin
    if {[llength $points] < 4} {
        return "[llength $points] points, not four or more"
    }
    set axes [list index_1 $index_1]
    if {$index_2 ne {}} {
        lappend axes index_2 $index_2
    }
    set position 0
    foreach {name index} $axes {
        set last 0
        foreach point $points {
            set value [lindex $point $position]
            if {[llength $index] < 2 || $value <= [lindex $index 0] || $value >= [lindex $index end]} {
                return "$name value [format %.6g $value] is not inside the table"
            }
            lassign [bulic::tables::bracket $index $value] lower fraction
            set slack [expr {$draw_margin - 1e-9}]
            if {$fraction < $slack || $fraction > 1.0 - $slack || abs($fraction - 0.5) < $slack} {
                return "$name value [format %.6g $value] lies within [format %.3g $draw_margin] of its\
                    interval's end or midpoint"
            }
            if {$lower == [llength $index] - 2} {
                set last 1
            }
        }
        if {!$last} {
            return "no point lies in the last interval of $name"
        }
        incr position
    }
    return ""
}

# Points of one arc in library units: those of its cell_rise table, and on
# a level shifter one more at the last load with a drawn slew, where C V
# squared dominates the supply energy. Returns both lists.
proc bulic::checks::arc_points {table level_shifter} {
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set drawn [table_points $index_1 $index_2]
    set extra {}
    if {$level_shifter} {
        lappend extra [list [draw $index_1] [lindex $index_2 end]]
    }
    return [list $drawn $extra]
}

# Why the points drawn for an arc do not spread over one of its power
# tables, TABLES being {RAIL {GROUP TABLE ...} ...}, or "" when they do
proc bulic::checks::Misfit {tables points} {
    dict for {rail groups} $tables {
        dict for {group table} $groups {
            set reason [spread $points [dict get $table index_1] [dict get $table index_2]]
            if {$reason ne ""} {
                return "the points drawn from cell_rise do not spread over $group of $rail: $reason"
            }
        }
    }
    return ""
}

proc bulic::checks::point_name {slew load} {
    return [format "slew %.4g ns load %.4g fF" [expr {$slew * 1e9}] [expr {$load * 1e15}]]
}

# Value of a table of one index at X: linear between the two index values
# around X and extrapolated linearly past either end, as OpenSTA does
proc bulic::checks::along {index values x} {
    if {[llength $values] != [llength $index]} {
        bulic::fail "a table has [llength $values] values for [llength $index] index values"
    }
    lassign [bulic::tables::bracket $index $x] lower fraction
    set first [lindex $values $lower]
    set second [lindex $values $lower+1]
    return [expr {$first + $fraction * ($second - $first)}]
}

# Full ramp of an input edge whose library slew is SLEW
proc bulic::checks::ramp {header slew edge} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    return [expr {$slew * [dict get $header slew_derate_from_library] / (($upper - $lower) / 100.0)}]
}

# Time at which an input ramp of EDGE that starts with TIMING crosses the
# input threshold of that edge
proc bulic::checks::crossing {header timing edge ramp} {
    set share [expr {[dict get $header input_threshold_pct_$edge] / 100.0}]
    if {$edge eq "fall"} {
        set share [expr {1.0 - $share}]
    }
    return [expr {[dict get $timing start] + $share * $ramp}]
}

# Stop time and maximum step of an edge at one point. The delay and
# transition of the library judged only size the window; an output that has
# not settled by its end fails the run.
proc bulic::checks::edge_timing {library arc slew load ramp} {
    variable lead_time
    variable settle_gain
    variable settle_slews
    variable steps_per_edge
    set x [expr {$slew / [dict get $library time]}]
    set y [expr {$load / [dict get $library load]}]
    foreach what {delay transition} groups {{cell_rise cell_fall} {rise_transition fall_transition}} {
        set values {}
        foreach group $groups {
            if {[dict exists $arc tables $group]} {
                set table [dict get $arc tables $group]
                lappend values [expr {[dict get $library time] * [bulic::tables::interpolate \
                    [dict get $table index_1] [dict get $table index_2] [dict get $table values] $x $y]}]
            }
        }
        if {$values eq {}} {
            bulic::fail "the arc has no [join $groups { or }] table to size its window"
        }
        set $what $values
    }
    set longest [expr {max(0.0, [tcl::mathfunc::max {*}$delay])
                       + $settle_slews * [tcl::mathfunc::max {*}$transition]}]
    foreach value $transition {
        if {$value <= 0} {
            bulic::fail "the library's transition at the point is [format %.4g $value] s, not positive"
        }
    }
    set shortest [tcl::mathfunc::min $ramp {*}$transition]
    return [dict create start $lead_time \
        stop [expr {$lead_time + $ramp + $settle_gain * $longest}] \
        step [expr {$shortest / $steps_per_edge}]]
}

# ---------------------------------------------------------------------------
# Plan of one cell
# ---------------------------------------------------------------------------

# Everything the check of one cell needs: the deck, its points and the
# figures to judge. A cell whose library facts or netlist cannot be used
# gets a problem instead, which fails every figure of the cell.
proc bulic::checks::plan {library cell_name corner variant} {
    variable seed
    set plan [dict create cell $cell_name corner [dict get $corner name] variant $variant \
        problem "" points {}]
    set facts [dict get $library facts $cell_name]
    if {[catch {electrical $library $cell_name} electrical]} {
        dict set plan problem $electrical
        return $plan
    }
    dict set plan electrical $electrical
    set inputs [dict get $electrical inputs]
    set header [dict get $library header]
    expr {srand($seed)}

    # leakage
    lassign [leakage_specs $library $facts $electrical] specs states

    # energy of every arc
    set edges {}
    set capacitance_points {}
    if {[dict get $facts arcs] eq {}} {
        lappend specs [dict create kind energy item "cell" library "" problem "the cell has no timing arc"]
    }
    set used_powers {}
    foreach arc [dict get $facts arcs] {
        set from [dict get $arc related_pin]
        set to [dict get $arc pin]
        set when [dict get $arc when]
        set arc_item "$from to $to"
        if {[catch {
            if {![dict exists $inputs $from]} {
                bulic::fail "related_pin $from is no input"
            }
            if {$to ne [dict get $electrical output]} {
                bulic::fail "pin $to is not the output"
            }
            set levels [when_levels $when $inputs]
            if {[dict exists $levels $from]} {
                bulic::fail "when \"$when\" sets the related pin $from"
            }
            dict set levels $from 0
            set before_rise [full_state $levels $inputs "when \"$when\" of $arc_item"]
            dict set levels $from 1
            set before_fall [full_state $levels $inputs "when \"$when\" of $arc_item"]
            if {![dict exists $arc tables cell_rise]} {
                bulic::fail "the arc has no cell_rise table to draw points from"
            }
            lassign [arc_points [dict get $arc tables cell_rise] [dict get $facts level_shifter]] drawn extra
        } message]} {
            lappend specs [dict create kind energy item $arc_item library "" problem $message]
            if {![dict exists $capacitance_points $from]} {
                dict set capacitance_points $from [dict create problem "arc $arc_item fails: $message"]
            }
            continue
        }

        # library tables of each power pin
        set tables [dict create]
        foreach power [dict get $facts powers] {
            if {[dict get $power related_pin] eq $from && [dict get $power pin] eq $to
                    && [dict get $power when] eq $when} {
                dict set tables [dict get $power related_pg_pin] [dict get $power tables]
                lappend used_powers $power
            }
        }
        set pairs [concat $drawn $extra]
        set misfit [Misfit $tables $drawn]
        if {$misfit ne ""} {
            lappend specs [dict create kind energy item $arc_item library "" problem $misfit]
            set pairs {}
        }

        foreach pair $pairs {
            lassign $pair x y
            set slew [expr {$x * [dict get $library time]}]
            set load [expr {$y * [dict get $library load]}]
            set where [point_name $slew $load]
            set pair_edges {}
            foreach edge {rise fall} before [list $before_rise $before_fall] \
                    after [list $before_fall $before_rise] {
                set ramp [ramp $header $slew $edge]
                if {[catch {edge_timing $library $arc $slew $load $ramp} timing]} {
                    foreach rail [dict get $electrical powers] {
                        lappend specs [dict create kind energy item "$from $edge $to $rail $where" \
                            library "" problem $timing]
                    }
                    continue
                }
                set point [dict merge $timing [dict create kind edge pin $from edge $edge \
                    before $before after $after slew $slew load $load ramp $ramp \
                    cross [crossing $header $timing $edge $ramp]]]
                dict set states $before 1
                dict set states $after 1
                lappend pair_edges [llength $edges]
                lappend edges $point
                foreach rail [dict get $electrical powers] {
                    lappend specs [dict create kind energy item "$from $edge $to $rail $where" \
                        edge [expr {[llength $edges] - 1}] rail $rail x $x y $y library "" \
                        tables [expr {[dict exists $tables $rail] ? [dict get $tables $rail] : ""}]]
                }
            }
            set spec [dict create kind {energy sum} item "$from to $to $where" x $x y $y library ""]
            if {[llength $pair_edges] != 2} {
                dict set spec problem "an edge of the point could not be planned"
            } else {
                dict set spec edges $pair_edges
                dict set spec tables $tables
            }
            lappend specs $spec
        }
        if {![dict exists $capacitance_points $from]
                || [dict exists $capacitance_points $from problem]} {
            set places [lmap pair $drawn {
                lassign $pair x y
                list [expr {$x * [dict get $library time]}] [expr {$y * [dict get $library load]}]
            }]
            dict set capacitance_points $from [dict create drawn $places \
                levels [dict remove [when_levels $when $inputs] $from]]
            if {[catch {
                set kit_cell [bulic::kit::cell [dict get $corner libfile] [bulic::cells::subckt $cell_name]]
                bulic::tables::capacitance_condition $corner $kit_cell [dict create from $from to $to]
            } condition]} {
                dict set capacitance_points $from [dict create problem \
                    "the point where the scalar capacitance of $from is taken is not known: $condition"]
            } else {
                dict set capacitance_points $from defining $condition
            }
        }
    }
    foreach power [dict get $facts powers] {
        if {$power ni $used_powers} {
            lappend specs [dict create kind energy \
                item "[dict get $power related_pin] to [dict get $power pin] [dict get $power related_pg_pin]" \
                library "" problem "internal_power with when \"[dict get $power when]\" matches no timing arc"]
        }
    }

    # input capacitance
    lassign [capacitance_specs $library $facts $electrical $capacitance_points] capacitance charges
    lappend specs {*}$capacitance

    # input power with the output held
    lassign [hidden_specs $library $facts $electrical] hidden runs
    lappend specs {*}$hidden
    foreach run $runs {
        dict set states [dict get $run before] 1
        dict set states [dict get $run after] 1
    }

    # deck points: operating points, edges, capacitance edges, input runs
    set points {}
    set op_index {}
    foreach state [dict keys $states] {
        dict set op_index $state [llength $points]
        lappend points [dict create kind op state $state]
    }
    set edge_index {}
    foreach point $edges {
        lappend edge_index [llength $points]
        lappend points $point
    }
    set charge_index {}
    foreach point $charges {
        dict set charge_index "[dict get $point pin] [dict get $point edge] [dict get $point tag]" \
            [llength $points]
        lappend points $point
    }
    set hidden_index {}
    foreach point $runs {
        lappend hidden_index [llength $points]
        lappend points $point
    }
    dict set plan points $points
    dict set plan op_index $op_index
    dict set plan edge_index $edge_index
    dict set plan charge_index $charge_index
    dict set plan hidden_index $hidden_index
    dict set plan specs $specs
    dict set plan scales [dict create time [dict get $library time] load [dict get $library load] \
        energy [dict get $library energy]]

    if {[catch {deck $plan $electrical $corner $variant} deck]} {
        dict set plan problem $deck
        return $plan
    }
    dict set plan deck $deck
    return $plan
}

# Leakage and cell leakage figures of a cell, and the states whose
# operating points they need
proc bulic::checks::leakage_specs {library facts electrical} {
    set inputs [dict get $electrical inputs]
    set specs {}
    set states {}
    set leakage_states {}
    set leakage_problem ""
    set written {}
    foreach group [dict get $facts leakage] {
        set when [dict get $group when]
        set rail [dict get $group related_pg_pin]
        set spec [dict create kind leakage item "[expr {$when eq "" ? "(no when)" : $when}] $rail" \
            library [expr {[dict get $group value] * [dict get $library leakage]}]]
        if {[catch {
            if {$rail ni [dict get $electrical powers]} {
                bulic::fail "related_pg_pin $rail is no power pin"
            }
            full_state [when_levels $when $inputs] $inputs "when \"$when\""
        } state]} {
            dict set spec problem $state
            set leakage_problem "a leakage_power group fails: $state"
        } elseif {[dict exists $written [list $state $rail]]} {
            dict set spec problem "a second group for [state_name $state] on $rail"
            set leakage_problem "a leakage_power group is given twice"
        } else {
            dict set spec state $state
            dict set spec rail $rail
            dict set written [list $state $rail] 1
        }
        lappend specs $spec
    }

    # every input state on every power pin must have its group, and the
    # cell's mean is over all of them
    foreach state [all_states $inputs] {
        dict set states $state 1
        lappend leakage_states $state
        if {[dict get $facts leakage] eq {}} {
            continue
        }
        foreach rail [dict get $electrical powers] {
            if {![dict exists $written [list $state $rail]]} {
                set problem "the library has no leakage_power group for [state_name $state] on $rail"
                lappend specs [dict create kind leakage item "[state_name $state] $rail" library "" \
                    problem $problem]
                if {$leakage_problem eq ""} {
                    set leakage_problem $problem
                }
            }
        }
    }
    if {[dict get $facts leakage] eq {}} {
        lappend specs [dict create kind leakage item "cell" library "" \
            problem "the library has no leakage_power group"]
        set leakage_problem "the library has no leakage_power group"
    }
    set spec [dict create kind {cell leakage} item "mean of [llength $leakage_states] states" library ""]
    if {[dict get $facts cell_leakage_power] eq ""} {
        dict set spec problem "the library has no cell_leakage_power"
    } else {
        dict set spec library [expr {[dict get $facts cell_leakage_power] * [dict get $library leakage]}]
        if {$leakage_problem ne ""} {
            dict set spec problem $leakage_problem
        } else {
            dict set spec states $leakage_states
        }
    }
    lappend specs $spec
    return [list $specs $states]
}

# Capacitance figures of every input pin and the rise and fall runs they
# need. POINTS maps a pin to the points drawn for the first arc from it,
# each {slew load}, the side levels of that arc and the point where the
# scalars are taken, or to the problem of that arc.
proc bulic::checks::capacitance_specs {library facts electrical points} {
    variable lead_time
    set inputs [dict get $electrical inputs]
    set header [dict get $library header]
    set specs {}
    set charges {}
    foreach pin [dict keys $inputs] {
        set names {rise_capacitance_range fall_capacitance_range rise_capacitance fall_capacitance capacitance}
        if {![dict exists $points $pin] || [dict exists $points $pin problem]} {
            set problem "no timing arc starts at $pin"
            if {[dict exists $points $pin problem]} {
                set problem [dict get $points $pin problem]
            }
            foreach name $names {
                lappend specs [dict create kind capacitance item "$pin $name" library "" problem $problem]
            }
            continue
        }
        set point [dict get $points $pin]
        set places {}
        set tag 0
        foreach place [dict get $point drawn] {
            lappend places [incr tag] $place
        }
        lappend places defining [dict get $point defining]
        set levels [dict get $point levels]
        foreach {tag place} $places {
            lassign $place slew load
            foreach edge {rise fall} {
                dict set levels $pin [expr {$edge eq "rise" ? 0 : 1}]
                lappend charges [dict create kind charge pin $pin edge $edge tag $tag \
                    before [full_state $levels $inputs "the side state of $pin"] \
                    slew $slew load $load start $lead_time header $header \
                    ramp [ramp $header $slew $edge]]
            }
        }

        # ranges at the drawn points; scalars where they are taken, and as
        # notes at the drawn points
        set defining [point_name {*}[dict get $point defining]]
        set pin_facts [dict get $facts pins $pin]
        foreach name $names {
            if {![dict exists $pin_facts $name]} {
                lappend specs [dict create kind capacitance item "$pin $name" library "" \
                    problem "pin $pin has no $name"]
                continue
            }
            set values [lmap value [dict get $pin_facts $name] {expr {$value * [dict get $library load]}}]
            set shown $name
            if {[string match *_range $name]} {
                set shown "$name [Show capacitance [lindex $values 0]] to [Show capacitance [lindex $values 1]]"
            } else {
                lappend specs [dict create kind capacitance item "$pin $name where taken, $defining" \
                    pin $pin name $name library $values tag defining]
            }
            foreach {tag place} [lrange $places 0 end-2] {
                set spec [dict create kind capacitance item "$pin $shown [point_name {*}$place]" pin $pin \
                    name $name library "" tag $tag]
                if {[string match *_range $name]} {
                    lappend specs [dict replace $spec range $values]
                } else {
                    lappend specs [dict replace $spec library $values judged 0]
                }
            }
        }
    }
    return [list $specs $charges]
}

# Input power figures of a cell. The input-pin groups of each pin and
# state of the other inputs get rising and falling runs of the pin at the
# slews drawn from their index_1, with the other inputs held and the output
# loaded with the smallest load of the pin's first timing table. Every
# state in which the output's function ignores a pin must have a group on
# every power pin. Returns the specs and the runs, points of kind hidden.
proc bulic::checks::hidden_specs {library facts electrical} {
    set inputs [dict get $electrical inputs]
    set output [dict get $electrical output]
    set powers [dict get $electrical powers]
    set specs {}
    set runs {}

    # states in which the output ignores each input
    set function ""
    if {[dict exists $facts pins $output function]} {
        set function [dict get $facts pins $output function]
    }
    set known [expr {![catch {
        if {[string trim $function] eq ""} {
            bulic::fail "output $output has no function"
        }
        ignored_states $function $inputs
    } ignored]}]
    if {!$known} {
        lappend specs [dict create kind {hidden energy} item "$output function" library "" \
            problem "the states in which $output ignores an input are not known: $ignored"]
    }

    set written {}
    foreach pin [dict keys $inputs] {
        set groups {}
        if {[dict exists $facts pins $pin powers]} {
            set groups [dict get $facts pins $pin powers]
        }
        set members [dict create]
        foreach group $groups {
            set rail [dict get $group related_pg_pin]
            set when [dict get $group when]
            set tables [dict get $group tables]
            if {[catch {
                if {$rail ni $powers} {
                    bulic::fail "related_pg_pin $rail is no power pin"
                }
                set levels [when_levels $when $inputs]
                if {[dict exists $levels $pin]} {
                    bulic::fail "when \"$when\" names $pin, the pin that switches"
                }
                set state [full_state $levels [dict remove $inputs $pin] "when \"$when\" of $pin"]
                if {$known && $state ni [dict get $ignored $pin]} {
                    bulic::fail "$output follows $pin[WhenPart $state], so this energy belongs to an arc"
                }
                if {[dict exists $written [list $pin $state $rail]]} {
                    bulic::fail "a second group for $pin on $rail[WhenPart $state]"
                }
            } message]} {
                set shown [expr {$when eq "" ? "" : " when $when"}]
                lappend specs [dict create kind {hidden energy} item "$pin $rail$shown" library "" \
                    problem $message]
                continue
            }
            dict set written [list $pin $state $rail] 1
            if {[catch {
                dict for {name table} $tables {
                    if {[dict get $table index_2] ne {}} {
                        bulic::fail "$name has index_2, but input power runs along the input slew alone"
                    }
                }
                if {[dict size $tables] == 0} {
                    bulic::fail "the group has no rise_power or fall_power"
                }
            } message]} {
                foreach edge {rise fall} {
                    lappend specs [dict create kind {hidden energy} \
                        item "$pin $edge $rail[WhenPart $state]" library "" problem $message]
                }
                continue
            }
            dict lappend members $state [dict create rail $rail tables $tables]
        }
        dict for {state state_groups} $members {
            lassign [hidden_runs $library $facts $electrical $pin $state $state_groups [llength $runs]] \
                state_specs state_runs
            lappend specs {*}$state_specs
            lappend runs {*}$state_runs
        }
    }

    # every ignored state on every power pin
    if {$known} {
        dict for {pin states} $ignored {
            foreach state $states {
                foreach rail $powers {
                    if {![dict exists $written [list $pin $state $rail]]} {
                        lappend specs [dict create kind {hidden energy} item "$pin $rail[WhenPart $state]" \
                            library "" problem "the library has no internal_power of $pin on\
                            $rail[WhenPart $state], where $output does not depend on $pin"]
                    }
                }
            }
        }
    }
    return [list $specs $runs]
}

# Specs and runs of the input-pin groups MEMBERS of PIN in STATE, each
# {rail tables}. The slews are drawn once, from the first table, and each
# slew and edge is one run that gives the energy of every power pin. FIRST
# is the index of the first run among the cell's runs.
proc bulic::checks::hidden_runs {library facts electrical pin state members first} {
    set inputs [dict get $electrical inputs]
    set header [dict get $library header]
    set specs {}
    set runs {}

    # The runs take the window of the pin's first arc at the same slew and
    # load, because the nodes the pin moves settle no later than the output
    # that it drives through them.
    if {[catch {
        set arc [HiddenArc $facts $pin]
        set load [expr {[tcl::mathfunc::min {*}[dict get $arc tables cell_rise index_2]]
                        * [dict get $library load]}]
        set tables [dict get [lindex $members 0] tables]
        set slews [table_points [dict get [lindex [dict values $tables] 0] index_1]]
    } message]} {
        foreach member $members {
            foreach edge {rise fall} {
                lappend specs [dict create kind {hidden energy} library "" problem $message \
                    item "$pin $edge [dict get $member rail][WhenPart $state]"]
            }
        }
        return [list $specs {}]
    }

    lassign [Covered $members $slews $pin $state] specs judged

    foreach point $slews {
        set x [lindex $point 0]
        set slew [expr {$x * [dict get $library time]}]
        foreach edge {rise fall} start_level {0 1} {
            set before [full_state [dict replace $state $pin $start_level] $inputs "the run of $pin"]
            set after [full_state [dict replace $state $pin [expr {1 - $start_level}]] $inputs \
                "the run of $pin"]
            set planned [expr {![catch {
                set ramp [ramp $header $slew $edge]
                edge_timing $library $arc $slew $load $ramp
            } timing]}]
            set figured 0
            foreach member $judged {
                set spec [dict create kind {hidden energy} rail [dict get $member rail] library "" \
                    item [format "%s %s %s%s slew %.4g ns" $pin $edge [dict get $member rail] \
                        [WhenPart $state] [expr {$slew * 1e9}]]]
                set tables [dict get $member tables]
                if {[catch {
                    if {![dict exists $tables ${edge}_power]} {
                        bulic::fail "the group has no ${edge}_power"
                    }
                    set table [dict get $tables ${edge}_power]
                    set value [expr {[dict get $library energy]
                                     * [along [dict get $table index_1] [dict get $table values] $x]}]
                    if {!$planned} {
                        bulic::fail $timing
                    }
                } message]} {
                    lappend specs [dict replace $spec problem $message]
                    continue
                }
                lappend specs [dict replace $spec library $value run [expr {$first + [llength $runs]}]]
                incr figured
            }
            if {!$figured} {
                continue
            }
            lappend runs [dict merge $timing [dict create kind hidden pin $pin edge $edge \
                before $before after $after slew $slew load $load ramp $ramp \
                cross [crossing $header $timing $edge $ramp]]]
        }
    }
    return [list $specs $runs]
}

# The first arc from PIN with a cell_rise table
proc bulic::checks::HiddenArc {facts pin} {
    foreach arc [dict get $facts arcs] {
        if {[dict get $arc related_pin] eq $pin && [dict exists $arc tables cell_rise]} {
            return $arc
        }
    }
    bulic::fail "no timing arc with a cell_rise table starts at $pin, so the load of its runs is not known"
}

# Failed specs of the input-pin groups among MEMBERS whose tables SLEWS do
# not spread over, and the groups left
proc bulic::checks::Covered {members slews pin state} {
    set specs {}
    set judged {}
    foreach member $members {
        set reason ""
        dict for {name table} [dict get $member tables] {
            set reason [spread $slews [dict get $table index_1]]
            if {$reason ne ""} {
                set reason "the slews drawn for $pin[WhenPart $state] do not spread over $name: $reason"
                break
            }
        }
        if {$reason eq ""} {
            lappend judged $member
            continue
        }
        foreach edge {rise fall} {
            lappend specs [dict create kind {hidden energy} library "" problem $reason \
                item "$pin $edge [dict get $member rail][WhenPart $state]"]
        }
    }
    return [list $specs $judged]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

proc bulic::checks::deck {plan electrical corner variant} {
    set cell_name [dict get $plan cell]
    set cell [bulic::cells::load $cell_name]
    set netlist [bulic::tables::netlist_text $cell $variant]

    # the library's pins must be the subckt's ports
    set ports [dict get $cell ports]
    set named [concat [dict keys [dict get $electrical rails]] [dict keys [dict get $electrical inputs]] \
        [dict get $electrical output]]
    foreach port $ports {
        if {$port ni $named} {
            bulic::fail "port $port of the netlist is no pin or pg_pin of the library cell"
        }
    }
    foreach pin $named {
        if {$pin ni $ports} {
            bulic::fail "library pin $pin is no port of the netlist"
        }
    }

    set rails {}
    dict for {pin rail} [dict get $electrical rails] {
        lappend rails [format "v%-9s %-9s 0 %s" $pin $pin [dict get $rail voltage]]
    }
    set sources {}
    dict for {pin entry} [dict get $electrical inputs] {
        set low [dict get $entry low]
        lappend sources [format "v%-9s %-9s 0 pwl(0 %s 1 %s)" $pin $pin $low $low]
    }
    set texts {}
    set index 0
    foreach point [dict get $plan points] {
        lappend texts [point_text $index $point $electrical]
        incr index
    }
    return [bulic::decks::fill [bulic::decks::template direct] [dict create \
        cell        $cell_name \
        corner      [dict get $corner name] \
        variant     $variant \
        models      [bulic::models::deck_path [dict get $corner models] [dict get $corner process]] \
        process     [dict get $corner process] \
        temperature [dict get $corner temperature] \
        options     $bulic::decks::options \
        netlist     [string trim $netlist] \
        rails       [join $rails \n] \
        inputs      [join $sources \n] \
        ports       $ports \
        subckt      [bulic::cells::subckt $cell_name] \
        output      [dict get $electrical output] \
        count       $index \
        points      [join $texts \n\n]]]
}

# Names of the figures a point prints, lower case as ngspice prints them
proc bulic::checks::figure_names {point electrical} {
    switch -- [dict get $point kind] {
        op {
            return [lmap pin [dict keys [dict get $electrical rails]] {string tolower current_$pin}]
        }
        edge - hidden {
            set names {}
            foreach pin [Measured $electrical] {
                lappend names [string tolower charge_$pin]
            }
            if {[dict get $point kind] eq "hidden"} {
                return [concat $names out_start out_end out_high out_low]
            }
            return [concat $names out_start out_end]
        }
        charge {
            return charge_pin
        }
    }
}

# Power pins and their bias pins, whose charge an edge integrates
proc bulic::checks::Measured {electrical} {
    set pins {}
    foreach pin [dict get $electrical powers] {
        lappend pins $pin
        set bias [dict get $electrical rails $pin bias]
        if {$bias ne "" && $bias ni $pins} {
            lappend pins $bias
        }
    }
    return $pins
}

proc bulic::checks::Levels {state inputs} {
    set lines {}
    foreach {pin level} $state {
        set volts [dict get $inputs $pin [expr {$level ? "high" : "low"}]]
        lappend lines "alter @v$pin\[pwl\] = \[ 0 $volts 1 $volts \]"
    }
    return $lines
}

proc bulic::checks::Time {value} {
    return [format %.6e $value]
}

# Straight ramp of PIN from its level before EDGE to the other, starting at
# START and lasting RAMP
proc bulic::checks::Wave {pin entry edge start ramp} {
    lassign [expr {$edge eq "rise" ? [list low high] : [list high low]}] first last
    return [format "alter @v%s\[pwl\] = \[ 0 %s %s %s %s %s \]" $pin [dict get $entry $first] \
        [Time $start] [dict get $entry $first] [Time [expr {$start + $ramp}]] [dict get $entry $last]]
}

# Control lines of one point, between its begin and end lines. The point
# passes when every figure was printed and, on an edge, the output starts
# and ends within the settling share of a rail. On a hidden run the output
# must start there and never leave it by more than that share.
proc bulic::checks::point_text {index point electrical} {
    variable settle_share
    variable glitch_share
    variable charge_steps
    variable charge_tail
    set inputs [dict get $electrical inputs]
    set names [figure_names $point $electrical]
    set lines [list "destroy all"]
    switch -- [dict get $point kind] {
        op {
            lappend lines "* operating point at [state_name [dict get $point state]]"
            lappend lines {*}[Levels [dict get $point state] $inputs]
            lappend lines "echo \"bulic point $index begin\"" "op"
            foreach pin [dict keys [dict get $electrical rails]] {
                lappend lines [string tolower "let current_$pin = i(v$pin)"]
            }
        }
        edge - hidden {
            set pin [dict get $point pin]
            set stop [Time [dict get $point stop]]
            lappend lines "* $pin [dict get $point edge] from [state_name [dict get $point before]],\
                [point_name [dict get $point slew] [dict get $point load]]"
            lappend lines "alter cload = [Time [dict get $point load]]"
            lappend lines {*}[Levels [dict get $point before] $inputs]
            lappend lines [Wave $pin [dict get $inputs $pin] [dict get $point edge] [dict get $point start] \
                [dict get $point ramp]]
            lappend lines "echo \"bulic point $index begin\""
            lappend lines "tran [Time [dict get $point step]] $stop 0 [Time [dict get $point step]]"
            foreach rail [Measured $electrical] {
                lappend lines [string tolower "meas tran charge_$rail integ i(v$rail) from=0 to=$stop"]
            }
            set output [dict get $electrical output]
            lappend lines "let out_start = v($output)\[0\]"
            lappend lines "let out_end = v($output)\[length(time) - 1\]"
            if {[dict get $point kind] eq "hidden"} {
                lappend lines [string tolower "meas tran out_high max v($output) from=0 to=$stop"] \
                    [string tolower "meas tran out_low min v($output) from=0 to=$stop"]
            }
        }
        charge {
            set pin [dict get $point pin]
            set edge [dict get $point edge]
            set start [dict get $point start]
            set ramp [dict get $point ramp]
            lassign [charge_window $point] from to
            lappend lines "* $pin $edge charge, [point_name [dict get $point slew] [dict get $point load]]"
            lappend lines "alter cload = [Time [dict get $point load]]"
            lappend lines {*}[Levels [dict get $point before] $inputs]
            lappend lines [Wave $pin [dict get $inputs $pin] $edge $start $ramp]
            lappend lines "echo \"bulic point $index begin\""
            set step [Time [expr {$ramp / $charge_steps}]]
            lappend lines "tran $step [Time [expr {$start + (1.0 + $charge_tail) * $ramp}]] 0 $step"
            lappend lines [string tolower "meas tran charge_pin integ i(v$pin) from=[Time $from] to=[Time $to]"]
        }
    }

    # verdict
    lappend lines "let found = 0"
    foreach name $names {
        lappend lines "if length($name) > 0" "    let found = found + 1" "end"
    }
    set wanted [llength $names]
    set swing [dict get $electrical output_swing]
    set low [dict get $swing low]
    set high [dict get $swing high]
    set tolerance [format %.6g [expr {$settle_share * ($high - $low)}]]
    switch -- [dict get $point kind] {
        edge {
            foreach name {out_start out_end} {
                foreach level [list $low $high] {
                    lappend lines "if abs($name - ($level)) < $tolerance" "    let found = found + 1" "end"
                }
            }
            incr wanted 2
        }
        hidden {
            set glitch [format %.6g [expr {$glitch_share * ($high - $low)}]]
            foreach level [list $low $high] {
                lappend lines "if abs(out_start - ($level)) < $tolerance" "    let found = found + 1" "end"
            }
            lappend lines "if abs(out_end - out_start) < $tolerance" "    let found = found + 1" "end"
            foreach name {out_high out_low} {
                lappend lines "if abs($name - out_start) < $glitch" "    let found = found + 1" "end"
            }
            incr wanted 4
        }
    }
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "if found = $wanted" \
        "    echo \"bulic point $index pass\"" \
        "else" \
        "    echo \"bulic point $index fail\"" \
        "end" \
        "echo \"bulic point $index end\""
    return [join $lines \n]
}

# Times at which a straight ramp crosses the lower and upper slew
# thresholds of its own edge, in time order
proc bulic::checks::charge_window {point} {
    set header [dict get $point header]
    set edge [dict get $point edge]
    set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    set start [dict get $point start]
    set ramp [dict get $point ramp]
    if {$edge eq "rise"} {
        return [list [expr {$start + $lower * $ramp}] [expr {$start + $upper * $ramp}]]
    }
    return [list [expr {$start + (1.0 - $upper) * $ramp}] [expr {$start + (1.0 - $lower) * $ramp}]]
}

# ---------------------------------------------------------------------------
# Measurement arithmetic
# ---------------------------------------------------------------------------

# Static power of every power pin from the source currents of an operating
# point, the power of its bias pin included. A source current is negative
# while the source delivers.
proc bulic::checks::static_power {electrical figures} {
    set rails [dict get $electrical rails]
    set result [dict create]
    foreach pin [dict get $electrical powers] {
        set power [expr {-[dict get $rails $pin voltage] * [Figure $figures current_$pin]}]
        set bias [dict get $rails $pin bias]
        if {$bias ne ""} {
            set power [expr {$power - [dict get $rails $bias voltage] * [Figure $figures current_$bias]}]
        }
        dict set result $pin $power
    }
    return $result
}

# Energy of every power pin over one edge's window: total, the switching
# part C V squared on an output rise, booked on the output's power pin, the
# static energy of the state before the input's threshold crossing and of
# the state after it, and what is left, the internal energy. BEFORE and
# AFTER are the static powers of the two states.
proc bulic::checks::edge_energy {electrical point figures before after} {
    variable settle_share
    set rails [dict get $electrical rails]
    set swing [dict get $electrical output_swing]
    set low [dict get $swing low]
    set high [dict get $swing high]
    set tolerance [expr {$settle_share * ($high - $low)}]

    # output edge as the run shows it
    set levels {}
    foreach name {out_start out_end} {
        set value [Figure $figures $name]
        if {abs($value - $low) < $tolerance} {
            lappend levels low
        } elseif {abs($value - $high) < $tolerance} {
            lappend levels high
        } else {
            bulic::fail "output at [format %.4g $value] V is not within [format %.3g $tolerance] V\
                of a rail at the [expr {$name eq "out_start" ? "start" : "end"}] of the window"
        }
    }
    switch -- $levels {
        {low high}  { set output_edge rise }
        {high low}  { set output_edge fall }
        default     { bulic::fail "output stays [lindex $levels 0] through the edge" }
    }

    set load [dict get $point load]
    set result [dict create edge $output_edge rails {}]
    foreach pin [dict get $electrical powers] {
        set volts [dict get $rails $pin voltage]
        set total [Supplied $electrical $pin $figures]
        set switching 0.0
        if {$output_edge eq "rise" && $pin eq [dict get $swing power]} {
            set switching [expr {$load * $volts * $volts}]
        }
        set leakage [Leaked $point $pin $before $after]
        dict set result rails $pin [dict create total $total switching $switching leakage $leakage \
            internal [expr {$total - $switching - $leakage}]]
    }
    return $result
}

# Energy of every power pin over an input run in which the output holds:
# the total, the static energy of the states before and after the input's
# threshold crossing, and the internal energy left. The output must start
# within the settling share of a rail, never leave it by the glitch share,
# and end within the settling share of its start.
proc bulic::checks::hidden_energy {electrical point figures before after} {
    variable settle_share
    variable glitch_share
    set swing [dict get $electrical output_swing]
    set low [dict get $swing low]
    set high [dict get $swing high]
    set tolerance [expr {$settle_share * ($high - $low)}]
    set glitch [expr {$glitch_share * ($high - $low)}]

    set start [Figure $figures out_start]
    if {abs($start - $low) >= $tolerance && abs($start - $high) >= $tolerance} {
        bulic::fail "output starts at [format %.4g $start] V, not within [format %.3g $tolerance] V\
            of a rail"
    }
    foreach name {out_high out_low out_end} limit [list $glitch $glitch $tolerance] {
        set value [Figure $figures $name]
        if {abs($value - $start) >= $limit} {
            bulic::fail "output moves from [format %.4g $start] V to [format %.4g $value] V ($name),\
                more than [format %.3g $limit] V, while it should hold"
        }
    }

    set result [dict create rails {}]
    foreach pin [dict get $electrical powers] {
        set total [Supplied $electrical $pin $figures]
        set leakage [Leaked $point $pin $before $after]
        dict set result rails $pin [dict create total $total leakage $leakage \
            internal [expr {$total - $leakage}]]
    }
    return $result
}

# Supply energy of a power pin over a run, with that of its bias pin
proc bulic::checks::Supplied {electrical pin figures} {
    set rails [dict get $electrical rails]
    set total [expr {-[dict get $rails $pin voltage] * [Figure $figures charge_$pin]}]
    set bias [dict get $rails $pin bias]
    if {$bias ne ""} {
        set total [expr {$total - [dict get $rails $bias voltage] * [Figure $figures charge_$bias]}]
    }
    return $total
}

# Static energy of a power pin: the state before the threshold crossing up
# to it, and the state after it for the rest of the window
proc bulic::checks::Leaked {point pin before after} {
    set cross [dict get $point cross]
    return [expr {[dict get $before $pin] * $cross + [dict get $after $pin] * ([dict get $point stop] - $cross)}]
}

# Pin capacitance of one edge: the charge into the pin between the slew
# thresholds over the voltage between them. The source current is negative
# while it charges the pin.
proc bulic::checks::pin_capacitance {electrical point figures} {
    set pin [dict get $point pin]
    set edge [dict get $point edge]
    set header [dict get $point header]
    set entry [dict get $electrical inputs $pin]
    set span [expr {([dict get $entry high] - [dict get $entry low])
                    * ([dict get $header slew_upper_threshold_pct_$edge]
                       - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
    set charge [Figure $figures charge_pin]
    return [expr {($edge eq "rise" ? -$charge : $charge) / $span}]
}

proc bulic::checks::Figure {figures name} {
    set name [string tolower $name]
    if {![dict exists $figures $name]} {
        bulic::fail "figure $name missing"
    }
    return [dict get $figures $name]
}

# Printed figures of point INDEX of a parsed session, or the reason there
# are none. Every name in NAMES must be there.
proc bulic::checks::outcome {result index names} {
    lassign [bulic::ngspice::point $result $index] verdict figures
    if {$verdict eq "missing"} {
        return [list fail "point $index was not reported"]
    }
    if {$verdict ne "pass"} {
        if {$figures eq {}} {
            return [list fail "point $index did not pass in its deck, so a figure is missing\
                or the output did not start and end at a rail"]
        }
        return [list fail "ngspice failed point $index: [join $figures {; }]"]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            return [list fail "figure $name missing from point $index"]
        }
    }
    return [list pass $figures]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Direct values of one cell from its parsed session: static power per
# state, energy per edge and capacitance per pin edge. Each is {pass VALUE}
# or {fail REASON}.
proc bulic::checks::measure {plan result} {
    set electrical [dict get $plan electrical]
    set points [dict get $plan points]

    # operating points
    set statics [dict create]
    dict for {state index} [dict get $plan op_index] {
        set point [lindex $points $index]
        lassign [outcome $result $index [figure_names $point $electrical]] verdict value
        if {$verdict eq "pass" && [catch {static_power $electrical $value} value]} {
            set verdict fail
        }
        dict set statics $state [list $verdict $value]
    }

    # edges, and input runs with the output held
    set energies [Runs $plan $result $statics edge_index edge_energy]
    set hiddens [Runs $plan $result $statics hidden_index hidden_energy]

    # capacitance edges
    set capacitances [dict create]
    dict for {key index} [dict get $plan charge_index] {
        set point [lindex $points $index]
        lassign [outcome $result $index [figure_names $point $electrical]] verdict value
        if {$verdict eq "pass" && [catch {pin_capacitance $electrical $point $value} value]} {
            set verdict fail
        }
        dict set capacitances $key [list $verdict $value]
    }
    return [dict create statics $statics energies $energies capacitances $capacitances hiddens $hiddens]
}

# Energies of the runs listed under INDEXES in the plan, each worked out by
# COMMAND from the run's figures and the static power of its two states
proc bulic::checks::Runs {plan result statics indexes command} {
    set electrical [dict get $plan electrical]
    set points [dict get $plan points]
    set energies {}
    foreach index [dict get $plan $indexes] {
        set point [lindex $points $index]
        lassign [outcome $result $index [figure_names $point $electrical]] verdict value
        if {$verdict eq "pass"} {
            foreach state [list [dict get $point before] [dict get $point after]] {
                lassign [dict get $statics $state] static_verdict static
                if {$static_verdict ne "pass"} {
                    set verdict fail
                    set value "operating point [state_name $state] failed: $static"
                    break
                }
            }
        }
        if {$verdict eq "pass" && [catch {
            $command $electrical $point $value \
                [lindex [dict get $statics [dict get $point before]] 1] \
                [lindex [dict get $statics [dict get $point after]] 1]
        } value]} {
            set verdict fail
            set value "point $index: $value"
        }
        lappend energies [list $verdict $value]
    }
    return $energies
}

# Figures of one cell from its plan and its parsed session. Each holds its
# kind, place, item, library and direct values in SI units, and a reason
# when a value is missing.
proc bulic::checks::figures {plan result} {
    set base [dict create corner [dict get $plan corner] variant [dict get $plan variant] \
        cell [dict get $plan cell] library "" direct "" reason ""]
    set specs [expr {[dict exists $plan specs] ? [dict get $plan specs] : {}}]

    # a cell that could not run fails every figure it has
    set problem [dict get $plan problem]
    if {$problem eq ""} {
        if {$result eq {}} {
            set problem "the ngspice session gave no result"
        } elseif {[dict get $result status] ne "ok"} {
            set problem "the ngspice session failed: [join [dict get $result errors] {; }]"
        }
    }
    if {$problem ne ""} {
        if {$specs eq {}} {
            set specs [lmap kind {energy {energy sum} leakage {cell leakage} capacitance} {
                dict create kind $kind item cell library ""
            }]
        }
        return [lmap spec $specs {
            dict merge $base [dict create kind [dict get $spec kind] item [dict get $spec item] \
                library [dict get $spec library] reason $problem]
        }]
    }
    set electrical [dict get $plan electrical]
    set measured [measure $plan $result]
    set statics [dict get $measured statics]
    set energies [dict get $measured energies]
    set capacitances [dict get $measured capacitances]
    set hiddens [dict get $measured hiddens]

    set scales [dict get $plan scales]
    set output_power [dict get $electrical output_swing power]
    set output_volts [dict get $electrical rails $output_power voltage]
    set figures {}
    foreach spec $specs {
        set figure [dict merge $base [dict create kind [dict get $spec kind] item [dict get $spec item] \
            library [dict get $spec library]]]
        if {[dict exists $spec judged]} {
            dict set figure judged [dict get $spec judged]
        }
        if {[dict exists $spec problem]} {
            dict set figure reason [dict get $spec problem]
            lappend figures $figure
            continue
        }
        if {[catch {
            switch -- [dict get $spec kind] {
                leakage {
                    dict set figure direct [Static $statics [dict get $spec state] [dict get $spec rail]]
                }
                {cell leakage} {
                    set sums {}
                    foreach state [dict get $spec states] {
                        set sum 0.0
                        foreach pin [dict get $electrical powers] {
                            set sum [expr {$sum + [Static $statics $state $pin]}]
                        }
                        lappend sums $sum
                    }
                    if {$sums eq {}} {
                        bulic::fail "no leakage state to average"
                    }
                    dict set figure direct [expr {[tcl::mathop::+ {*}$sums] / [llength $sums]}]
                }
                energy {
                    lassign [lindex $energies [dict get $spec edge]] verdict energy
                    if {$verdict ne "pass"} {
                        bulic::fail $energy
                    }
                    set rail [dict get $spec rail]
                    dict set figure library [Power [dict get $spec tables] $rail [dict get $energy edge]_power \
                        $spec $scales]
                    dict set figure direct [dict get $energy rails $rail internal]
                }
                {energy sum} {
                    set library 0.0
                    set tables [dict get $spec tables]
                    foreach rail [dict get $electrical powers] {
                        set groups [expr {[dict exists $tables $rail] ? [dict get $tables $rail] : ""}]
                        foreach group {rise_power fall_power} {
                            set library [expr {$library + [Power $groups $rail $group $spec $scales]}]
                        }
                    }
                    dict set figure library $library
                    set supply 0.0
                    set leakage 0.0
                    set edges {}
                    foreach index [dict get $spec edges] {
                        lassign [lindex $energies $index] verdict energy
                        if {$verdict ne "pass"} {
                            bulic::fail $energy
                        }
                        lappend edges [dict get $energy edge]
                        dict for {rail parts} [dict get $energy rails] {
                            set supply [expr {$supply + [dict get $parts total]}]
                            set leakage [expr {$leakage + [dict get $parts leakage]}]
                        }
                    }
                    if {[lsort $edges] ne {fall rise}} {
                        bulic::fail "the output edges were [join $edges { and }], not one rise and one fall"
                    }
                    set load [expr {[dict get $spec y] * [dict get $scales load]}]
                    dict set figure direct [expr {$supply - $load * $output_volts * $output_volts - $leakage}]
                }
                {hidden energy} {
                    lassign [lindex $hiddens [dict get $spec run]] verdict energy
                    if {$verdict ne "pass"} {
                        bulic::fail $energy
                    }
                    dict set figure direct [dict get $energy rails [dict get $spec rail] internal]
                }
                capacitance {
                    set pin [dict get $spec pin]
                    set values {}
                    foreach edge {rise fall} {
                        lassign [dict get $capacitances "$pin $edge [dict get $spec tag]"] verdict value
                        if {$verdict ne "pass"} {
                            bulic::fail "$edge edge of $pin: $value"
                        }
                        lappend values $value
                    }
                    lassign $values rise fall
                    set direct [dict get [dict create rise_capacitance $rise fall_capacitance $fall \
                        rise_capacitance_range $rise fall_capacitance_range $fall \
                        capacitance [expr {($rise + $fall) / 2.0}]] [dict get $spec name]]
                    dict set figure direct $direct

                    if {[dict exists $spec range]} {
                        dict set figure library [nearest $direct {*}[dict get $spec range]]
                    }
                }
            }
        } message]} {
            dict set figure reason $message
            dict set figure direct ""
        }
        lappend figures $figure
    }
    return $figures
}

# The value of a library range nearest to VALUE, so that a value inside
# the range has no error and one outside it is measured from its end
proc bulic::checks::nearest {value least greatest} {
    if {$least > $greatest} {
        bulic::fail "a range from [format %.6g $least] to [format %.6g $greatest] runs backwards"
    }
    return [expr {min(max($value, $least), $greatest)}]
}

proc bulic::checks::Static {statics state pin} {
    lassign [dict get $statics $state] verdict value
    if {$verdict ne "pass"} {
        bulic::fail "operating point [state_name $state] failed: $value"
    }
    return [dict get $value $pin]
}

# Library energy of table GROUP of RAIL at the spec's point, in joules.
# GROUPS is the rail's internal_power tables, empty when it has none.
proc bulic::checks::Power {groups rail group spec scales} {
    if {$groups eq ""} {
        bulic::fail "the library has no internal_power of $rail for this arc"
    }
    if {![dict exists $groups $group]} {
        bulic::fail "the internal_power of $rail for this arc has no $group"
    }
    set table [dict get $groups $group]
    return [expr {[dict get $scales energy] * [bulic::tables::interpolate [dict get $table index_1] \
        [dict get $table index_2] [dict get $table values] [dict get $spec x] [dict get $spec y]]}]
}

# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

proc bulic::checks::Finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Bound of a figure: its kind's percentage of the direct value or its
# floor, whichever is larger
proc bulic::checks::bound {kind direct} {
    variable bounds
    if {![dict exists $bounds $kind]} {
        bulic::fail "no bound for figures of kind $kind"
    }
    lassign [dict get $bounds $kind] percent floor
    return [expr {max(abs($direct) * $percent / 100.0, $floor)}]
}

# Adds error, bound and verdict to a figure. A figure without both values,
# or with a reason, fails. A figure marked judged 0 is printed with its
# error as a note and never fails.
proc bulic::checks::judge {figure} {
    dict set figure error ""
    dict set figure bound ""
    if {![dict exists $figure judged]} {
        dict set figure judged 1
    }
    set library [dict get $figure library]
    set direct [dict get $figure direct]
    if {[dict get $figure reason] eq "" && (![Finite $library] || ![Finite $direct])} {
        dict set figure reason [expr {[Finite $library] ? "no direct value" : "no library value"}]
    }
    if {[dict get $figure reason] ne ""} {
        dict set figure verdict FAIL
        return $figure
    }
    set bound [bound [dict get $figure kind] $direct]
    set error [expr {abs($library - $direct)}]
    dict set figure error $error
    dict set figure bound $bound
    if {![dict get $figure judged]} {
        dict set figure verdict note
    } else {
        dict set figure verdict [expr {$error <= $bound ? "pass" : "FAIL"}]
    }
    return $figure
}

# Value in the kind's printed unit
proc bulic::checks::Show {kind value {bound 0}} {
    variable units
    lassign [dict get $units $kind] unit size digits
    if {$bound} {
        return "[format %.3g [expr {$value / $size}]] $unit"
    }
    if {$digits eq "g"} {
        return "[format %.4g [expr {$value / $size}]] $unit"
    }
    return "[format %.${digits}f [expr {$value / $size}]] $unit"
}

proc bulic::checks::Place {figure} {
    return "[dict get $figure corner] [dict get $figure variant] [dict get $figure cell] [dict get $figure item]"
}

proc bulic::checks::line {figure} {
    set kind [dict get $figure kind]
    set values {}
    foreach name {library direct} {
        if {[Finite [dict get $figure $name]]} {
            lappend values "$name [Show $kind [dict get $figure $name]]"
        } else {
            lappend values "no $name value"
        }
    }
    set text [join $values ", "]
    if {[dict get $figure error] ne ""} {
        append text ", error [Show $kind [dict get $figure error]] (bound [Show $kind [dict get $figure bound] 1])"
    }
    if {[dict get $figure reason] ne ""} {
        append text " ([dict get $figure reason])"
    }
    return [format "%-4s  %-11s %s: %s" [dict get $figure verdict] $kind [Place $figure] $text]
}

# Library, direct, error and bound of a figure as report cells
proc bulic::checks::ReportValues {figure} {
    set kind [dict get $figure kind]
    set cells {}
    foreach name {library direct error bound} {
        set value [dict get $figure $name]
        lappend cells [expr {[Finite $value] ? [Show $kind $value [expr {$name eq "bound"}]] : "none"}]
    }
    return [join $cells { | }]
}

# One entry per kind and cell, in the order of FIGURES: kind, cell, count
# of judged figures, count failed, and the judged figure with the largest
# error against its bound. A kind and cell with no error to compare gives
# its first failed figure instead. Notes are left out.
proc bulic::checks::worst_by_cell {figures} {
    set entries [dict create]
    foreach figure $figures {
        if {[dict get $figure verdict] eq "note"} {
            continue
        }
        set key [list [dict get $figure kind] [dict get $figure cell]]
        if {![dict exists $entries $key]} {
            dict set entries $key [list 0 0 "" $figure]
        }
        lassign [dict get $entries $key] count failed ratio worst
        incr count
        incr failed [expr {[dict get $figure verdict] ne "pass"}]
        if {[dict get $figure error] ne ""} {
            set this [expr {[dict get $figure error] / [dict get $figure bound]}]
            if {$ratio eq "" || $this > $ratio} {
                set ratio $this
                set worst $figure
            }
        }
        dict set entries $key [list $count $failed $ratio $worst]
    }
    set result {}
    dict for {key entry} $entries {
        lassign $entry count failed ratio worst
        lappend result [list {*}$key $count $failed $worst]
    }
    return $result
}

# The judged figure of each kind with the largest error against its bound
proc bulic::checks::worst {figures} {
    set result [dict create]
    foreach entry [worst_by_cell $figures] {
        lassign $entry kind cell count failed figure
        if {[dict get $figure error] eq ""} {
            continue
        }
        set ratio [expr {[dict get $figure error] / [dict get $figure bound]}]
        if {![dict exists $result $kind] || $ratio > [lindex [dict get $result $kind] 0]} {
            dict set result $kind [list $ratio $figure]
        }
    }
    return $result
}

# Lines of every figure, the worst of each kind and the closing line.
# Returns the text and the count of failed figures.
proc bulic::checks::summary {figures} {
    variable bounds
    set lines [lmap figure $figures {line $figure}]
    set worst [worst $figures]
    foreach kind [dict keys $bounds] {
        if {![dict exists $worst $kind]} {
            lappend lines [format "worst %-11s none judged" $kind]
            continue
        }
        lassign [dict get $worst $kind] ratio figure
        lappend lines [format "worst %-11s %s: error %s (bound %s), %.2f of the bound" $kind [Place $figure] \
            [Show $kind [dict get $figure error]] [Show $kind [dict get $figure bound] 1] $ratio]
    }
    set failed 0
    set notes 0
    foreach figure $figures {
        switch -- [dict get $figure verdict] {
            pass    {}
            note    { incr notes }
            default { incr failed }
        }
    }
    if {$notes} {
        lappend lines "notes: $notes scalar capacitances at drawn points are printed with their error and not judged,\
            because a pin's charge moves with slew and load beyond the bound, so its range is judged"
    }
    lappend lines "bulic check direct: [expr {[llength $figures] - $notes}] figures, $failed failed"
    return [list [join $lines \n] $failed]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc bulic::checks::report_text {figures jobs command commit set_name} {
    set lines {}
    lappend lines "# Direct-run check" ""
    lappend lines "Generated by `$command` at commit $commit on set $set_name. Do not edit." ""
    lappend lines "Every figure compares a library value with the direct ngspice run of the\
        same figure at fixed points drawn off the grid, and each library's table below gives the\
        worst figure of each kind and cell, followed by every figure that failed. The energy tables of each arc are judged\
        at four points, one in each pair of halves of the slew and load axes, the last of them\
        0.75 to 0.9 into the last interval of both. The capacitance ranges of an input take the\
        points of its first arc, and input power four slews drawn the same way. A figure fails when its error passes the\
        larger of the bound's percentage of the direct value and its floor, or when it has no value.\
        A capacitance range is judged by the distance of the direct value outside it. Hidden energy\
        is the internal energy that an input draws from a power pin while the output holds, and\
        every state in which the output's function ignores an input must have it. The scalar\
        capacitances are judged at the slew and load where they are taken, and at the drawn\
        points they are printed as notes with their error and are not judged, because one value\
        cannot follow the pin's charge across slews and loads."
    set section 0
    foreach job $jobs {
        set corner [dict get [dict get $job corner] name]
        set variant [dict get $job variant]
        set rows [lmap figure $figures {
            if {[dict get $figure corner] ne $corner || [dict get $figure variant] ne $variant} {
                continue
            }
            set figure
        }]
        set failed 0
        foreach figure $rows {
            incr failed [expr {[dict get $figure verdict] ni {pass note}}]
        }
        set notes [llength [lsearch -all -exact [lmap figure $rows {dict get $figure verdict}] note]]
        lappend lines "" "## [incr section] $corner, $variant netlist" ""
        lappend lines "[file tail [dict get $job path]] gave [expr {[llength $rows] - $notes}] figures,\
            of which $failed failed, and $notes notes. The table below gives, for each kind and\
            cell, the figure with the largest error against its bound."
        lappend lines "" "| Kind | Cell | Figures | Failed | Worst item | Library | Direct | Error | Bound |"
        lappend lines "|---|---|---|---|---|---|---|---|---|"
        foreach entry [worst_by_cell $rows] {
            lassign $entry kind cell count lost figure
            lappend lines "| $kind | $cell | $count | $lost | [dict get $figure item] | [ReportValues $figure] |"
        }
        if {$failed} {
            lappend lines "" "The figures that failed are listed below." ""
            lappend lines "| Kind | Cell | Item | Library | Direct | Error | Bound | Verdict |"
            lappend lines "|---|---|---|---|---|---|---|---|"
            foreach figure $rows {
                if {[dict get $figure verdict] in {pass note}} {
                    continue
                }
                set verdict [dict get $figure verdict]
                if {[dict get $figure reason] ne ""} {
                    append verdict " ([string map {| /} [dict get $figure reason]])"
                }
                lappend lines "| [dict get $figure kind] | [dict get $figure cell] | [dict get $figure item] |\
                    [ReportValues $figure] | $verdict |"
            }
        }
    }
    return "[join $lines \n]\n"
}
