# ---------------------------------------------------------------------------
# tables.tcl : corners, sizing, grid sessions and NLDM tables
# ---------------------------------------------------------------------------

namespace eval bulic::tables {
    variable kit sky130_fd_sc_hd
    variable groups {cell_rise cell_fall rise_transition fall_transition}

    # Interpolation bound and refinement limits, by count
    variable bound_pct  5.0
    variable bound_time 2e-12
    variable rounds     4
    variable axis_limit 16

    # points of each arc in each session of this process, for make bench
    variable shares {}
}

# ---------------------------------------------------------------------------
# Units and corners
# ---------------------------------------------------------------------------

# Scale of a Liberty unit such as 1ns or {1.0 pf}, in SI
proc bulic::tables::unit_scale {unit} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 "" 1.0}
    if {[llength $unit] == 2} {
        lassign $unit number suffix
    } elseif {![regexp {^([0-9.eE+-]+)\s*([A-Za-z]+)$} $unit -> number suffix]} {
        bulic::fail "unit '$unit' is not understood"
    }
    set suffix [string tolower $suffix]
    if {![regexp {^(f|p|n|u|m|k|)(s|v|a|w|f|ohm)$} $suffix -> prefix base]} {
        bulic::fail "unit '$unit' is not understood"
    }
    if {![string is double -strict $number]} {
        bulic::fail "unit '$unit' is not understood"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

# A kit corner is one kit Liberty file, read for its header. A shifted
# corner is named as its kit corner with _lh or _hl added, and its CELLS
# decide which rails move, so its facts need them.
proc bulic::tables::corner {name {cells {}}} {
    variable kit
    set kit_corner $name
    set shift ""
    regexp {^(.+)_(lh|hl)$} $name -> kit_corner shift
    set libfile [bulic::kit::libfile $kit $kit_corner]
    set header [bulic::kit::header $libfile]
    set conditions [dict get $header operating_conditions [dict get $header default_operating_conditions]]
    set rails [dict get $header voltage_map]
    set voltage [dict get $conditions voltage]

    if {$shift ne ""} {
        if {$cells eq {}} {
            bulic::fail "corner $name is shifted by its cells, and none was given"
        }
        set shifters {}
        foreach cell_name $cells {
            lappend shifters [bulic::cells::load $cell_name] \
                [bulic::kit::cell $libfile [bulic::cells::subckt $cell_name]]
        }
        set rails [shifted_rails $name $shift $rails $shifters]
        if {![dict exists $rails VPWR]} {
            bulic::fail "corner $name has no VPWR for its operating voltage"
        }

        # The library states its own conditions, at the shifted VPWR, so
        # that no reader takes the kit corner's voltage for it
        set voltage [dict get $rails VPWR]
        dict set conditions voltage $voltage
        dict set header operating_conditions [dict create $name $conditions]
        dict set header default_operating_conditions $name
        dict set header nom_voltage $voltage
    }

    set shifted {}
    dict for {rail volts} $rails {
        if {$volts != [dict get $header voltage_map $rail]} {
            dict set shifted $rail $volts
        }
    }
    return [dict create \
        name        $name \
        kit_corner  $kit_corner \
        libfile     $libfile \
        header      $header \
        process     [bulic::kit::process $header] \
        temperature [dict get $conditions temperature] \
        voltage     $voltage \
        rails       $rails \
        shifted     $shifted \
        models      [bulic::kit::path $kit models]]
}

# Rails of a shifted corner from the kit's RAILS. At an lh corner the input
# rail of every shifter sits at the lower end of its kit cell's
# input_voltage_range. At an hl corner the output rail sits at the lower
# end of output_voltage_range and the input rail at the kit's value.
# SHIFTERS alternates cell descriptions and their kit cells. A rail that two
# cells would set to different values fails.
proc bulic::tables::shifted_rails {name shift rails shifters} {
    switch -- $shift {
        lh {
            set types {LH HL_LH}
            set moved input_voltage_range
            set held {}
        }
        hl {
            set types {HL HL_LH}
            set moved output_voltage_range
            set held input_voltage_range
        }
        default {
            bulic::fail "corner $name: shift $shift is neither lh nor hl"
        }
    }

    set kit_rails $rails
    set setters {}
    foreach {cell kit_cell} $shifters {
        set cell_name [dict get $cell name]
        if {![dict exists $cell level_shifter]} {
            bulic::fail "$cell_name is no level shifter, so it has no place at corner $name"
        }
        set type [dict get $cell level_shifter type]
        if {$type ni $types} {
            bulic::fail "$cell_name shifts $type, so it has no place at corner $name"
        }
        set ends [dict get $kit_cell $moved]
        if {[llength $ends] != 2} {
            bulic::fail "kit cell of $cell_name has no $moved, so corner $name has no rail for it"
        }

        set settings {}
        foreach rail [range_rails $cell $moved] {
            lappend settings $rail [lindex $ends 0]
        }
        foreach range $held {
            foreach rail [range_rails $cell $range] {
                lappend settings $rail kit
            }
        }
        foreach {rail volts} $settings {
            if {![dict exists $kit_rails $rail]} {
                bulic::fail "corner $name: rail $rail of $cell_name is not in the kit's voltage_map"
            }
            if {$volts eq "kit"} {
                set volts [dict get $kit_rails $rail]
            }
            if {[dict exists $setters $rail]} {
                lassign [dict get $setters $rail] other other_volts
                if {$other_volts != $volts} {
                    bulic::fail "corner $name: $other sets $rail to $other_volts V and $cell_name to $volts V"
                }
            }
            dict set setters $rail [list $cell_name $volts]
            dict set rails $rail $volts
        }
    }
    return $rails
}

# Voltage names of the rails that a shifter range moves: the input rail for
# input_voltage_range, the output's power rail for output_voltage_range,
# each with the well that biases it
proc bulic::tables::range_rails {cell range} {
    switch -- $range {
        input_voltage_range {
            set pin [dict get $cell level_shifter input_rail]
        }
        output_voltage_range {
            set pin [dict get $cell outputs [bulic::decks::output_pin $cell] power]
        }
        default {
            bulic::fail "$range is no shifter range"
        }
    }
    set pins [list $pin]
    if {[dict exists $cell pg_pins $pin related_bias_pin]} {
        lappend pins [dict get $cell pg_pins $pin related_bias_pin]
    }
    return [lmap pin $pins {dict get $cell pg_pins $pin voltage_name}]
}

# Ranges that a functional run must pass before they are written: the input
# range of every shifter, and the output range of one that shifts down
proc bulic::tables::checked_ranges {cell} {
    if {![dict exists $cell level_shifter]} {
        return {}
    }
    set ranges input_voltage_range
    if {[dict get $cell level_shifter type] in {HL HL_LH}} {
        lappend ranges output_voltage_range
    }
    return $ranges
}

# ---------------------------------------------------------------------------
# Arcs and grids
# ---------------------------------------------------------------------------

proc bulic::tables::arc_name {arc} {
    return "[dict get $arc from]_[dict get $arc to]"
}

# Kit index values of an arc's cell_rise table, in seconds and farads
proc bulic::tables::kit_grid {corner kit_cell arc} {
    set header [dict get $corner header]
    set time [unit_scale [dict get $header time_unit]]
    set load [unit_scale [dict get $header capacitive_load_unit]]
    foreach table [dict get $kit_cell tables] {
        if {[dict get $table group] eq "cell_rise"
                && [dict get $table pin] eq [dict get $arc to]
                && [dict get $table related_pin] eq [dict get $arc from]} {
            set slews {}
            foreach value [dict get $table index_1] {
                lappend slews [expr {$value * $time}]
            }
            set loads {}
            foreach value [dict get $table index_2] {
                lappend loads [expr {$value * $load}]
            }
            return [list $slews $loads]
        }
    }
    bulic::fail "kit has no cell_rise table for [dict get $kit_cell name] [arc_name $arc]"
}

# Rounds an index value to six significant digits, so that the value written
# to the deck, the table and the Liberty file is the same number.
proc bulic::tables::index_value {value} {
    return [format %.6g $value]
}

# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------

proc bulic::tables::sizing_points {header slews loads} {
    set points {}
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        set timing [bulic::decks::sizing_timing $header $slew]
        foreach load [list [lindex $loads 0] [lindex $loads end]] {
            lappend points [dict merge $timing [dict create slew $slew load $load]]
        }
    }
    return $points
}

