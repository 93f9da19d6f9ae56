# ---------------------------------------------------------------------------
# study.tcl : kit tables against both model sets
# ---------------------------------------------------------------------------

namespace eval bulic::study {
    variable folder [file dirname [file normalize [info script]]]

    variable cells {lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_inputiso1n_1
                    lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1
                    lpflow_clkbufkapwr_2}
    variable corners  {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}
    variable variants {plain extracted}
    variable sets     {combined micro-binned}

    # The stress part of the variant difference is run on the plain
    # netlist with its CDL stress terms taken off, at tt on the combined
    # models only.
    variable unstressed_cells {lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_inputiso1n_1
                               lpflow_lsbuf_lh_isowell_4 lpflow_clkbufkapwr_2}

    variable tables {cell_rise cell_fall rise_transition fall_transition}

    # extracted median bound and the absolute floor of the specification
    variable bound 0.10
    variable floor 2e-12

    # Windows are sized from the kit's own figures with this margin, and
    # each output edge gets this many steps
    variable window_gain    2.0
    variable settle_tau     5.0
    variable steps_per_edge 20.0
    variable lead_time      20e-12

    variable csv_header {cell,corner,variant,models,arc,table,slew_ps,load_ff,kit_ps,sim_ps}
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc bulic::study::template {name} {
    variable folder
    return [Text [file join $folder $name.sp]]
}

proc bulic::study::Text {path} {
    if {![file readable $path]} {
        bulic::fail "$path is not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The micro-binned library sits beside the combined one in the kit's
# libs.tech, under ngspice/
proc bulic::study::models {corner set} {
    set combined [dict get $corner models]
    switch -- $set {
        combined {
            set path $combined
        }
        micro-binned {
            set path [file join [file dirname [file dirname $combined]] ngspice sky130.lib.spice]
        }
        default {
            bulic::fail "unknown model set $set (known sets: combined, micro-binned)"
        }
    }
    if {![file isfile $path]} {
        bulic::fail "the $set model library is not at $path"
    }
    return $path
}

proc bulic::study::netlist {cell variant} {
    switch -- $variant {
        plain {
            return [bulic::netlist::plain $cell]
        }
        extracted {
            return [bulic::extract::netlist $cell]
        }
        unstressed {
            return [unstressed [bulic::netlist::plain $cell]]
        }
    }
    bulic::fail "unknown study variant $variant (known: plain, extracted, unstressed)"
}

# Plain netlist with the CDL's sa, sb and sd taken off every device. A
# netlist with no stress term fails, because the run would equal plain.
proc bulic::study::unstressed {text} {
    set count [regsub -all -line {[ \t]+s[abd]=[^ \t]+} $text "" result]
    if {$count == 0} {
        bulic::fail "the netlist carries no stress terms to take off"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Kit points
# ---------------------------------------------------------------------------

# Every kit table is read with index_1 as the input slew and index_2 as the
# load, so a template whose variables say otherwise fails.
proc bulic::study::CheckTemplate {libfile name} {
    variable checked
    if {[info exists checked] && [dict exists $checked $libfile $name]} {
        return
    }
    set text [bulic::kit::Text $libfile]
    set pattern [format {lu_table_template\s*\(\s*"?%s"?\s*\)} [string map {. \\.} $name]]
    if {![regexp -indices $pattern $text found]} {
        bulic::fail "$libfile has no lu_table_template $name"
    }
    set start [lindex $found 1]
    set body [string range $text $start [string first "\x7d" $text $start]]
    foreach variable {variable_1 variable_2} expected {input_net_transition total_output_net_capacitance} {
        if {![regexp "$variable\\s*:\\s*\"?(\[a-z_\]+)\"?\\s*;" $body -> value] || $value ne $expected} {
            bulic::fail "$libfile: $variable of template $name is not $expected"
        }
    }
    dict set checked $libfile $name 1
}

# The four tables of ARC in the kit cell, one of each, on one grid
proc bulic::study::kit_tables {libfile kit_cell arc} {
    variable tables
    set found [dict create]
    foreach table [dict get $kit_cell tables] {
        if {[dict get $table kind] ne "timing" || [dict get $table group] ni $tables
                || [dict get $table pin] ne [dict get $arc to]
                || [dict get $table related_pin] ne [dict get $arc from]} {
            continue
        }
        set group [dict get $table group]
        if {[dict exists $found $group]} {
            bulic::fail "kit cell [dict get $kit_cell name] has two $group tables from [dict get $arc from]"
        }
        if {![dict exists $table values] || ![dict exists $table index_2]} {
            bulic::fail "kit $group of [dict get $kit_cell name] from [dict get $arc from] has no two-axis values"
        }
        CheckTemplate $libfile [dict get $table template]
        dict set found $group $table
    }
    foreach group $tables {
        if {![dict exists $found $group]} {
            bulic::fail "kit cell [dict get $kit_cell name] has no $group from [dict get $arc from]"
        }
        foreach axis {index_1 index_2} {
            if {[dict get $found $group $axis] ne [dict get $found cell_rise $axis]} {
                bulic::fail "kit $group of [dict get $kit_cell name] from [dict get $arc from]\
                    has another $axis than its cell_rise"
            }
        }
    }
    return $found
}

# Every index point of the arc's kit grid, in seconds and farads, with the
# kit's four figures there
proc bulic::study::kit_points {corner kit_cell arc} {
    variable tables
    set header [dict get $corner header]
    set time [bulic::tables::unit_scale [dict get $header time_unit]]
    set farad [bulic::tables::unit_scale [dict get $header capacitive_load_unit]]
    set found [kit_tables [dict get $corner libfile] $kit_cell $arc]
    set grid [dict get $found cell_rise]
    set points {}
    set row -1
    foreach slew [dict get $grid index_1] {
        incr row
        set column -1
        foreach load [dict get $grid index_2] {
            incr column
            set kit [dict create]
            foreach group $tables {
                dict set kit $group [expr {[lindex [dict get $found $group values] $row $column] * $time}]
            }
            lappend points [dict create slew [expr {$slew * $time}] load [expr {$load * $farad}] kit $kit]
        }
    }
    return $points
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Output edge and its tables after the input rise, then after the fall
proc bulic::study::edges {arc} {
    if {[dict get $arc sense] eq "negative_unate"} {
        return {fall cell_fall fall_transition rise cell_rise rise_transition}
    }
    return {rise cell_rise rise_transition fall cell_fall fall_transition}
}

# Stop, step and edge times of a point, from the kit's figures there. An
# output that has not settled by the end of its window fails the point.
proc bulic::study::timing {header arc point} {
    variable window_gain
    variable settle_tau
    variable steps_per_edge
    variable lead_time
    set slew [dict get $point slew]
    set kit [dict get $point kit]
    set derate [dict get $header slew_derate_from_library]
    set ramps [list [bulic::decks::ramp $header $slew rise] [bulic::decks::ramp $header $slew fall]]
    set windows {}
    set shortest [tcl::mathfunc::min {*}$ramps]
    foreach {edge delay transition} [edges $arc] ramp $ramps {
        set out [dict get $kit $transition]
        set tau [bulic::decks::time_constant $header $out $edge]
        lappend windows [expr {$ramp + $window_gain * (max([dict get $kit $delay], 0.0) + $settle_tau * $tau)}]
        set shortest [expr {min($shortest, $out * $derate)}]
    }
    set step [bulic::decks::round [expr {$shortest / $steps_per_edge}] 3]
    set rise_start [bulic::decks::round $lead_time 3]
    set fall_start [bulic::decks::round [expr {$rise_start + [lindex $windows 0]}] 3]
    set stop [bulic::decks::round [expr {$fall_start + [lindex $windows 1]}] 3]
    return [dict create step $step stop $stop rise_start $rise_start fall_start $fall_start \
        rise_ramp [lindex $ramps 0] fall_ramp [lindex $ramps 1]]
}

# Delay and slew measures, the input on its own rail and the output on its
# related power rail, as the bench measures them
proc bulic::study::measures {cell corner arc} {
    set header [dict get $corner header]
    set from [dict get $arc from]
    set to [dict get $arc to]
    lassign [bulic::decks::pin_swing $cell $corner $from] in_low in_high
    lassign [bulic::decks::pin_swing $cell $corner $to] out_low out_high
    set lines {}
    foreach {out_edge -  -} [edges $arc] in_edge {rise fall} {
        set in_level [bulic::measure::level $in_low $in_high [dict get $header input_threshold_pct_$in_edge]]
        set out_level [bulic::measure::level $out_low $out_high [dict get $header output_threshold_pct_$out_edge]]
        lappend lines [format "meas tran delay_%s trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1" \
            $out_edge $from $in_level $in_edge $to $out_level $out_edge]
    }
    foreach edge {rise fall} {
        set lower [bulic::measure::level $out_low $out_high [dict get $header slew_lower_threshold_pct_$edge]]
        set upper [bulic::measure::level $out_low $out_high [dict get $header slew_upper_threshold_pct_$edge]]
        set levels [expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}]
        lappend lines [format "meas tran slew_%s trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1" \
            $edge $to [lindex $levels 0] $edge $to [lindex $levels 1] $edge]
    }
    lappend lines "meas tran settle_first find v($to) at=\$&first_end"
    lappend lines "meas tran settle_last find v($to) at=\$&last_end"
    return [join $lines "\n    "]
}

proc bulic::study::arc_text {cell corner arc points first} {
    set header [dict get $corner header]
    lassign [bulic::decks::pin_swing $cell $corner [dict get $arc from]] low high
    set columns {loads load rise_starts rise_start fall_starts fall_start rise_ramps rise_ramp
                 fall_ramps fall_ramp stops stop steps step}
    set fields [dict create]
    foreach point $points {
        set timing [dict merge [timing $header $arc $point] [dict create load [dict get $point load]]]
        foreach {column key} $columns {
            dict lappend fields $column [bulic::decks::round [dict get $timing $key] 6]
        }
    }
    dict for {column values} $fields {
        dict set fields $column [join $values " "]
    }
    return [bulic::decks::fill [template arc] [dict merge $fields [dict create \
        count [llength $points] first $first last [expr {$first + [llength $points] - 1}] \
        from [dict get $arc from] to [dict get $arc to] from_low $low from_high $high \
        sides [bulic::decks::side_lines $cell $corner [dict get $arc from] [dict get $arc side]] \
        measures [measures $cell $corner $arc]]]]
}

# The kit reader parses a cell afresh on every call, and sessions of both
# netlists and model sets share it
proc bulic::study::KitCell {libfile subckt} {
    variable kit_cells
    if {![info exists kit_cells] || ![dict exists $kit_cells $libfile $subckt]} {
        dict set kit_cells $libfile $subckt [bulic::kit::cell $libfile $subckt]
    }
    return [dict get $kit_cells $libfile $subckt]
}

# One session of a cell: every arc at every kit point, or at the points of
# ONLY, each {row column} of the kit grid. Returns the deck and its plan,
# one {arc point} a point in the order of the deck.
proc bulic::study::session {cell_name corner_name variant set {only {}}} {
    set cell [bulic::cells::load $cell_name]
    set corner [bulic::tables::corner $corner_name]
    set kit_cell [KitCell [dict get $corner libfile] [bulic::cells::subckt $cell_name]]
    set texts {}
    set plan {}
    foreach arc [dict get $cell arcs] {
        set points [kit_points $corner $kit_cell $arc]
        if {$only ne {}} {
            set size [llength [dict get [kit_tables [dict get $corner libfile] $kit_cell $arc] cell_rise index_2]]
            set points [lmap place $only {
                lassign $place row column
                if {$row < 0 || $column < 0 || $column >= $size || $row * $size + $column >= [llength $points]} {
                    bulic::fail "kit grid of [bulic::tables::arc_name $arc] has no point $row $column"
                }
                lindex $points [expr {$row * $size + $column}]
            }]
        }
        lappend texts [arc_text $cell $corner $arc $points [llength $plan]]
        foreach point $points {
            lappend plan [list $arc $point]
        }
    }
    set deck [bulic::decks::fill [template session] [dict create \
        cell $cell_name corner $corner_name variant $variant set $set \
        models [models $corner $set] process [dict get $corner process] \
        temperature [dict get $corner temperature] options $bulic::decks::options \
        netlist [string trim [netlist $cell $variant]] \
        rails [bulic::decks::rail_sources $cell $corner] \
        inputs [bulic::decks::input_sources $cell $corner] \
        ports [dict get $cell ports] subckt [bulic::cells::subckt $cell_name] \
        output [bulic::decks::output_pin $cell] \
        arcs [string trim [join $texts \n\n]]]]
    return [list $deck $plan]
}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

# Figures of every planned point from the session's log, as library values
# in seconds. A missing point, figure or end line, an unread value or an
# output that has not settled fails, naming the point.
proc bulic::study::parse {log cell_name corner_name plan} {
    set cell [bulic::cells::load $cell_name]
    set corner [bulic::tables::corner $corner_name]
    set printed [dict create]
    set index ""
    foreach line [split $log \n] {
        if {[regexp {^study point (\d+)\s*$} $line -> index]} {
            if {[dict exists $printed $index]} {
                bulic::fail "study point $index is printed twice"
            }
            dict set printed $index {}
        } elseif {$index ne "" && [regexp {^(delay_rise|delay_fall|slew_rise|slew_fall|settle_first|settle_last) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                bulic::fail "study point $index: $name value '$value' is not a number"
            }
            dict set printed $index $name $value
        }
    }
    if {![regexp -line {^study end\s*$} $log]} {
        bulic::fail "the session of $cell_name at $corner_name did not reach its end"
    }
    set figures {}
    set index -1
    foreach item $plan {
        incr index
        lassign $item arc point
        if {![dict exists $printed $index]} {
            bulic::fail "study point $index of $cell_name at $corner_name is missing"
        }
        if {[catch {Point $cell $corner $arc [dict get $printed $index]} result]} {
            bulic::fail "study point $index of $cell_name at $corner_name,\
                [bulic::tables::arc_name $arc]: $result"
        }
        lappend figures $result
    }
    return $figures
}

proc bulic::study::Point {cell corner arc printed} {
    foreach name {delay_rise delay_fall slew_rise slew_fall settle_first settle_last} {
        if {![dict exists $printed $name]} {
            bulic::fail "figure $name missing"
        }
    }
    return [bulic::measure::edge_figures $cell $corner $arc $printed]
}

# Lines of the points file for one session, in ps and fF
proc bulic::study::rows {cell corner variant set plan figures} {
    variable tables
    set lines {}
    foreach item $plan figure $figures {
        lassign $item arc point
        foreach table $tables {
            lappend lines [join [list $cell $corner $variant $set [bulic::tables::arc_name $arc] $table \
                [format %.6g [expr {[dict get $point slew] * 1e12}]] \
                [format %.6g [expr {[dict get $point load] * 1e15}]] \
                [format %.6g [expr {[dict get $point kit $table] * 1e12}]] \
                [format %.6g [expr {[dict get $figure $table] * 1e12}]]] ,]
        }
    }
    return $lines
}

# Points file as a list of dicts. The header must be exact, and a line with
# another number of fields, a value that is no number, an unknown table or
# a point given twice fails, naming its line.
proc bulic::study::read_points {path} {
    variable csv_header
    variable tables
    if {![file isfile $path]} {
        bulic::fail "points file $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne $csv_header} {
        bulic::fail "$path line 1: the header is not $csv_header"
    }
    set names [split $csv_header ,]
    set points {}
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} {
            bulic::fail "$path line $number: [llength $fields] fields, not [llength $names]"
        }
        set point [dict create]
        foreach name $names value $fields {
            if {$name in {slew_ps load_ff kit_ps sim_ps} && ![string is double -strict $value]} {
                bulic::fail "$path line $number: $name '$value' is not a number"
            }
            dict set point $name $value
        }
        if {[dict get $point table] ni $tables} {
            bulic::fail "$path line $number: table [dict get $point table] is not one of $tables"
        }
        set key [lrange $fields 0 7]
        if {[dict exists $seen $key]} {
            bulic::fail "$path line $number: the point of line [dict get $seen $key] is given again"
        }
        dict set seen $key $number
        lappend points $point
    }
    if {$points eq {}} {
        bulic::fail "$path holds no point"
    }
    return $points
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc bulic::study::median {values} {
    if {$values eq {}} {
        bulic::fail "median of no value"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Median ratio of kit over simulation and median error of the simulation
# against the kit, for each cell, corner, variant and model set. A point
# whose kit or simulated value lies below the floor in magnitude gives no
# meaningful ratio and is counted as near zero.
proc bulic::study::summary {points} {
    variable floor
    set floor_ps [expr {$floor * 1e12}]
    set groups [dict create]
    foreach point $points {
        set key [list [dict get $point cell] [dict get $point corner] \
            [dict get $point variant] [dict get $point models]]
        set kit [dict get $point kit_ps]
        set sim [dict get $point sim_ps]
        if {abs($kit) < $floor_ps || abs($sim) < $floor_ps} {
            dict update groups $key group {dict incr group near_zero}
            continue
        }
        dict update groups $key group {
            dict lappend group ratios [expr {$kit / $sim}]
            dict lappend group errors [expr {abs($sim - $kit) / abs($kit)}]
        }
    }
    set result [dict create]
    dict for {key group} $groups {
        if {![dict exists $group ratios]} {
            bulic::fail "[join $key {, }]: every point lies below the floor"
        }
        dict set result $key [dict create \
            ratio  [median [dict get $group ratios]] \
            error  [median [dict get $group errors]] \
            points [llength [dict get $group ratios]] \
            near_zero [expr {[dict exists $group near_zero] ? [dict get $group near_zero] : 0}]]
    }
    return $result
}

# Ratio at CORNER over the ratio at tt, for the same cell, variant and set
proc bulic::study::shift {summary cell corner variant set} {
    foreach name [list $corner tt_025C_1v80] {
        set key [list $cell $name $variant $set]
        if {![dict exists $summary $key]} {
            bulic::fail "no figures for [join $key {, }]"
        }
    }
    return [expr {[dict get $summary [list $cell $corner $variant $set] ratio]
                  / [dict get $summary [list $cell tt_025C_1v80 $variant $set] ratio]}]
}

# Reason of one cell's miss at a corner on the combined models. The model
# set is the reason only when the cell holds the bound at tt and its tt
# ratio, moved by the shift that the micro-binned models give the same
# cell, lies in the band of ratios within which the error holds the bound.
proc bulic::study::reason {summary cell corner variant} {
    variable bound
    set here [dict get $summary [list $cell $corner $variant combined]]
    set typical [dict get $summary [list $cell tt_025C_1v80 $variant combined]]
    set micro [shift $summary $cell $corner $variant micro-binned]
    set moved [expr {[dict get $typical ratio] * $micro}]
    set low [expr {1.0 / (1.0 + $bound)}]
    set high [expr {1.0 / (1.0 - $bound)}]
    set result [dict create error [dict get $here error] tt_error [dict get $typical error] \
        combined_shift [shift $summary $cell $corner $variant combined] \
        micro_shift $micro moved $moved]
    if {[dict get $here error] <= $bound} {
        dict set result reason holds
    } elseif {[dict get $typical error] > $bound} {
        dict set result reason "unexplained, misses at tt"
    } elseif {$moved < $low || $moved > $high} {
        dict set result reason "unexplained, outside the micro-binned band"
    } else {
        dict set result reason "model set"
    }
    return $result
}

# Median change of each table when the stress terms are taken off, point
# by point against the plain run of the same cell
proc bulic::study::stress {points} {
    variable tables
    set plain [dict create]
    foreach point $points {
        if {[dict get $point variant] eq "plain" && [dict get $point models] eq "combined"
                && [dict get $point corner] eq "tt_025C_1v80"} {
            dict set plain [StressKey $point] [dict get $point sim_ps]
        }
    }
    set changes [dict create]
    foreach point $points {
        if {[dict get $point variant] ne "unstressed"} {
            continue
        }
        set key [StressKey $point]
        if {![dict exists $plain $key]} {
            bulic::fail "unstressed point [join $key {, }] has no plain point at tt on the combined models"
        }
        set before [dict get $plain $key]
        if {abs($before) < $bulic::study::floor * 1e12} {
            continue
        }
        dict lappend changes [list [dict get $point cell] [dict get $point arc] [dict get $point table]] \
            [expr {([dict get $point sim_ps] - $before) / abs($before)}]
    }
    return [dict map {key values} $changes {median $values}]
}

proc bulic::study::StressKey {point} {
    return [list [dict get $point cell] [dict get $point arc] [dict get $point table] \
        [dict get $point slew_ps] [dict get $point load_ff]]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc bulic::study::Percent {value} {
    return [format "%.1f %%" [expr {100.0 * $value}]]
}

proc bulic::study::ratio_table {summary variant} {
    variable cells
    variable corners
    variable sets
    set lines [list "| Cell | Models | [join $corners { | }] |" \
        "|---|---|[string repeat ---| [llength $corners]]"]
    foreach cell $cells {
        foreach set $sets {
            set values {}
            foreach corner $corners {
                set key [list $cell $corner $variant $set]
                if {![dict exists $summary $key]} {
                    bulic::fail "no figures for [join $key {, }]"
                }
                lappend values [format "%.3f (%s)" [dict get $summary $key ratio] \
                    [Percent [dict get $summary $key error]]]
            }
            lappend lines "| $cell | $set | [join $values { | }] |"
        }
    }
    return [join $lines \n]
}

proc bulic::study::shift_table {summary} {
    variable cells
    variable corners
    variable variants
    variable sets
    set others [lrange $corners 1 end]
    set lines [list "| Cell | Netlist | Models | [join $others { | }] |" \
        "|---|---|---|[string repeat ---| [llength $others]]"]
    foreach cell $cells {
        foreach variant $variants {
            foreach set $sets {
                set values [lmap corner $others {format %.3f [shift $summary $cell $corner $variant $set]}]
                lappend lines "| $cell | $variant | $set | [join $values { | }] |"
            }
        }
    }
    return [join $lines \n]
}

proc bulic::study::reason_table {summary left_out} {
    variable cells
    set lines [list "| Corner | Cell | Error | Error at tt | Shift, combined | Shift, micro-binned | tt ratio moved | Reason |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach corner $left_out {
        foreach cell $cells {
            set found [reason $summary $cell $corner extracted]
            lappend lines [format "| %s | %s | %s | %s | %.3f | %.3f | %.3f | %s |" $corner $cell \
                [Percent [dict get $found error]] [Percent [dict get $found tt_error]] \
                [dict get $found combined_shift] [dict get $found micro_shift] \
                [dict get $found moved] [dict get $found reason]]
        }
    }
    return [join $lines \n]
}

proc bulic::study::stress_table {changes} {
    variable tables
    set lines [list "| Cell | Arc | [join $tables { | }] |" "|---|---|[string repeat ---| [llength $tables]]"]
    set arcs [lsort -unique [lmap key [dict keys $changes] {lrange $key 0 1}]]
    foreach arc $arcs {
        set values [lmap table $tables {
            set key [list {*}$arc $table]
            if {![dict exists $changes $key]} {
                bulic::fail "no stress change for [join $key {, }]"
            }
            format "%+.1f %%" [expr {100.0 * [dict get $changes $key]}]
        }]
        lappend lines "| [lindex $arc 0] | [lindex $arc 1] | [join $values { | }] |"
    }
    return [join $lines \n]
}
