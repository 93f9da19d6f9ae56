# ---------------------------------------------------------------------------
# histograms.tcl : error histograms against the kit's tables
# ---------------------------------------------------------------------------

namespace eval bulic::histograms {
    variable prefix sky130_fd_sc_hd__
    variable header {cell arc timing_type table index own_ps kit_ps}
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable kinds  {{level-shifted LH} {level-shifted HL_LH} always-on enable data}

    # A kit value smaller than this, in ps, gives no meaningful percentage
    variable floor 2.0

    # bin edges in percent, each belonging to the bin above it
    variable edges {-50 -40 -30 -20 -10 0 10 20 30 40 50}

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # descriptions loaded during one report, by cell name
    variable descriptions {}
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# bin/bulic histograms [--runs DIR] [--variants LIST] [--corners LIST] [--out FILE]
proc bulic::histograms::report {args} {
    variable descriptions
    set options [bulic::report::Options histograms $args [dict create runs build/signoff \
        variants {plain extracted} corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} out ""]]
    foreach key {runs variants corners} {
        if {[llength [dict get $options $key]] == 0} {
            bulic::fail "histograms needs at least one value of --$key"
        }
    }
    set runs [dict get $options runs]

    # A failed run must leave no report, never the one from before
    set out ""
    if {[dict get $options out] ne ""} {
        set out [file join [bulic::root] [dict get $options out]]
        file delete -- $out $out.tmp
    }

    # every file must be there before any is read
    set files {}
    foreach variant [dict get $options variants] {
        foreach corner [dict get $options corners] {
            set path [file join [bulic::root] $runs bulic-$variant models reference.$corner.csv]
            if {![file isfile $path]} {
                bulic::fail "reference file $path does not exist, so $variant at $corner has no histogram"
            }
            lappend files $variant $corner $path
        }
    }

    set descriptions {}
    set sections {}
    foreach {variant corner path} $files {
        set points [points $path bulic::histograms::Described]
        lappend sections [dict create variant $variant corner $corner points [llength $points] \
            rows [summary $points]]
    }

    set command "bin/bulic histograms"
    foreach {name value} $args {
        if {[llength $value] != 1} {
            set value "\"$value\""
        }
        append command " $name $value"
    }
    set folders [lmap variant [dict get $options variants] {
        file join $runs bulic-$variant models
    }]
    set text [report_text $sections $command [bulic::commit] $folders]
    if {[dict get $options out] eq ""} {
        puts -nonewline $text
    } else {
        bulic::write $out $text
        puts "wrote [dict get $options out]"
    }
    return 0
}

proc bulic::histograms::Described {name} {
    variable descriptions
    if {![dict exists $descriptions $name]} {
        dict set descriptions $name [bulic::cells::load $name]
    }
    return [dict get $descriptions $name]
}

# ---------------------------------------------------------------------------
# Arc classes
# ---------------------------------------------------------------------------

# Kind of the arcs from pin FROM of the cell described by CELL
proc bulic::histograms::kind {cell from} {
    set name [dict get $cell name]
    if {![dict exists $cell inputs $from]} {
        bulic::fail "cell $name has no input pin $from"
    }
    if {[dict exists $cell level_shifter]} {
        set type [dict get $cell level_shifter type]
        if {$type ni {LH HL_LH}} {
            bulic::fail "cell $name is a level shifter of type $type, which has no histogram class"
        }
        return "level-shifted $type"
    }
    if {[dict exists $cell always_on]} {
        return always-on
    }
    if {[dict exists $cell isolation] && [dict get $cell isolation enable] eq $from} {
        return enable
    }
    return data
}

# ---------------------------------------------------------------------------
# Reference file
# ---------------------------------------------------------------------------

# Points of one reference file, in file order, each a dict of cell, arc,
# table, index, own and kit (ps), kind and line. DESCRIBE is a command
# prefix that returns the description of a cell by its short name.
proc bulic::histograms::points {path describe} {
    variable prefix
    variable header
    variable tables
    variable number_pattern
    if {![file isfile $path]} {
        bulic::fail "reference file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        bulic::fail "$path line 1: the file is empty, with no header"
    }
    if {[lindex $lines 0] ne [join $header ,]} {
        bulic::fail "$path line 1: header is '[lindex $lines 0]', not '[join $header ,]'"
    }

    set points {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path line $number"
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            bulic::fail "$where: [llength $fields] fields, not [llength $header]"
        }
        lassign $fields cell arc timing_type table index own kit

        # fields
        if {[string first $prefix $cell] != 0} {
            bulic::fail "$where: cell '$cell' is not a $prefix cell"
        }
        set name [string range $cell [string length $prefix] end]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)-([A-Za-z_][A-Za-z0-9_]*)(@.+)?$} $arc -> from to]} {
            bulic::fail "$where: arc '$arc' is not FROM-TO or FROM-TO@WHEN"
        }
        if {![regexp {^[a-z_]+$} $timing_type]} {
            bulic::fail "$where: timing_type '$timing_type' is not a Liberty timing type"
        }
        if {$table ni $tables} {
            bulic::fail "$where: table '$table' is none of [join $tables {, }]"
        }
        if {![regexp {^[0-9]+ [0-9]+$} $index]} {
            bulic::fail "$where: index '$index' is not two grid positions"
        }
        foreach value [list $own $kit] field {own_ps kit_ps} {
            if {![regexp $number_pattern $value]} {
                bulic::fail "$where: $field '$value' is not a number"
            }
        }
        set key [list $name $arc $table $index]
        if {[dict exists $seen $key]} {
            bulic::fail "$where: $table of $cell $arc at index $index is given twice,\
                first on line [dict get $seen $key]"
        }
        dict set seen $key $number

        # class from the description
        if {[catch {{*}$describe $name} cell_facts options]} {
            if {[dict get $options -errorcode] eq "BULIC"} {
                bulic::fail "$where: $cell_facts"
            }
            return -options $options $cell_facts
        }
        if {[catch {kind $cell_facts $from} kind options]} {
            if {[dict get $options -errorcode] eq "BULIC"} {
                bulic::fail "$where: $kind"
            }
            return -options $options $kind
        }
        if {![dict exists $cell_facts outputs $to]} {
            bulic::fail "$where: cell $name has no output pin $to"
        }

        lappend points [dict create cell $name arc $arc table $table index $index \
            own [expr {double($own)}] kit [expr {double($kit)}] kind $kind line $number]
    }
    if {$points eq {}} {
        bulic::fail "$path line 2: the file holds a header and no point"
    }
    return $points
}