# Sizing estimates from the library figures of the four corner points
proc bulic::tables::sizing {slews loads figures} {
    set sizing [dict create \
        slews [list [lindex $slews 0] [lindex $slews end]] \
        loads [list [lindex $loads 0] [lindex $loads end]]]
    if {[llength $figures] != 4} {
        bulic::fail "sizing needs four corner points, not [llength $figures]"
    }
    foreach {edge what group} {rise delay cell_rise rise slew rise_transition
                               fall delay cell_fall fall slew fall_transition} {
        dict set sizing $edge $what [lmap point $figures {dict get $point $group}]
    }
    return $sizing
}

# Step-rule plan of each {slew load} pair, as the arc deck takes it
proc bulic::tables::plan_points {header sizing sense pairs} {
    set points {}
    foreach pair $pairs {
        lassign $pair slew load
        set timing [bulic::decks::timing $header $sizing $sense $slew $load]
        lappend points [dict merge $timing [dict create slew $slew load $load]]
    }
    return $points
}

# A point retried alone gets a tenfold smaller maximum step
proc bulic::tables::retry_point {point} {
    dict set point step [bulic::decks::round [expr {[dict get $point step] / 10.0}] 3]
    return $point
}

proc bulic::tables::point_name {point} {
    return [format "slew %.4g ns load %.4g fF" \
        [expr {[dict get $point slew] * 1e9}] [expr {[dict get $point load] * 1e15}]]
}

# ---------------------------------------------------------------------------
# Sessions
# ---------------------------------------------------------------------------

