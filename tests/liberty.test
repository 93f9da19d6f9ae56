# ---------------------------------------------------------------------------
# liberty.test : library text written from results composed in the test
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set corner  [bulic::tables::corner tt_025C_1v80]
set libfile [dict get $corner libfile]
set header  [bulic::kit::header $libfile]
set time    [bulic::tables::unit_scale [dict get $header time_unit]]
set load    [bulic::tables::unit_scale [dict get $header capacitive_load_unit]]

# ---------------------------------------------------------------------------
# Reading the written text
# ---------------------------------------------------------------------------

# Lists of numbers equal to within a part in 1e9
proc nearList {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($want - $got) > max(abs($want) * 1e-9, 1e-30)} {
            return 0
        }
    }
    return 1
}

# Bodies of the groups KIND at the top level of TEXT, as name body pairs
proc groups {text kind} {
    set found {}
    set depth 0
    set start 0
    set length [string length $text]
    for {set at 0} {$at < $length} {incr at} {
        set char [string index $text $at]
        if {$char eq "\{"} {
            if {$depth == 0} {
                set head [string range $text $start $at-1]
                set open $at
            }
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                if {[regexp "(?:^|\[;\\s\])$kind\\s*\\(\\s*\"?(\[^\")\]*)\"?\\s*\\)\\s*\$" $head -> name]} {
                    lappend found $name [string range $text $open+1 $at-1]
                }
                set start [expr {$at + 1}]
            }
        } elseif {$char eq ";" && $depth == 0} {
            set start [expr {$at + 1}]
        }
    }
    return $found
}

proc group {text kind name} {
    set found [groups $text $kind]
    if {![dict exists $found $name]} {
        error "no $kind group $name"
    }
    return [dict get $found $name]
}

# TEXT with every nested group taken out
proc topLevel {text} {
    set kept ""
    set depth 0
    foreach char [split $text ""] {
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
        } elseif {$depth == 0} {
            append kept $char
        }
    }
    return $kept
}

