# ---------------------------------------------------------------------------
# kit_values.tcl : timing table values of one kit cell
# ---------------------------------------------------------------------------

namespace eval study {}

# Timing tables of SUBCKT in LIBFILE as {related_pin group} -> {index_1
# index_2 values}, in seconds and farads, values running over index_2
# fastest. The bench's kit reader checks each table's rows against its
# index, so a garbled table fails rather than being skipped.
proc study::kit_tables {libfile subckt} {
    set header [bulic::kit::header $libfile]
    set time [bulic::tables::unit_scale [dict get $header time_unit]]
    set load [bulic::tables::unit_scale [dict get $header capacitive_load_unit]]

    set tables {}
    foreach table [dict get [bulic::kit::cell $libfile $subckt] tables] {
        set group [dict get $table group]
        if {[dict get $table kind] ne "timing"
                || $group ni {cell_rise cell_fall rise_transition fall_transition}} {
            continue
        }
        set key [list [dict get $table related_pin] $group]
        if {[dict exists $tables $key]} {
            bulic::fail "$subckt [lindex $key 0]: two $group tables, not one"
        }
        if {![dict exists $table values] || ![dict exists $table index_2]} {
            bulic::fail "$subckt [lindex $key 0]: $group has no two-axis values"
        }
        dict set tables $key [dict create \
            index_1 [lmap value [dict get $table index_1] {expr {$value * $time}}] \
            index_2 [lmap value [dict get $table index_2] {expr {$value * $load}}] \
            values  [lmap value [concat {*}[dict get $table values]] {expr {$value * $time}}]]
    }
    if {$tables eq {}} {
        bulic::fail "$subckt has no timing table in $libfile"
    }
    return $tables
}

# Kit value of TABLE at grid position ROW (index_1) and COLUMN (index_2)
proc study::kit_value {table row column} {
    set width [llength [dict get $table index_2]]
    return [lindex [dict get $table values] [expr {$row * $width + $column}]]
}

# Slope of a table between its two greatest loads, median over the slews
proc study::kit_slope {table} {
    set loads [dict get $table index_2]
    set last [expr {[llength $loads] - 1}]
    set span [expr {[lindex $loads $last] - [lindex $loads $last-1]}]
    set slopes {}
    for {set row 0} {$row < [llength [dict get $table index_1]]} {incr row} {
        lappend slopes [expr {([kit_value $table $row $last] - [kit_value $table $row [expr {$last - 1}]]) / $span}]
    }
    return [median $slopes]
}

# Output drive per drawn finger of each cell of FAMILY ({name fingers ...}),
# from the kit's transition slopes, relative to the first cell. A kit
# whose tables scale as the layout is drawn gives 1 everywhere.
proc study::kit_family_text {libfile family} {
    lassign $family first first_fingers
    set reference [kit_tables $libfile [bulic::cells::subckt $first]]
    set lines [list "" "Kit drive per drawn output finger, relative to $first, from the slope of each transition table between its two greatest loads (1 means the kit scales as drawn)." ""]
    lappend lines "| cell | fingers | A rise_transition | A fall_transition | SLEEP rise_transition | SLEEP fall_transition |" \
        "|---|---|---|---|---|---|"
    foreach {name fingers} $family {
        set tables [kit_tables $libfile [bulic::cells::subckt $name]]
        set cells [list $name $fingers]
        foreach pin {A SLEEP} {
            foreach group {rise_transition fall_transition} {
                if {![dict exists $tables [list $pin $group]]} {
                    lappend cells "no arc"
                    continue
                }
                set ratio [expr {[kit_slope [dict get $reference [list $pin $group]]]
                    / [kit_slope [dict get $tables [list $pin $group]]] * $first_fingers / $fingers}]
                lappend cells [format %.2f $ratio]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}