# SESSIONS maps a tag to {cell NAME title TEXT groups GROUPS}, with groups
# as bulic::decks::session takes them. Every session runs in one pool. A
# session that fails as a whole ends the command, naming the session. A
# point that fails is run once more alone with a tenfold smaller step.
# Returns tag -> one list per group of one outcome per point, either
# {pass FIGURES} with library figures or {fail REASON}.
proc bulic::tables::run_sessions {work corner variant sessions} {
    set results [submit $work $corner $variant $sessions]

    # first outcomes, and a lone retry session for every point that failed
    set outcomes {}
    set retries {}
    set places {}
    dict for {tag session} $sessions {
        set name [dict get $session cell]
        set cell [dict get $work $name cell]
        set index 0
        set lists {}
        foreach group [dict get $session groups] {
            set list {}
            foreach point [dict get $group points] {
                set outcome [point_outcome $cell $corner $group [dict get $results $tag] $index]
                if {[lindex $outcome 0] ne "pass" && [dict get $group kind] ne "leakage"} {
                    set retry [dict replace $group points [list [retry_point $point]]]
                    dict set retries $tag.retry$index [dict create cell $name \
                        title "[dict get $session title] retry of point $index" groups [list $retry]]
                    dict set places $tag.retry$index \
                        [list $tag [llength $lists] [llength $list] $group $point]
                }
                lappend list $outcome
                incr index
            }
            lappend lists $list
        }
        dict set outcomes $tag $lists
    }
    if {$retries eq {}} {
        return $outcomes
    }

    set second [submit $work $corner $variant $retries]
    dict for {retry place} $places {
        lassign $place tag group_index point_index group point
        set cell [dict get $work [dict get $retries $retry cell] cell]
        set outcome [point_outcome $cell $corner $group [dict get $second $retry] 0]
        if {[lindex $outcome 0] ne "pass"} {
            set outcome [list fail "[point_name $point]: [lindex $outcome 1]"]
        }
        dict set outcomes $tag [lreplace [dict get $outcomes $tag] $group_index $group_index \
            [lreplace [lindex [dict get $outcomes $tag] $group_index] $point_index $point_index $outcome]]
    }
    return $outcomes
}

# Runs SESSIONS in one pool and returns tag -> parsed result. A session
# that fails as a whole ends the command, naming the session.
proc bulic::tables::submit {work corner variant sessions} {
    variable shares
    set decks {}
    set labels {}
    dict for {tag session} $sessions {
        set name [dict get $session cell]
        set entry [dict get $work $name]
        set groups [dict get $session groups]
        dict set shares $tag [arc_shares $name $groups]
        dict set decks $tag [bulic::decks::session [dict get $entry cell] $corner $variant \
            [dict get $entry netlist] [dict get $session title] $groups]
        dict set labels $tag [session_label $name [dict get $session title] $groups $corner $variant]
    }
    set results [bulic::ngspice::run_all $decks $labels]
    dict for {tag result} $results {
        if {[dict get $result status] ne "ok"} {
            bulic::fail "session [dict get $labels $tag] failed:\
                [join [dict get $result errors] {; }]"
        }
    }
    return $results
}

# Points of each arc group of a session, by cell and arc, and of every
# other group under the cell alone
proc bulic::tables::arc_shares {name groups} {
    set counts {}
    foreach group $groups {
        set key [expr {[dict get $group kind] eq "arc" ? "$name [arc_name [dict get $group arc]]" : "$name other"}]
        dict incr counts $key [llength [dict get $group points]]
    }
    return $counts
}

# Figures of the points that passed and reasons of those that failed, of a
# list of outcomes as run_sessions gives them
proc bulic::tables::split_outcomes {outcomes} {
    set figures {}
    set failed {}
    foreach outcome $outcomes {
        lassign $outcome verdict value
        if {$verdict eq "pass"} {
            lappend figures $value
        } else {
            lappend failed $value
        }
    }
    return [list $figures $failed]
}

proc bulic::tables::session_label {name title groups corner variant} {
    set arcs {}
    set pins {}
    set states 0
    foreach group $groups {
        switch -- [dict get $group kind] {
            arc         { lappend arcs [arc_name [dict get $group arc]] }
            hidden      { lappend arcs "[dict get $group arc from] held" }
            capacitance {
                if {[dict get $group pin] ni $pins} {
                    lappend pins [dict get $group pin]
                }
            }
            leakage     { incr states [llength [dict get $group points]] }
        }
    }
    set parts [list $name $title]
    if {$arcs ne {}} {
        lappend parts [join $arcs " "]
    }
    if {$pins ne {}} {
        lappend parts "pins [join $pins { }]"
    }
    if {$states} {
        lappend parts "$states leakage states"
    }
    return "[join $parts {, }], [dict get $corner name] $variant"
}

