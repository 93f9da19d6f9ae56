# ---------------------------------------------------------------------------
# kit_values.tcl : timing table values of one kit cell
# ---------------------------------------------------------------------------

namespace eval study {}

# Timing tables of SUBCKT in LIBFILE as {related_pin group} -> {index_1
# index_2 values}, in seconds and farads, values running over index_2
# fastest. The statements are parsed by the bench's kit reader, so a
# garbled table fails rather than being skipped.
proc study::kit_tables {libfile subckt} {
    set header [bulic::kit::header $libfile]
    set time [bulic::tables::unit_scale [dict get $header time_unit]]
    set load [bulic::tables::unit_scale [dict get $header capacitive_load_unit]]

    set index [bulic::kit::CellIndex $libfile]
    if {![dict exists $index $subckt]} {
        bulic::fail "cell $subckt not in $libfile"
    }
    set text [bulic::kit::Text $libfile]
    set start [dict get $index $subckt]
    set end [bulic::kit::BlockEnd $libfile $text $start]
    set tokens [bulic::kit::Tokens [string range $text $start $end] $start]
    lassign [bulic::kit::Body $libfile $text $tokens 0 library] items
    set items [lindex $items 0 2 1]

    set tables {}
    foreach pin [bulic::kit::Find $items group pin] {
        foreach timing [bulic::kit::Find [lindex $pin 2 1] group timing] {
            set children [lindex $timing 2 1]
            set related [bulic::kit::Attribute $libfile $text $children related_pin "a timing group"]
            foreach group {cell_rise cell_fall rise_transition fall_transition} {
                set found [bulic::kit::Find $children group $group]
                if {[llength $found] != 1} {
                    bulic::fail "$subckt $related: [llength $found] $group tables, not one"
                }
                dict set tables [list $related $group] \
                    [Table $libfile $text [lindex $found 0 2 1] $time $load]
            }
        }
    }
    if {$tables eq {}} {
        bulic::fail "$subckt has no timing table in $libfile"
    }
    return $tables
}

proc study::Table {libfile text children time load} {
    set table {}
    foreach {name scale} [list index_1 $time index_2 $load values $time] {
        set found [bulic::kit::Find $children complex $name]
        if {[llength $found] != 1} {
            bulic::fail "a timing table has [llength $found] $name statements"
        }
        set numbers {}
        foreach row [lindex $found 0 2] {
            foreach value [split $row ,] {
                lappend numbers [expr {[bulic::kit::Number $libfile $text \
                    [lindex $found 0 3] $name [string trim $value]] * $scale}]
            }
        }
        dict set table $name $numbers
    }
    set size [expr {[llength [dict get $table index_1]] * [llength [dict get $table index_2]]}]
    if {[llength [dict get $table values]] != $size} {
        bulic::fail "a timing table holds [llength [dict get $table values]] values, not $size"
    }
    return $table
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