# Values of simple attribute NAME at the top level of TEXT, unquoted
proc attributes {text name} {
    set values {}
    foreach {- value} [regexp -all -inline "(?:^|\[;\\s\])$name\\s*:\\s*(\[^;\]*);" [topLevel $text]] {
        lappend values [string trim [string trim $value] \"]
    }
    return $values
}

# Arguments of complex attribute NAME at the top level of TEXT
proc complexes {text name} {
    set values {}
    foreach {- value} [regexp -all -inline "(?:^|\[;\\s\])$name\\s*\\((\[^)\]*)\\)\\s*;" [topLevel $text]] {
        lappend values [lmap part [split $value ,] {string trim [string trim $part] \"}]
    }
    return $values
}

# Rows of a table group's values, each a list of numbers
proc tableRows {table} {
    regexp {values\s*\((.*)\)\s*;} $table -> values
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $values] {
        lappend rows [lmap value [split $row ,] {string trim $value}]
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Results composed in the test
# ---------------------------------------------------------------------------

# Tables are in seconds, listed over index_2 fastest, so the first three
# values of each form the row of the first slew.
proc handArc {arc offset} {
    set slews {1e-11 1.5e-10}
    set loads {1e-15 1e-14 5e-14}
    set tables {}
    set shift 0.0
    foreach group {cell_rise cell_fall rise_transition fall_transition} {
        set values {}
        foreach value {1.5e-10 2e-10 4e-10 2.5e-10 3e-10 5e-10} {
            lappend values [expr {$value + $offset + $shift}]
        }
        dict set tables $group [dict create index_1 $slews index_2 $loads values $values]
        set shift [expr {$shift + 1e-11}]
    }
    return [dict create arc $arc slews $slews loads $loads tables $tables]
}

# Energy tables in joules, each power pin and edge with its own values so a
# swapped rail or edge shows
proc handPower {record rails offset} {
    set tables {}
    set shift 0.0
    foreach rail $rails {
        foreach group {rise_power fall_power} {
            set values {}
            foreach value {1e-15 2e-15 5e-15 1.5e-15 2.5e-15 5.5e-15} {
                lappend values [expr {$value + $offset + $shift}]
            }
            dict set tables $rail $group [dict create index_1 [dict get $record slews] \
                index_2 [dict get $record loads] values $values]
            set shift [expr {$shift + 1e-16}]
        }
    }
    return [dict create tables $tables points {}]
}

proc handResult {name} {
    global libfile
    set cell [bulic::cells::load $name]
    set kit_cell [bulic::kit::cell $libfile [bulic::cells::subckt $name]]
    set rails [dict keys [bulic::measure::supplies $cell]]
    set arcs {}
    set offset 0.0
    foreach arc [dict get $cell arcs] {
        set record [handArc $arc $offset]
        dict set record power [handPower $record $rails [expr {$offset * 1e-5}]]
        dict set arcs [bulic::tables::arc_name $arc] $record
        set offset [expr {$offset + 1e-10}]
    }

    # leakage in watts, every state and rail its own value
    set leakage {}
    set watts 1e-12
    foreach state [bulic::measure::states $cell] {
        foreach rail $rails {
            dict set leakage [bulic::measure::state_key $cell $state] $rail $watts
            set watts [expr {$watts * 2.0}]
        }
    }
    set pins {}
    foreach pin [dict keys [dict get $cell inputs]] {
        dict set pins $pin [dict create capacitance 2e-15 \
            rise_capacitance 2.2e-15 fall_capacitance 1.8e-15 \
            rise_capacitance_range {2.1e-15 2.5e-15} fall_capacitance_range {1.6e-15 1.9e-15}]
    }
    # input energy with the output held, each pin and edge its own values
    set hidden {}
    set joules 1e-15
    foreach held [bulic::cells::hidden_states $cell] {
        set tables {}
        foreach rail $rails {
            foreach group {rise_power fall_power} {
                dict set tables $rail $group [dict create index_1 {1e-11 1e-10 1.5e-9} \
                    values [list $joules [expr {$joules * 1.5}] [expr {$joules * 3}]]]
                set joules [expr {$joules * 2.0}]
            }
        }
        dict set hidden [list [dict get $held pin] [dict get $held side]] [dict merge $held \
            [dict create power [dict create tables $tables points {}]]]
    }

    # a functional run passed at both ends of every range it checks, X
    # settled well inside the window of an arc point after each edge
    set functional {}
    foreach range [bulic::tables::checked_ranges $cell] {
        foreach end {low high} {
            dict set functional [list $range $end] {pass {functional_rise_after 1e-9 functional_rise_window 3e-9
                                                         functional_fall_after 1e-9 functional_fall_window 3e-9}}
        }
    }
    return [dict create cell $cell kit_cell $kit_cell arcs $arcs pins $pins \
        leakage $leakage hidden $hidden functional $functional failures {}]
}

set isolation lpflow_isobufsrc_1
set shifter   lpflow_lsbuf_lh_isowell_4
set results [dict create \
    $isolation [handResult $isolation] \
    $shifter   [handResult $shifter]]
set text [bulic::liberty::text $corner plain $results "liberty.test"]

set library [lindex [groups $text library] 1]

proc cellText {name} {
    global library
    return [group $library cell [bulic::cells::subckt $name]]
}

# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

test liberty-1.1 {thresholds, derate, units and nominal values are the kit's} -body {
    set wrong {}
    dict for {name value} $header {
        if {$name in {library operating_conditions default_operating_conditions
                      voltage_map capacitive_load_unit}} {
            continue
        }
        set written [attributes $library $name]
        if {[llength $written] != 1} {
            lappend wrong "$name written [llength $written] times"
        } elseif {[string is double -strict $value] ? $written != $value : $written ne $value} {
            lappend wrong "$name $written, kit $value"
        }
    }
    lassign [dict get $header capacitive_load_unit] amount unit
    lassign [complexes $library capacitive_load_unit] written
    if {[llength $written] != 2 || [lindex $written 0] != $amount
            || [lindex $written 1] ne $unit} {
        lappend wrong "capacitive_load_unit $written"
    }
    set wrong
} -result {}

test liberty-1.2 {operating conditions are the kit's} -body {
    set name [dict get $header default_operating_conditions]
    set conditions [group $library operating_conditions $name]
    set wrong {}
    dict for {field value} [dict get $header operating_conditions $name] {
        set written [attributes $conditions $field]
        if {[string is double -strict $value] ? $written != $value : $written ne $value} {
            lappend wrong "$field '$written', kit $value"
        }
    }
    list [attributes $library default_operating_conditions] \
        [dict size [groups $library operating_conditions]] $wrong
} -result [list [dict get $header default_operating_conditions] 1 {}]

test liberty-1.3 {one voltage_map for each of the kit's} -body {
    set written {}
    foreach entry [complexes $library voltage_map] {
        lassign $entry rail volts
        dict lappend written $rail $volts
    }
    set wrong {}
    dict for {rail volts} [dict get $header voltage_map] {
        if {![dict exists $written $rail] || [dict get $written $rail] != $volts} {
            lappend wrong $rail
        }
    }
    list [llength [complexes $library voltage_map]] $wrong
} -result [list [dict size [dict get $header voltage_map]] {}]

# The bench's own kit reader must take the written header as a kit header
test liberty-1.4 {written header reads back as the kit header} -body {
    set written [bulic::kit::header [makeFile $text liberty_header.lib]]
    expr {[dict remove $written library] == [dict remove $header library]}
} -cleanup {
    removeFile liberty_header.lib
} -result 1

# ---------------------------------------------------------------------------
# Level shifter and isolation cell
# ---------------------------------------------------------------------------

test liberty-2.1 {level shifter cell attributes} -body {
    set cell [cellText $shifter]
    set kit_cell [dict get $results $shifter kit_cell]
    set ranges {}
    foreach name {input_voltage_range output_voltage_range} {
        set written [lindex [complexes $cell $name] 0]
        lappend ranges [expr {[llength $written] == 2
            && [lindex $written 0] == [lindex [dict get $kit_cell $name] 0]
            && [lindex $written 1] == [lindex [dict get $kit_cell $name] 1]}]
    }
    list [attributes $cell is_level_shifter] [attributes $cell level_shifter_type] {*}$ranges
} -result {true LH 1 1}

test liberty-2.2 {level shifter input and output pins} -body {
    set cell [cellText $shifter]
    set input [group $cell pin A]
    set output [group $cell pin X]
    list [attributes $input input_signal_level] \
        [attributes $input level_shifter_data_pin] \
        [attributes $input related_power_pin] \
        [attributes $output related_power_pin] \
        [attributes $output power_down_function]
} -result [list LOWLVPWR true LOWLVPWR VPWR \
    [dict get [bulic::cells::load lpflow_lsbuf_lh_isowell_4] outputs X power_down]]

test liberty-2.3 {isolation cell pins} -body {
    set cell [cellText $isolation]
    list [attributes $cell is_isolation_cell] \
        [attributes [group $cell pin SLEEP] isolation_cell_enable_pin] \
        [attributes [group $cell pin SLEEP] isolation_cell_data_pin] \
        [attributes [group $cell pin A] isolation_cell_data_pin] \
        [attributes [group $cell pin A] isolation_cell_enable_pin]
} -result {true true {} true {}}

test liberty-2.4 {isolation arcs carry their side state} -body {
    set when {}
    foreach {- timing} [groups [group [cellText $isolation] pin X] timing] {
        lappend when [attributes $timing related_pin] [attributes $timing when]
    }
    set when
} -result {A !SLEEP SLEEP A}

test liberty-2.5 {every signal pin has related supply pins} -body {
    set missing {}
    foreach name [list $isolation $shifter] {
        set cell [dict get $results $name cell]
        set pins [groups [cellText $name] pin]
        foreach pin [concat [dict keys [dict get $cell inputs]] [dict keys [dict get $cell outputs]]] {
            if {![dict exists $pins $pin]} {
                lappend missing "$name $pin"
                continue
            }
            foreach related {related_power_pin related_ground_pin} {
                if {[attributes [dict get $pins $pin] $related] eq ""} {
                    lappend missing "$name $pin $related"
                }
            }
        }
    }
    set missing
} -result {}

test liberty-2.6 {every supply pin of the description has a pg_pin} -body {
    set wrong {}
    foreach name [list $isolation $shifter] {
        set written [groups [cellText $name] pg_pin]
        set expected [dict get $results $name cell pg_pins]
        if {[lsort [dict keys $written]] ne [lsort [dict keys $expected]]} {
            lappend wrong "$name pg_pins [dict keys $written]"
            continue
        }
        dict for {pin facts} $expected {
            set body [dict get $written $pin]
            if {[attributes $body pg_type] ne [dict get $facts pg_type]
                    || [attributes $body voltage_name] ne [dict get $facts voltage_name]} {
                lappend wrong "$name $pin"
            }
        }
    }
    set wrong
} -result {}

# ---------------------------------------------------------------------------
# Tables and library units
# ---------------------------------------------------------------------------

test liberty-3.1 {values in library units with the kit's 1ns and 1pF} -body {
    set table [group [lindex [groups [group [cellText $shifter] pin X] timing] 1] \
        cell_rise delay_2x3]
    list [dict get $header time_unit] [dict get $header capacitive_load_unit] \
        [lindex [tableRows $table] 0 0] \
        [attributes [group [cellText $shifter] pin A] capacitance]
} -result {1ns {1.0 pf} 0.15 0.002}

test liberty-3.2 {every table keeps its shape, rows over index_1} -body {
    set wrong {}
    foreach name [list $isolation $shifter] {
        set timings [groups [group [cellText $name] pin X] timing]
        dict for {arc_name record} [dict get $results $name arcs] {
            set timing {}
            foreach {- body} $timings {
                if {[attributes $body related_pin] eq [dict get $record arc from]} {
                    set timing $body
                }
            }
            dict for {table_name table} [dict get $record tables] {
                set written [groups $timing $table_name]
                if {[llength $written] != 2} {
                    lappend wrong "$name $arc_name $table_name missing"
                    continue
                }
                lassign $written template body
                set index_1 [lindex [complexes $body index_1] 0]
                set index_2 [lindex [complexes $body index_2] 0]
                set rows [tableRows $body]
                set expected {}
                foreach row {0 1} {
                    lappend expected [lmap value [lrange [dict get $table values] \
                        [expr {$row * 3}] [expr {$row * 3 + 2}]] {expr {$value / $time}}]
                }
                if {$template ne "delay_2x3"
                        || [llength $rows] != 2 || [llength [lindex $rows 0]] != 3
                        || [llength [lindex $rows 1]] != 3
                        || ![nearList [concat {*}$expected] [concat {*}$rows]]
                        || ![nearList [lmap value [dict get $table index_1] {expr {$value / $time}}] $index_1]
                        || ![nearList [lmap value [dict get $table index_2] {expr {$value / $load}}] $index_2]} {
                    lappend wrong "$name $arc_name $table_name"
                }
            }
        }
    }
    set wrong
} -result {}

test liberty-3.3 {one template for the 2x3 tables} -body {
    set template [group $library lu_table_template delay_2x3]
    list [dict size [groups $library lu_table_template]] \
        [attributes $template variable_1] [attributes $template variable_2] \
        [llength [lindex [complexes $template index_1] 0]] \
        [llength [lindex [complexes $template index_2] 0]]
} -result {1 input_net_transition total_output_net_capacitance 2 3}

test liberty-3.5 {one energy template for the 2x3 energy tables} -body {
    set template [group $library power_lut_template energy_2x3]
    list [expr {[dict size [groups $library power_lut_template]] - 1}] \
        [attributes $template variable_1] [attributes $template variable_2] \
        [llength [lindex [complexes $template index_1] 0]] \
        [llength [lindex [complexes $template index_2] 0]]
} -result {1 input_transition_time total_output_net_capacitance 2 3}

test liberty-3.4 {pin capacitances and their ranges in library units} -body {
    set wrong {}
    foreach name [list $isolation $shifter] {
        dict for {pin figures} [dict get $results $name pins] {
            set body [group [cellText $name] pin $pin]
            dict for {field value} $figures {
                if {[string match *_range $field]} {
                    set written [lindex [complexes $body $field] 0]
                    set expected [lmap bound $value {expr {$bound / $load}}]
                } else {
                    set written [attributes $body $field]
                    set expected [expr {$value / $load}]
                }
                if {![nearList $expected $written]} {
                    lappend wrong "$name $pin $field"
                }
            }
        }
    }
    set wrong
} -result {}

# ---------------------------------------------------------------------------
# Energy and leakage
# ---------------------------------------------------------------------------

# Energy is in voltage_unit times capacitive_load_unit, 1 V and 1 pF here
test liberty-5.1 {one internal_power group per arc and power pin, in pJ} -body {
    set wrong {}
    set count 0
    foreach name [list $isolation $shifter] {
        set groups [groups [group [cellText $name] pin X] internal_power]
        dict for {arc_name record} [dict get $results $name arcs] {
            dict for {rail tables} [dict get $record power tables] {
                set found {}
                foreach {- body} $groups {
                    if {[attributes $body related_pin] eq [dict get $record arc from]
                            && [attributes $body related_pg_pin] eq $rail} {
                        lappend found $body
                    }
                }
                if {[llength $found] != 1} {
                    lappend wrong "$name $arc_name $rail: [llength $found] groups"
                    continue
                }
                incr count
                set body [lindex $found 0]
                if {[attributes $body when] ne [dict get $record arc when]} {
                    lappend wrong "$name $arc_name $rail when '[attributes $body when]'"
                }
                dict for {group table} $tables {
                    lassign [groups $body $group] template written
                    set expected [lmap value [dict get $table values] {expr {$value / 1e-12}}]
                    if {$template ne "energy_2x3" || ![nearList $expected [concat {*}[tableRows $written]]]} {
                        lappend wrong "$name $arc_name $rail $group"
                    }
                }
            }
        }
    }
    list $count $wrong
} -result {4 {}}

test liberty-5.2 {a leakage_power group per state and power pin, in nW, with when} -body {
    set wrong {}
    set count 0
    foreach name [list $isolation $shifter] {
        set written {}
        foreach {- body} [groups [cellText $name] leakage_power] {
            dict set written [list [attributes $body when] [attributes $body related_pg_pin]] \
                [attributes $body value]
        }
        dict for {key rails} [dict get $results $name leakage] {
            set when [join [lmap {pin level} $key {expr {$level ? $pin : "!$pin"}}] &]
            dict for {rail watts} $rails {
                incr count
                if {![dict exists $written [list $when $rail]]
                        || ![nearList [expr {$watts / 1e-9}] [dict get $written [list $when $rail]]]} {
                    lappend wrong "$name $when $rail"
                }
            }
        }
    }
    list [dict get $header leakage_power_unit] $count $wrong
} -result {1nW 8 {}}

test liberty-5.3 {isolation leakage names both inputs in every state} -body {
    lmap {- body} [groups [cellText $isolation] leakage_power] {attributes $body when}
} -result {!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP}

# A of lpflow_isobufsrc_1 leaves X low while SLEEP is high, and SLEEP
# leaves it low while A is low
test liberty-5.5 {input energy with the output held: one group per state and rail, under the input, in pJ} -body {
    set found {}
    set wrong {}
    dict for {key record} [dict get $results $isolation hidden] {
        set pin [dict get $record pin]
        set groups [groups [group [cellText $isolation] pin $pin] internal_power]
        foreach {- body} $groups {
            lappend found $pin [attributes $body when] [attributes $body related_pg_pin] \
                [attributes $body related_pin]
            dict for {group table} [dict get $record power tables VPWR] {
                lassign [groups $body $group] template written
                set values [lindex [complexes $written values] 0]
                set index [lindex [complexes $written index_1] 0]
                if {$template ne "energy_in_3"
                        || ![nearList [lmap value [dict get $table values] {expr {$value / 1e-12}}] $values]
                        || ![nearList [lmap value [dict get $table index_1] {expr {$value / 1e-9}}] $index]} {
                    lappend wrong "$pin $group"
                }
            }
        }
    }
    list $found $wrong [llength [groups [group [cellText $shifter] pin A] internal_power]]
} -result {{A SLEEP VPWR {} SLEEP !A VPWR {}} {} 0}

test liberty-5.6 {one input energy template for the three-slew tables} -body {
    set template [group $library power_lut_template energy_in_3]
    list [attributes $template variable_1] [attributes $template variable_2] \
        [llength [lindex [complexes $template index_1] 0]] [complexes $template index_2]
} -result {input_transition_time {} 3 {}}

test liberty-5.4 {cell_leakage_power is the mean over states of the sum over rails} -body {
    set found {}
    foreach name [list $isolation $shifter] {
        set sum 0.0
        set states [dict get $results $name leakage]
        dict for {key rails} $states {
            dict for {rail watts} $rails {
                set sum [expr {$sum + $watts}]
            }
        }
        lappend found [nearList [expr {$sum / [dict size $states] / 1e-9}] \
            [attributes [cellText $name] cell_leakage_power]]
    }
    set found
} -result {1 1}

# ---------------------------------------------------------------------------
# The four cells added after the first two
# ---------------------------------------------------------------------------

set added {lpflow_lsbuf_lh_hl_isowell_tap_1 lpflow_isobufsrc_8 lpflow_inputiso1n_1 lpflow_clkbufkapwr_2}
set added_results {}
foreach name $added {
    dict set added_results $name [handResult $name]
}
set added_library [lindex [groups [bulic::liberty::text $corner plain $added_results "liberty.test"] library] 1]

proc addedCell {name} {
    global added_library
    return [group $added_library cell [bulic::cells::subckt $name]]
}

# Every pg_pin as name, pg_type, voltage_name and related_bias_pin
proc pgPins {cell} {
    set found {}
    foreach {pin body} [groups $cell pg_pin] {
        lappend found [list $pin [attributes $body pg_type] [attributes $body voltage_name] \
            [attributes $body related_bias_pin]]
    }
    return $found
}

test liberty-6.1 {the four cells are written, one group each} -body {
    lmap {name body} [groups $added_library cell] {set name}
} -result [lmap name $added {bulic::cells::subckt $name}]

test liberty-6.2 {HL_LH shifter: type, data pin on VPWRIN, and a power_down_function with both supplies} -body {
    set cell [addedCell lpflow_lsbuf_lh_hl_isowell_tap_1]
    set input [group $cell pin A]
    set output [group $cell pin X]
    list [attributes $cell is_level_shifter] [attributes $cell level_shifter_type] \
        [attributes $input level_shifter_data_pin] [attributes $input input_signal_level] \
        [attributes $input related_power_pin] [attributes $input related_ground_pin] \
        [attributes $output related_power_pin] [attributes $output power_down_function] \
        [attributes $cell always_on] [attributes $cell is_isolation_cell]
} -result {true HL_LH true VPWRIN VPWRIN VGND VPWR (!VPWRIN+!VPWR+VGND) {} {}}

test liberty-6.3 {HL_LH shifter: four pg_pins and no VNB, VGND without a bias pin} -body {
    pgPins [addedCell lpflow_lsbuf_lh_hl_isowell_tap_1]
} -result {{VPWRIN primary_power VPWRIN {}} {VPWR primary_power VPWR VPB} {VGND primary_ground VGND {}} {VPB nwell VPB {}}}

test liberty-6.4 {HL_LH shifter: internal_power on VPWRIN and VPWR, leakage on both for each state} -body {
    set cell [addedCell lpflow_lsbuf_lh_hl_isowell_tap_1]
    list [lmap {- body} [groups [group $cell pin X] internal_power] {attributes $body related_pg_pin}] \
        [lmap {- body} [groups $cell leakage_power] {
            list [attributes $body when] [attributes $body related_pg_pin]
        }]
} -result {{VPWRIN VPWR} {{!A VPWRIN} {!A VPWR} {A VPWRIN} {A VPWR}}}

test liberty-6.5 {always-on buffer: always_on at cell level once, KAPWR a backup_power pg_pin} -body {
    set cell [addedCell lpflow_clkbufkapwr_2]
    list [attributes $cell always_on] [pgPins $cell] \
        [attributes $cell is_level_shifter] [attributes $cell is_isolation_cell]
} -result {true {{KAPWR backup_power KAPWR {}} {VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell VPB {}} {VNB pwell VNB {}}} {} {}}

test liberty-6.6 {always-on buffer: A and X on KAPWR, X powered down with KAPWR alone} -body {
    set cell [addedCell lpflow_clkbufkapwr_2]
    set input [group $cell pin A]
    set output [group $cell pin X]
    list [attributes $input related_power_pin] [attributes $output related_power_pin] \
        [attributes $output related_ground_pin] [attributes $output power_down_function]
} -result {KAPWR KAPWR VGND (!KAPWR+VGND)}

# Each rail carries its own hand values, so a group on the wrong rail shows
test liberty-6.7 {always-on buffer: internal_power on KAPWR and VPWR, each with its own tables} -body {
    set cell [addedCell lpflow_clkbufkapwr_2]
    set record [dict get $added_results lpflow_clkbufkapwr_2 arcs A_X]
    set found {}
    foreach {- body} [groups [group $cell pin X] internal_power] {
        set rail [attributes $body related_pg_pin]
        lappend found $rail
        dict for {group table} [dict get $record power tables $rail] {
            lassign [groups $body $group] template written
            set expected [lmap value [dict get $table values] {expr {$value / 1e-12}}]
            lappend found [nearList $expected [concat {*}[tableRows $written]]]
        }
    }
    set found
} -result {KAPWR 1 1 VPWR 1 1}

test liberty-6.8 {a cell without the always_on key has no always_on line} -body {
    lmap name [concat [lrange $added 0 2] [list $isolation $shifter]] {
        set text [expr {$name in $added ? [addedCell $name] : [cellText $name]}]
        llength [attributes $text always_on]
    }
} -result {0 0 0 0 0}

test liberty-6.9 {inputiso1n_1: enable SLEEP_B, data A, arcs on SLEEP_B high and A low} -body {
    set cell [addedCell lpflow_inputiso1n_1]
    set when {}
    foreach {- timing} [groups [group $cell pin X] timing] {
        lappend when [attributes $timing related_pin] [attributes $timing timing_sense] [attributes $timing when]
    }
    list [attributes $cell is_isolation_cell] \
        [attributes [group $cell pin SLEEP_B] isolation_cell_enable_pin] \
        [attributes [group $cell pin A] isolation_cell_data_pin] \
        [attributes [group $cell pin X] function] [attributes [group $cell pin X] power_down_function] $when
} -result {true true true (A|!SLEEP_B) (!VPWR+VGND) {A positive_unate SLEEP_B SLEEP_B negative_unate !A}}

test liberty-6.10 {inputiso1n_1: input energy of A with SLEEP_B low and of SLEEP_B with A high} -body {
    set cell [addedCell lpflow_inputiso1n_1]
    lmap pin {A SLEEP_B} {
        lmap {- body} [groups [group $cell pin $pin] internal_power] {
            list [attributes $body when] [attributes $body related_pg_pin]
        }
    }
} -result {{{!SLEEP_B VPWR}} {{A VPWR}}}

test liberty-6.11 {isobufsrc_8 is written as isobufsrc_1 is} -body {
    set cell [addedCell lpflow_isobufsrc_8]
    list [attributes $cell is_isolation_cell] \
        [attributes [group $cell pin SLEEP] isolation_cell_enable_pin] \
        [attributes [group $cell pin A] isolation_cell_data_pin] \
        [lmap {- timing} [groups [group $cell pin X] timing] {attributes $timing when}] \
        [lmap pin {A SLEEP} {
            lmap {- body} [groups [group $cell pin $pin] internal_power] {attributes $body when}
        }] [pgPins $cell]
} -result {true true true {!SLEEP A} {SLEEP !A} {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell VPB {}} {VNB pwell VNB {}}}}

# The bench's own library reader takes every new cell back
test liberty-6.12 {the library reader reads the four cells back with their supplies} -body {
    set path [makeFile [bulic::liberty::text $corner plain $added_results "liberty.test"] liberty_added.lib]
    set read [bulic::report::library $path]
    lmap name $added {
        set facts [dict get $read facts $name]
        list $name [lsort [dict keys [dict get $facts pg_pins]]] \
            [dict get $facts pins X related_power_pin]
    }
} -cleanup {
    removeFile liberty_added.lib
} -result {{lpflow_lsbuf_lh_hl_isowell_tap_1 {VGND VPB VPWR VPWRIN} VPWR} {lpflow_isobufsrc_8 {VGND VNB VPB VPWR} VPWR} {lpflow_inputiso1n_1 {VGND VNB VPB VPWR} VPWR} {lpflow_clkbufkapwr_2 {KAPWR VGND VNB VPB VPWR} KAPWR}}

# ---------------------------------------------------------------------------
# Failed cells
# ---------------------------------------------------------------------------

test liberty-4.1 {a cell with a failure is left out} -body {
    set failed $results
    dict set failed $isolation failures [list "A_X: run failed"]
    set cells [groups [lindex [groups [bulic::liberty::text $corner plain $failed \
        "liberty.test"] library] 1] cell]
    dict keys $cells
} -result [list [bulic::cells::subckt lpflow_lsbuf_lh_isowell_4]]

# ---------------------------------------------------------------------------
# Names and provenance
# ---------------------------------------------------------------------------

# The description names the input rail's pg_pin LOWLVPWR and gives it
# another voltage name here, so a writer that prints the pin name shows
test liberty-7.1 {input_signal_level is the voltage_map name of the input rail, not its pg_pin} -body {
    set renamed $results
    dict set renamed $shifter cell pg_pins LOWLVPWR voltage_name VDDLOW
    set cell [group [lindex [groups [bulic::liberty::text $corner plain $renamed "liberty.test"] \
        library] 1] cell [bulic::cells::subckt $shifter]]
    set input [group $cell pin A]
    list [attributes $input input_signal_level] [attributes $input related_power_pin]
} -result {VDDLOW LOWLVPWR}

test liberty-7.2 {the header names the command line and the commit that made the library} -body {
    set command "[bulic::invocation], at [bulic::provenance]"
    set written [bulic::liberty::text $corner plain $results $command]
    list [string first "Generated by BULIC ($command)" $written] \
        [regexp {at commit [0-9a-f]{7,}} $command] [string match "*liberty.test*" $command]
} -result {3 1 1}

test liberty-7.3 {the command line quotes a word with spaces and an empty word} -body {
    set saved [list $::argv0 $::argv]
    set ::argv0 /somewhere/bin/bulic
    set ::argv [list lib --cells "lpflow_isobufsrc_1 lpflow_isobufsrc_8" --set ""]
    set line [bulic::invocation]
    lassign $saved ::argv0 ::argv
    set line
} -result {bin/bulic lib --cells "lpflow_isobufsrc_1 lpflow_isobufsrc_8" --set ""}

test liberty-7.4 {a tree that git cannot read still builds, and its header says the source is unknown} -body {
    set saved_root $bulic::root
    set bulic::root [file join [temporaryDirectory] no_such_tree]
    unset -nocomplain bulic::provenance
    set said [bulic::provenance]
    set bulic::root $saved_root
    unset -nocomplain bulic::provenance
    list $said [regexp {^commit [0-9a-f]+} [bulic::provenance]]
} -result {{an unknown commit, because git rev-parse failed} 1}

foreach name {groups group topLevel attributes complexes tableRows nearList
              handArc handPower handResult cellText addedCell pgPins} {
    rename $name {}
}
unset corner libfile header time load isolation shifter results text library\
    added added_results added_library
cleanupTests