# Library figures of one point of a session, or the reason it has none
proc bulic::tables::point_outcome {cell corner group result index} {
    lassign [bulic::ngspice::point $result $index] verdict figures
    if {$verdict eq "missing"} {
        return [list fail "point $index was not reported"]
    }
    if {$verdict ne "pass"} {
        if {$figures eq {}} {
            set figures [list "the session did not pass it"]
        }
        return [list fail [join $figures {; }]]
    }
    switch -- [dict get $group kind] {
        arc {
            set status [catch {bulic::measure::arc_point $cell $corner [dict get $group arc] $figures} value]
            if {!$status} {
                dict set value figures $figures
            }
        }
        hidden {
            set status [catch {bulic::measure::hidden_point $cell $corner \
                [dict get $group arc from] [dict get $group side] $figures} value]
        }
        capacitance {
            set status [catch {bulic::measure::capacitance $cell $corner [dict get $group pin] $figures} value]
        }
        leakage {
            set status [catch {bulic::measure::leakage $cell $corner $figures} value]
        }
        functional {
            set status [catch {bulic::measure::functional_point $cell $corner $group $figures} value]
        }
    }
    if {$status} {
        return [list fail $value]
    }
    return [list pass $value]
}

# ---------------------------------------------------------------------------
# Interpolation and refinement
# ---------------------------------------------------------------------------

# Bilinear interpolation as OpenSTA does it, extrapolating linearly past the
# ends. VALUES runs over index_2 fastest.
proc bulic::tables::interpolate {index_1 index_2 values x y} {
    lassign [bracket $index_1 $x] i fx
    lassign [bracket $index_2 $y] j fy
    set columns [llength $index_2]
    set v00 [lindex $values [expr {$i * $columns + $j}]]
    set v01 [lindex $values [expr {$i * $columns + $j + 1}]]
    set v10 [lindex $values [expr {($i + 1) * $columns + $j}]]
    set v11 [lindex $values [expr {($i + 1) * $columns + $j + 1}]]
    return [expr {(1 - $fx) * (1 - $fy) * $v00 + (1 - $fx) * $fy * $v01
                  + $fx * (1 - $fy) * $v10 + $fx * $fy * $v11}]
}

# Lower index of the interval around VALUE and the fraction into it
proc bulic::tables::bracket {index value} {
    set count [llength $index]
    if {$count < 2} {
        bulic::fail "an index needs two values to interpolate"
    }
    for {set next 1} {$next < $count} {incr next} {
        set low [lindex $index $next-1]
        set high [lindex $index $next]
        if {$high <= $low} {
            bulic::fail "index values must increase ($low then $high)"
        }
    }
    set lower 0
    while {$lower < $count - 2 && $value > [lindex $index $lower+1]} {
        incr lower
    }
    set low [lindex $index $lower]
    set high [lindex $index $lower+1]
    return [list $lower [expr {($value - $low) / double($high - $low)}]]
}

# Error bound of a delay or slew: 5 % or 2 ps, whichever is larger
proc bulic::tables::bound {value} {
    variable bound_pct
    variable bound_time
    return [expr {max(abs($value) * $bound_pct / 100.0, $bound_time)}]
}

proc bulic::tables::midpoint {index lower} {
    return [index_value [expr {([lindex $index $lower] + [lindex $index $lower+1]) / 2.0}]]
}

# Midpoints of every interval on both axes and the centre of every cell
proc bulic::tables::midpoints {slews loads} {
    set points {}
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        foreach load $loads {
            lappend points [list [midpoint $slews $i] $load]
        }
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            lappend points [list [midpoint $slews $i] [midpoint $loads $j]]
        }
    }
    for {set j 0} {$j < [llength $loads] - 1} {incr j} {
        foreach slew $slews {
            lappend points [list $slew [midpoint $loads $j]]
        }
    }
    return $points
}

# Intervals to split, per axis: those holding a midpoint whose error exceeds
# half the bound in any of the four tables. STORE maps "slew load" to the
# point's library figures.
proc bulic::tables::misses {slews loads store} {
    variable groups
    set tables [table_values $slews $loads $store]
    set split_slews {}
    set split_loads {}
    set worst 0.0
    foreach point [midpoints $slews $loads] {
        lassign $point slew load
        set figures [dict get $store $point]
        foreach group $groups {
            set value [dict get $figures $group]
            set estimate [interpolate $slews $loads [dict get $tables $group] $slew $load]
            set ratio [expr {abs($estimate - $value) / [bound $value]}]
            set worst [expr {max($worst, $ratio)}]
            if {$ratio <= 0.5} {
                continue
            }
            if {$slew in $slews} {
                lappend split_loads [lindex [bracket $loads $load] 0]
            } elseif {$load in $loads} {
                lappend split_slews [lindex [bracket $slews $slew] 0]
            } else {
                lassign [centre_axes $slews $loads $store $group $slew $load] along_slew along_load
                if {$along_slew > 0.5 || ($along_load <= 0.5 && $along_slew >= $along_load)} {
                    lappend split_slews [lindex [bracket $slews $slew] 0]
                }
                if {$along_load > 0.5 || ($along_slew <= 0.5 && $along_load > $along_slew)} {
                    lappend split_loads [lindex [bracket $loads $load] 0]
                }
            }
        }
    }
    return [list [lsort -unique -integer $split_slews] [lsort -unique -integer $split_loads] $worst]
}