# ---------------------------------------------------------------------------
# Errors and bins
# ---------------------------------------------------------------------------

# {percent VALUE} for a kit value of at least the floor, else {ps VALUE}
proc bulic::histograms::point_error {own kit} {
    variable floor
    if {abs($kit) < $floor} {
        return [list ps [expr {$own - $kit}]]
    }
    return [list percent [expr {100.0 * ($own - $kit) / abs($kit)}]]
}

# 0 below the first edge, then one more for every edge at or below PERCENT
proc bulic::histograms::bin {percent} {
    variable edges
    set position 0
    foreach edge $edges {
        if {$percent >= $edge} {
            incr position
        }
    }
    return $position
}

# One row per class present, in the order of kinds and tables. A row holds
# kind, table, points, median and worst (a point with its error, or empty
# when every point is near zero), bins, near (count) and near_worst.
proc bulic::histograms::summary {points} {
    variable kinds
    variable tables
    variable edges
    set classes {}
    foreach point $points {
        dict lappend classes [list [dict get $point kind] [dict get $point table]] $point
    }

    set rows {}
    foreach kind $kinds {
        foreach table $tables {
            set key [list $kind $table]
            if {![dict exists $classes $key]} {
                continue
            }
            set bins [lrepeat [expr {[llength $edges] + 1}] 0]
            set errors {}
            set worst {}
            set near 0
            set near_worst {}
            foreach point [dict get $classes $key] {
                lassign [point_error [dict get $point own] [dict get $point kit]] unit value
                dict set point error $value
                if {$unit eq "ps"} {
                    incr near
                    if {$near_worst eq {} || abs($value) > abs([dict get $near_worst error])} {
                        set near_worst $point
                    }
                    continue
                }
                lappend errors $value
                set position [bin $value]
                lset bins $position [expr {[lindex $bins $position] + 1}]
                if {$worst eq {} || abs($value) > abs([dict get $worst error])} {
                    set worst $point
                }
            }
            set median ""
            if {$errors ne {}} {
                set median [bulic::report::Median $errors]
            }
            lappend rows [dict create kind $kind table $table \
                points [llength [dict get $classes $key]] median $median worst $worst \
                bins $bins near $near near_worst $near_worst]
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc bulic::histograms::report_text {sections command commit folders} {
    variable edges
    variable floor
    set lines {}
    lappend lines "# Error histograms against the kit's tables" ""
    lappend lines "Generated by `$command` at commit $commit. Do not edit." ""
    lappend lines "The points were read from the reference files that signoff's reference check\
        wrote in [join $folders { and }], one for each corner below."
    lappend lines ""
    lappend lines "The error of a point is (own - kit) / |kit| in percent, where own is the\
        library's value and kit is the kit's at the kit's index point. Where |kit| is below\
        [format %g $floor] ps no percentage is meaningful, and the point is counted as near zero with\
        its error in ps. The bins are 10 % wide from -50 % to +50 %, with one bin below and one\
        above, and are named by their lower edge. A value on an edge is counted in the bin above\
        it. Median and worst are taken over the points that have a percentage."
    lappend lines ""
    lappend lines "An arc is classed by its table and its kind. The kind is level-shifted LH or\
        HL_LH by the type of the level shifter, always-on for a cell on a backup rail, enable for\
        an arc from an isolation cell's enable pin, and data for every other arc."

    set labels [list "< [lindex $edges 0]"]
    foreach edge [lrange $edges 0 end-1] {
        lappend labels [format %+d $edge]
    }
    lappend labels ">= [format %+d [lindex $edges end]]"
    set rule [lrepeat [expr {[llength $labels] + 7}] ---]

    set section 0
    foreach entry $sections {
        lappend lines "" "## [incr section] [dict get $entry corner], [dict get $entry variant] netlist" ""
        lappend lines "The table below holds the [dict get $entry points] points of\
            reference.[dict get $entry corner].csv, in percent unless marked ps."
        lappend lines ""
        lappend lines "| Kind | Table | Points | Median | Worst | Worst at | [join $labels { | }] | Near zero |"
        lappend lines "|[join $rule |]|"
        foreach row [dict get $entry rows] {
            set median none
            set worst none
            set place ""
            if {[dict get $row worst] ne {}} {
                set median [format %+.1f [dict get $row median]]
                set worst [format %+.1f [dict get $row worst error]]
                set place [Place [dict get $row worst]]
            }
            set near [dict get $row near]
            if {$near} {
                append near [format " (worst %+.2f ps at %s)" [dict get $row near_worst error] \
                    [Place [dict get $row near_worst]]]
            }
            lappend lines "| [dict get $row kind] | [dict get $row table] | [dict get $row points] |\
                $median | $worst | $place | [join [dict get $row bins] { | }] | $near |"
        }
    }
    return "[join $lines \n]\n"
}

proc bulic::histograms::Place {point} {
    return "[dict get $point cell] [dict get $point arc] [dict get $point table]\
        index [dict get $point index]"
}