# Errors, as shares of the bound, of a cell centre interpolated along slew
# from the load midpoints beside it, and along load from the slew midpoints.
# A centre that misses splits each axis whose share passes half the bound,
# so that curvature in slew alone does not split loads. When neither does,
# the larger share alone is split, because splitting both grows the table
# past the axis limit on enable arcs.
proc bulic::tables::centre_axes {slews loads store group slew load} {
    set value [dict get $store [list $slew $load] $group]
    lassign [bracket $slews $slew] i fx
    lassign [bracket $loads $load] j fy
    set along_slew [expr {(1 - $fx) * [dict get $store [list [lindex $slews $i] $load] $group]
                          + $fx * [dict get $store [list [lindex $slews $i+1] $load] $group]}]
    set along_load [expr {(1 - $fy) * [dict get $store [list $slew [lindex $loads $j]] $group]
                          + $fy * [dict get $store [list $slew [lindex $loads $j+1]] $group]}]
    return [list [expr {abs($along_slew - $value) / [bound $value]}] \
                 [expr {abs($along_load - $value) / [bound $value]}]]
}

proc bulic::tables::table_values {slews loads store} {
    variable groups
    set tables {}
    foreach group $groups {
        set values {}
        foreach slew $slews {
            foreach load $loads {
                lappend values [dict get $store [list $slew $load] $group]
            }
        }
        dict set tables $group $values
    }
    return $tables
}

proc bulic::tables::split_index {index intervals} {
    set result $index
    foreach lower $intervals {
        lappend result [midpoint $index $lower]
    }
    return [lsort -real -unique $result]
}

# ---------------------------------------------------------------------------
# Characterisation of a set of cells at one corner
# ---------------------------------------------------------------------------

# CELLS is a list of cell names. Returns a dict cell -> result with arcs,
# pins and failures. A cell's sizing and capacitance points run in one
# session, the grids of its arcs with their first midpoints in a second, and
# each later round of refinement in one more, so the model library is loaded
# as few times as the method allows.
proc bulic::tables::characterise {cells corner variant} {
    variable groups
    set header [dict get $corner header]
    set work {}
    foreach name $cells {
        set cell [bulic::cells::load $name]
        set kit_cell [bulic::kit::cell [dict get $corner libfile] [bulic::cells::subckt $name]]
        set netlist [netlist_text $cell $variant]
        dict set work $name [dict create cell $cell kit_cell $kit_cell netlist $netlist \
            arcs {} pins {} leakage {} hidden {} failures {}]
        foreach arc [dict get $cell arcs] {
            lassign [kit_grid $corner $kit_cell $arc] slews loads
            set slews [lmap value $slews {index_value $value}]
            set loads [lmap value $loads {index_value $value}]
            dict set work $name arcs [arc_name $arc] [dict create arc $arc slews $slews \
                loads $loads kit_slews $slews store {} round 0 state grid]
        }
    }

    # sizing and capacitance, one session a cell
    set sessions {}
    set ranges {}
    set range_failures {}
    dict for {name entry} $work {
        set cell [dict get $entry cell]
        set session_groups {}
        dict for {arc_name record} [dict get $entry arcs] {
            lappend session_groups [dict create kind arc arc [dict get $record arc] \
                points [sizing_points $header [dict get $record slews] [dict get $record loads]]]
        }
        set range_groups {}
        foreach pin [dict keys [dict get $cell inputs]] {
            set arc [capacitance_arc $cell $pin]
            set record [dict get $entry arcs [arc_name $arc]]
            set slews [dict get $record slews]
            set loads [dict get $record loads]
            lassign [capacitance_condition $corner [dict get $entry kit_cell] $arc] slew load
            set point [dict merge [bulic::decks::capacitance_timing $header $slew] \
                [dict create slew $slew load $load]]
            lappend session_groups [dict create kind capacitance arc $arc pin $pin points [list $point]]
            dict set work $name pins $pin [dict create slew $slew load $load]

            # the range over every kit slew at the smallest and largest load
            foreach range_slew $slews {
                foreach range_load [list $load [lindex $loads end]] {
                    if {$range_slew == $slew && $range_load == $load} {
                        continue
                    }
                    set point [dict merge [bulic::decks::capacitance_timing $header $range_slew] \
                        [dict create slew $range_slew load $range_load]]
                    lappend range_groups [dict create kind capacitance arc $arc pin $pin range 1 \
                        points [list $point]]
                }
            }
        }
        lappend session_groups [dict create kind leakage points [bulic::measure::states $cell]]
        lappend session_groups {*}$range_groups
        lappend session_groups {*}[bulic::measure::functional_groups $corner $entry]
        dict set sessions $name.sizing [dict create cell $name title sizing groups $session_groups]
    }
    set outcomes [run_sessions $work $corner $variant $sessions]
    set functional {}
    dict for {tag session} $sessions {
        set name [dict get $session cell]
        foreach group [dict get $session groups] list [dict get $outcomes $tag] {
            if {[dict get $group kind] eq "functional"} {
                lappend functional $name $group [lindex $list 0]
                continue
            }
            lassign [split_outcomes $list] figures failed
            if {[dict get $group kind] eq "leakage"} {
                if {$failed ne {}} {
                    add_failure work $name "leakage failed: [join $failed {, }]"
                    continue
                }
                set cell [dict get $work $name cell]
                foreach state [dict get $group points] power $figures {
                    dict set work $name leakage [bulic::measure::state_key $cell $state] $power
                }
            } elseif {[dict get $group kind] eq "arc"} {
                set arc_name [arc_name [dict get $group arc]]
                if {$failed ne {}} {
                    fail_arc work $name $arc_name "sizing points failed twice: [join $failed {, }]"
                    continue
                }
                set record [dict get $work $name arcs $arc_name]
                dict set work $name arcs $arc_name sizing \
                    [sizing [dict get $record slews] [dict get $record loads] $figures]
            } elseif {[dict exists $group range]} {
                set pin [dict get $group pin]
                if {$failed ne {}} {
                    dict lappend range_failures [list $name $pin] {*}$failed
                    continue
                }
                dict lappend ranges [list $name $pin] [lindex $figures 0]
            } else {
                set pin [dict get $group pin]
                if {$failed ne {}} {
                    add_failure work $name "pin $pin: capacitance point failed twice: [join $failed {, }]"
                    dict unset work $name pins $pin
                    continue
                }
                dict set work $name pins $pin [dict merge [dict get $work $name pins $pin] \
                    [lindex $figures 0]]
                dict lappend ranges [list $name $pin] [lindex $figures 0]
            }
        }
    }

    # functional runs against the windows of the sizing, then the ranges
    foreach {name group outcome} $functional {
        store_functional work $corner $name $group $outcome
    }
    dict for {name entry} $work {
        fail_ranges work $name
    }

    # each edge's capacitance range over the kit slews and both loads. A pin
    # whose own point failed is named once.
    dict for {key failed} $range_failures {
        lassign $key name pin
        if {[dict exists $work $name pins $pin]} {
            add_failure work $name "pin $pin: capacitance range points failed twice: [join $failed {, }]"
            dict unset work $name pins $pin
        }
    }
    dict for {key values} $ranges {
        lassign $key name pin
        if {![dict exists $work $name pins $pin capacitance]} {
            continue
        }
        dict set work $name pins $pin [dict merge [dict get $work $name pins $pin] \
            [capacitance_ranges $values]]
    }

    # grid and refinement rounds until every arc is done or failed
    set round 0
    while 1 {
        set sessions {}
        dict for {name entry} $work {
            set wanted {}
            dict for {arc_name record} [dict get $entry arcs] {
                if {[dict get $record state] in {done failed}} {
                    continue
                }
                set points [next_points work $name $arc_name]
                if {$points eq {}} {
                    continue
                }
                set record [dict get $work $name arcs $arc_name]
                set arc [dict get $record arc]
                lappend wanted [dict create kind arc arc $arc \
                    points [plan_points $header [dict get $record sizing] [dict get $arc sense] $points]]
            }
            if {$round == 0} {
                lappend wanted {*}[hidden_groups $header $entry]
            }
            if {$wanted eq {}} {
                continue
            }
            if {$round == 0} {
                dict set sessions $name.grid [dict create cell $name title grid groups $wanted]
            } else {
                dict set sessions $name.round$round [dict create cell $name \
                    title "refinement round $round" groups $wanted]
            }
        }
        if {$sessions eq {}} {
            break
        }
        set outcomes [run_sessions $work $corner $variant $sessions]
        dict for {tag session} $sessions {
            set name [dict get $session cell]
            foreach group [dict get $session groups] list [dict get $outcomes $tag] {
                if {[dict get $group kind] eq "hidden"} {
                    store_hidden work $name $group $list
                    continue
                }
                set arc_name [arc_name [dict get $group arc]]
                set failed {}
                foreach point [dict get $group points] outcome $list {
                    lassign $outcome verdict value
                    if {$verdict eq "pass"} {
                        dict set value plan $point
                        dict set work $name arcs $arc_name store \
                            [list [dict get $point slew] [dict get $point load]] $value
                    } else {
                        lappend failed $value
                    }
                }
                if {$failed ne {}} {
                    fail_arc work $name $arc_name "points failed twice: [join $failed {, }]"
                }
            }
        }
        incr round
    }

    # tables
    dict for {name entry} $work {
        dict for {arc_name record} [dict get $entry arcs] {
            if {[dict get $record state] ne "done"} {
                continue
            }
            set slews [dict get $record slews]
            set loads [dict get $record loads]
            set values [table_values $slews $loads [dict get $record store]]
            set tables {}
            foreach group $groups {
                dict set tables $group [dict create index_1 $slews index_2 $loads \
                    values [dict get $values $group]]
            }
            dict set work $name arcs $arc_name tables $tables
            if {[dict get $work $name failures] ne {}} {
                continue
            }
            if {[catch {energy_tables [dict get $entry cell] $corner $record \
                    [dict get $entry leakage]} power]} {
                fail_arc work $name $arc_name "energy not measured: $power"
                continue
            }
            dict set work $name arcs $arc_name power $power
        }
        if {[dict get $work $name failures] ne {}} {
            continue
        }
        dict for {key record} [dict get $entry hidden] {
            if {[catch {hidden_tables [dict get $entry cell] $corner $record \
                    [dict get $entry leakage]} power]} {
                add_failure work $name "input power of [lindex $key 0] at [lindex $key 1]: $power"
                continue
            }
            dict set work $name hidden $key power $power
        }
    }
    return $work
}

# Session groups of the input power of a cell: for every state in which
# an input leaves the output where it is, that input switched at each kit
# slew of its arc, with the arc's smallest load and step rule
proc bulic::tables::hidden_groups {header entry} {
    set cell [dict get $entry cell]
    set groups {}
    foreach hidden [bulic::cells::hidden_states $cell] {
        set pin [dict get $hidden pin]
        set arc [capacitance_arc $cell $pin]
        set record [dict get $entry arcs [arc_name $arc]]
        if {![dict exists $record sizing]} {
            continue
        }
        set load [lindex [dict get $record loads] 0]
        set pairs [lmap slew [dict get $record kit_slews] {list $slew $load}]
        lappend groups [dict create kind hidden arc $arc side [dict get $hidden side] \
            points [plan_points $header [dict get $record sizing] [dict get $arc sense] $pairs]]
    }
    return $groups
}

# Keeps the outcome of a functional point under its range and end, once X
# is seen to settle within the window that the sizing of its arc gives an
# arc point at the same slew and load
proc bulic::tables::store_functional {work_name corner name group outcome} {
    upvar 1 $work_name work
    lassign $outcome verdict figures
    if {$verdict eq "pass"} {
        set arc_name [arc_name [dict get $group arc]]
        if {![dict exists $work $name arcs $arc_name sizing]} {
            set outcome [list fail "$arc_name has no sizing, so [dict get $group arc to] has no window to settle in"]
        } elseif {[catch {bulic::measure::functional_settled [dict get $work $name cell] $corner \
                $group [dict get $work $name arcs $arc_name sizing] $figures} value]} {
            set outcome [list fail $value]
        } else {
            set outcome [list pass $value]
        }
    }
    dict set work $name functional [list [dict get $group range] [dict get $group end]] $outcome
}

# A shifter is written with both of its ranges or left out
proc bulic::tables::fail_ranges {work_name name} {
    upvar 1 $work_name work
    foreach range {input_voltage_range output_voltage_range} {
        lassign [bulic::measure::range_verdict [dict get $work $name] $range] verdict value
        if {$verdict eq "fail"} {
            add_failure work $name "$range: $value"
        }
    }
}

# Keeps the figures of a hidden group's points, or fails the cell
proc bulic::tables::store_hidden {work_name name group outcomes} {
    upvar 1 $work_name work
    set pin [dict get $group arc from]
    set side [dict get $group side]
    set points {}
    set failed {}
    foreach point [dict get $group points] outcome $outcomes {
        lassign $outcome verdict value
        if {$verdict eq "pass"} {
            lappend points [dict create plan $point figures $value]
        } else {
            lappend failed $value
        }
    }
    if {$failed ne {}} {
        add_failure work $name "input power of $pin at $side: points failed twice: [join $failed {, }]"
        return
    }
    dict set work $name hidden [list $pin $side] [dict create pin $pin side $side points $points]
}

# Internal energy of an input with the output held, per power pin and
# input edge, over the slews of its points: {tables {PIN {rise_power
# TABLE fall_power TABLE}} points {SLEW ENERGY}}, each table one-dimensional
proc bulic::tables::hidden_tables {cell corner record leakage} {
    set slews {}
    set points {}
    foreach point [dict get $record points] {
        set plan [dict get $point plan]
        lappend slews [dict get $plan slew]
        dict set points [dict get $plan slew] [bulic::measure::hidden_energy $cell $corner \
            [dict get $record pin] [dict get $record side] $plan [dict get $point figures] $leakage]
    }
    return [dict create tables [power_tables $cell [dict create index_1 $slews] \
        [dict values $points]] points $points]
}

# Internal energy of one arc on its own grid, as {tables {PIN {rise_power
# TABLE fall_power TABLE}} points {{slew load} ENERGY}}, with the whole
# energy record of every grid point under points
proc bulic::tables::energy_tables {cell corner record leakage} {
    set slews [dict get $record slews]
    set loads [dict get $record loads]
    set store [dict get $record store]
    set arc [dict get $record arc]
    set points {}
    foreach slew $slews {
        foreach load $loads {
            set value [dict get $store [list $slew $load]]
            dict set points [list $slew $load] [bulic::measure::energy $cell $corner $arc \
                [dict get $value plan] [dict get $value figures] $leakage]
        }
    }
    return [dict create tables [power_tables $cell [dict create index_1 $slews index_2 $loads] \
        [dict values $points]] points $points]
}

# rise_power and fall_power tables of every power pin, on INDEX (index_1,
# and index_2 for a table of two), from ENERGIES in table order, each a
# record of bulic::measure::energy or hidden_energy
proc bulic::tables::power_tables {cell index energies} {
    set values {}
    foreach energy $energies {
        foreach edge {rise fall} {
            dict for {pin parts} [dict get $energy $edge] {
                dict lappend values [list $pin $edge] [dict get $parts internal]
            }
        }
    }
    set tables {}
    foreach pin [dict keys [bulic::measure::supplies $cell]] {
        foreach edge {rise fall} {
            dict set tables $pin ${edge}_power [dict merge $index \
                [dict create values [dict get $values [list $pin $edge]]]]
        }
    }
    return $tables
}

proc bulic::tables::fail_arc {work_name name arc_name reason} {
    upvar 1 $work_name work
    dict set work $name arcs $arc_name state failed
    add_failure work $name "$arc_name: $reason"
}

# dict lappend takes a single key, so the cell's entry is opened first
proc bulic::tables::add_failure {work_name name text} {
    upvar 1 $work_name work
    dict update work $name entry {
        dict lappend entry failures $text
    }
}

# Points an arc still needs: its grid and the midpoints of the grid, which
# are known before the grid runs. When all are in, the midpoints decide
# whether a round of refinement splits intervals, and the arc is done when
# no midpoint misses. A split interval's new grid points were midpoints of
# the round before, so a later round asks for new midpoints only.
proc bulic::tables::next_points {work_name name arc_name} {
    variable rounds
    variable axis_limit
    upvar 1 $work_name work
    set record [dict get $work $name arcs $arc_name]
    set store [dict get $record store]
    while 1 {
        set slews [dict get $record slews]
        set loads [dict get $record loads]
        set missing {}
        foreach slew $slews {
            foreach load $loads {
                if {![dict exists $store [list $slew $load]]} {
                    lappend missing [list $slew $load]
                }
            }
        }
        foreach point [midpoints $slews $loads] {
            if {![dict exists $store $point]} {
                lappend missing $point
            }
        }
        if {$missing ne {}} {
            return $missing
        }
        lassign [misses $slews $loads $store] split_slews split_loads worst
        dict set work $name arcs $arc_name worst_midpoint $worst
        if {$split_slews eq {} && $split_loads eq {}} {
            dict set work $name arcs $arc_name state done
            return {}
        }
        set round [expr {[dict get $record round] + 1}]
        set slews [split_index $slews $split_slews]
        set loads [split_index $loads $split_loads]
        if {$round > $rounds || [llength $slews] > $axis_limit || [llength $loads] > $axis_limit} {
            fail_arc work $name $arc_name [format \
                "midpoints still miss by %.2f of the bound after %d rounds" $worst [expr {$round - 1}]]
            return {}
        }
        dict set record round $round
        dict set record slews $slews
        dict set record loads $loads
        dict set work $name arcs $arc_name $record
    }
}

proc bulic::tables::netlist_text {cell variant} {
    switch -- $variant {
        plain {
            return [bulic::netlist::plain $cell]
        }
        extracted {
            return [bulic::extract::netlist $cell]
        }
        default {
            bulic::fail "netlist variant $variant is not built"
        }
    }
}

# Middle value of an index, the lower of the two middle ones when the
# count is even
proc bulic::tables::middle {values} {
    if {$values eq {}} {
        bulic::fail "an empty index has no middle value"
    }
    return [lindex $values [expr {([llength $values] - 1) / 2}]]
}

# Slew and load at which a pin's scalar capacitance is taken: the middle
# slew of the kit grid of the pin's arc, with its smallest load
proc bulic::tables::capacitance_condition {corner kit_cell arc} {
    lassign [kit_grid $corner $kit_cell $arc] slews loads
    return [list [index_value [middle $slews]] [index_value [lindex $loads 0]]]
}

# Least and greatest capacitance of each edge over VALUES, each a dict
# with rise_capacitance and fall_capacitance
proc bulic::tables::capacitance_ranges {values} {
    if {$values eq {}} {
        bulic::fail "a capacitance range needs at least one point"
    }
    set result {}
    foreach edge {rise fall} {
        set edge_values [lmap value $values {dict get $value ${edge}_capacitance}]
        dict set result ${edge}_capacitance_range \
            [list [tcl::mathfunc::min {*}$edge_values] [tcl::mathfunc::max {*}$edge_values]]
    }
    return $result
}

# The arc whose side state sensitises PIN, used for its capacitance
proc bulic::tables::capacitance_arc {cell pin} {
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc from] eq $pin} {
            return $arc
        }
    }
    bulic::fail "pin $pin of [dict get $cell name] starts no arc"
}
