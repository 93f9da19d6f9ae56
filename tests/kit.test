# ---------------------------------------------------------------------------
# kit.test : kit paths, Liberty headers and cell grids
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set kit   sky130_fd_sc_hd
set cases [file join [file dirname [file normalize [info script]]] cases]

# Liberty text up to the first cell group
proc headerText {file} {
    set channel [open $file r]
    set text ""
    while {[gets $channel line] >= 0 && ![regexp {^\s*cell\s*\(} $line]} {
        append text $line \n
    }
    close $channel
    return $text
}

proc fileValue {text name} {
    regexp "\\m$name\\s*:\\s*\"?(\[^\";\]+)\"?\\s*;" $text -> value
    return [string trim $value]
}

proc gridSizes {cell group} {
    foreach table [dict get $cell tables] {
        if {[dict get $table group] eq $group} {
            return [list [llength [dict get $table index_1]] \
                [llength [dict get $table index_2]]]
        }
    }
}

# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

test kit-1.1 {only the hd library is known} -body {
    bulic::kit::kits
} -result sky130_fd_sc_hd

test kit-1.2 {every kit path exists} -body {
    set missing {}
    foreach what {models spice cdl mag} {
        if {![file exists [bulic::kit::path $kit $what]]} {
            lappend missing $what
        }
    }
    set missing
} -result {}

test kit-1.3 {corner and process come from the names} -body {
    set file [bulic::kit::libfile $kit ss_100C_1v60]
    list [bulic::kit::corner_name $file] \
        [bulic::kit::process [bulic::kit::header $file]]
} -result {ss_100C_1v60 ss}

# ---------------------------------------------------------------------------
# Kit headers
# ---------------------------------------------------------------------------

set numbers {
    input_threshold_pct_rise      input_threshold_pct_fall
    output_threshold_pct_rise     output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library      nom_voltage
}
set units {time_unit voltage_unit current_unit leakage_power_unit}

set number 0
foreach corner {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
    incr number
    test kit-2.$number "$corner header matches the file" -body {
        set file   [bulic::kit::libfile $kit $corner]
        set header [bulic::kit::header $file]
        set text   [headerText $file]
        set wrong  {}
        foreach name $numbers {
            if {[dict get $header $name] != [fileValue $text $name]} {
                lappend wrong $name
            }
        }
        foreach name $units {
            if {[dict get $header $name] ne [fileValue $text $name]} {
                lappend wrong $name
            }
        }
        regexp {capacitive_load_unit\s*\(([^,]+),\s*"(\w+)"} $text -> scale unit
        lassign [dict get $header capacitive_load_unit] value name
        if {$value != $scale || $name ne $unit} {
            lappend wrong capacitive_load_unit
        }
        set wrong
    } -result {}

    test kit-3.$number "$corner voltage_map holds every entry" -body {
        set file [bulic::kit::libfile $kit $corner]
        expr {[dict size [dict get [bulic::kit::header $file] voltage_map]]
            == [regexp -all {voltage_map\s*\(} [headerText $file]]}
    } -result 1
}

# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

test kit-4.1 {isolation buffer grids at tt} -body {
    set file [bulic::kit::libfile $kit tt_025C_1v80]
    gridSizes [bulic::kit::cell $file sky130_fd_sc_hd__lpflow_isobufsrc_1] \
        cell_rise
} -result {7 7}

test kit-4.2 {level shifter grids and input range at tt} -body {
    set file  [bulic::kit::libfile $kit tt_025C_1v80]
    set name  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    set cell  [bulic::kit::cell $file $name]
    set range [dict get $cell input_voltage_range]
    list {*}[gridSizes $cell cell_rise] [llength $range] \
        [expr {[lindex $range 0] < [lindex $range 1]}]
} -result {7 7 2 1}

# Pin limits as written for lpflow_isobufsrc_1 in the kit's tt file
test kit-4.3 {isolation buffer pin limits at tt} -body {
    set file [bulic::kit::libfile $kit tt_025C_1v80]
    set cell [bulic::kit::cell $file sky130_fd_sc_hd__lpflow_isobufsrc_1]
    list [dict get $cell max_capacitance] [dict get $cell max_transition]
} -result {{X 0.082407} {A 1.5 SLEEP 1.5 X 1.496919}}

# ---------------------------------------------------------------------------
# Small project cases
# ---------------------------------------------------------------------------

test kit-5.1 {small header reads} -body {
    set header [bulic::kit::header [file join $cases kit_small.lib]]
    dict filter $header key slew_derate_from_library capacitive_load_unit \
        voltage_map
} -result {slew_derate_from_library 0.5 capacitive_load_unit {1.0 pf}\
    voltage_map {VPWR 1.0 VGND 0.0}}

test kit-5.2 {small cell reads} -body {
    set cell  [bulic::kit::cell [file join $cases kit_small.lib] small_buf_1]
    set table [lindex [dict get $cell tables] 0]
    list [dict get $cell area] [dict get $cell input_voltage_range] \
        [dict get $cell max_capacitance] [dict get $table related_pin] \
        [dict get $table index_1] [dict get $table index_2]
} -result {2.0 {0.8 1.2} {X 0.1} A {0.1 1.0} {0.01 0.1}}

test kit-5.4 {small table values read along index_1, then index_2} -body {
    set cell  [bulic::kit::cell [file join $cases kit_small.lib] small_buf_1]
    dict get [lindex [dict get $cell tables] 0] values
} -result {{0.1 0.2} {0.3 0.4}}

test kit-5.5 {kit table values at tt, one row per input slew} -body {
    set file  [bulic::kit::libfile $kit tt_025C_1v80]
    set cell  [bulic::kit::cell $file sky130_fd_sc_hd__lpflow_isobufsrc_1]
    foreach table [dict get $cell tables] {
        if {[dict get $table group] eq "cell_rise"} break
    }
    list [llength [dict get $table values]] [llength [lindex [dict get $table values] 0]]
} -result {7 7}

foreach {number name pattern} {
    6 kit_values_rows.lib  {*kit_values_rows.lib line *values of cell_rise has 1 rows, not 2}
    7 kit_values_short.lib {*kit_values_short.lib line *values of cell_rise has a row of 1 values, not 2}
    8 kit_values_word.lib  {*kit_values_word.lib line *values value 'x4' is not a number}
} {
    test kit-5.$number "table values fail: $name" -body {
        bulic::kit::cell [file join $cases $name] small_buf_1
    } -returnCodes error -errorCode BULIC -match glob -result $pattern
}

test kit-5.3 {skewed header reads as written} -body {
    set header [bulic::kit::header [file join $cases kit_skewed.lib]]
    lmap name [lrange $numbers 0 8] {dict get $header $name}
} -result {60.0 40.0 55.0 35.0 20.0 10.0 90.0 70.0 0.5}

# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

test kit-6.1 {unknown kit} -body {
    bulic::kit::path nokit spice
} -returnCodes error -errorCode BULIC -match glob -result {unknown kit nokit*}

test kit-6.2 {unknown cell} -body {
    bulic::kit::cell [bulic::kit::libfile $kit tt_025C_1v80] \
        sky130_fd_sc_hd__nocell
} -returnCodes error -errorCode BULIC -match glob \
    -result {cell sky130_fd_sc_hd__nocell not in *tt_025C_1v80.lib}

test kit-6.3 {missing attribute} -body {
    bulic::kit::header [file join $cases kit_missing_derate.lib]
} -returnCodes error -errorCode BULIC -match glob \
    -result {*kit_missing_derate.lib: * has no slew_derate_from_library}

test kit-6.4 {unbalanced braces} -body {
    bulic::kit::header [file join $cases kit_unbalanced.lib]
} -returnCodes error -errorCode BULIC -match glob \
    -result {*kit_unbalanced.lib line 12: unbalanced braces*}

test kit-6.5 {garbled value} -body {
    bulic::kit::header [file join $cases kit_garbled_value.lib]
} -returnCodes error -errorCode BULIC -match glob \
    -result {*kit_garbled_value.lib line *slew_derate_from_library*'abc'*}

test kit-6.6 {corner without a file} -body {
    bulic::kit::libfile $kit nocorner
} -returnCodes error -errorCode BULIC -match glob \
    -result {kit sky130_fd_sc_hd has no Liberty file for corner nocorner*}

# ---------------------------------------------------------------------------
# Threshold and derate limits
# ---------------------------------------------------------------------------

proc headerFailure {file} {
    if {![catch {bulic::kit::header $file} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Copy of kit_small.lib with NAME set to VALUE, under a name of its own,
# because headers are kept by path
proc smallVariant {name value} {
    global cases
    set channel [open [file join $cases kit_small.lib] r]
    set text [read $channel]
    close $channel
    set count [regsub "\\m$name : \[^;\]+;" $text "$name : $value;" text]
    if {$count != 1} {
        return -code error "kit_small.lib sets $name $count times"
    }
    return [makeFile $text kit_small_${name}_$value.lib]
}

test kit-7.1 {a threshold just above 100 % fails, naming the file, line and attribute} -body {
    headerFailure [file join $cases kit_threshold_over.lib]
} -result [list BULIC "[file join $cases kit_threshold_over.lib] line 27:\
    input_threshold_pct_rise 100.5 is outside 0 to 100 %"]

test kit-7.2 {a threshold just below 0 % fails} -body {
    headerFailure [file join $cases kit_threshold_under.lib]
} -result [list BULIC "[file join $cases kit_threshold_under.lib] line 31:\
    output_threshold_pct_fall -0.5 is outside 0 to 100 %"]

test kit-7.3 {a lower slew threshold equal to the upper one fails} -body {
    headerFailure [file join $cases kit_slew_equal.lib]
} -result [list BULIC "[file join $cases kit_slew_equal.lib] line 34:\
    slew_lower_threshold_pct_fall 70.0 is not below slew_upper_threshold_pct_fall 70.0"]

test kit-7.4 {a lower slew threshold just above the upper one fails} -body {
    headerFailure [file join $cases kit_slew_crossed.lib]
} -result [list BULIC "[file join $cases kit_slew_crossed.lib] line 35:\
    slew_lower_threshold_pct_rise 90.5 is not below slew_upper_threshold_pct_rise 90.0"]

test kit-7.5 {a derate of zero fails} -body {
    headerFailure [file join $cases kit_derate_zero.lib]
} -result [list BULIC "[file join $cases kit_derate_zero.lib] line 33:\
    slew_derate_from_library 0.0 is not positive"]

test kit-7.6 {every threshold at its limit and a lower slew threshold just below the upper one read} -body {
    set header [bulic::kit::header [file join $cases kit_threshold_edges.lib]]
    lmap name [lrange $numbers 0 8] {dict get $header $name}
} -result {100.0 0.0 0.0 100.0 0.0 89.5 100.0 90.0 0.001}

# Each threshold in turn, just past each limit and at it. A lower slew
# threshold at 100 % or an upper one at 0 % is not below the other
# threshold of its edge, which kit-7.3 and kit-7.4 cover.
set number 0
foreach name [lrange $numbers 0 7] {
    foreach value {-0.5 100.5} {
        incr number
        test kit-8.$number "$name $value fails" -body {
            lindex [headerFailure [smallVariant $name $value]] 1
        } -match glob -result "*kit_small_${name}_$value.lib line *: $name $value is outside 0 to 100 %"
    }
    foreach value {0.0 100.0} {
        if {($value == 100.0 && [string match slew_lower* $name])
                || ($value == 0.0 && [string match slew_upper* $name])} {
            continue
        }
        incr number
        test kit-8.$number "$name $value reads" -body {
            dict get [bulic::kit::header [smallVariant $name $value]] $name
        } -result $value
    }
}

test kit-8.[incr number] {the issue's input_threshold_pct_rise of 150 fails} -body {
    lindex [headerFailure [smallVariant input_threshold_pct_rise 150]] 1
} -match glob -result {*kit_small_input_threshold_pct_rise_150.lib line 27: input_threshold_pct_rise 150.0 is outside 0 to 100 %}

test kit-8.[incr number] {a negative derate fails and a small positive one reads} -body {
    list [lindex [headerFailure [smallVariant slew_derate_from_library -0.5]] 1] \
        [dict get [bulic::kit::header [smallVariant slew_derate_from_library 1e-3]] \
            slew_derate_from_library]
} -match glob -result {{*line 33: slew_derate_from_library -0.5 is not positive} 0.001}

# A kit whose tt header is the over-limit case: the corner fails on the
# header before any deck is written
test kit-8.[incr number] {a corner on a kit with a bad header names the header} -setup {
    set saved $::env(PDK_ROOT)
    set root [makeDirectory kit_bad_root]
    set folder [file join $root sky130A libs.ref sky130_fd_sc_hd lib]
    file mkdir $folder
    file copy -force [file join $cases kit_threshold_over.lib] \
        [file join $folder sky130_fd_sc_hd__tt_025C_1v80.lib]
    set ::env(PDK_ROOT) $root
} -body {
    list [catch {bulic::tables::corner tt_025C_1v80} message] $message
} -cleanup {
    set ::env(PDK_ROOT) $saved
    removeDirectory kit_bad_root
} -match glob -result {1 {*kit_bad_root/sky130A/*/sky130_fd_sc_hd__tt_025C_1v80.lib line 27:\
    input_threshold_pct_rise 100.5 is outside 0 to 100 %}}

rename headerText    {}
rename fileValue     {}
rename gridSizes     {}
rename headerFailure {}
rename smallVariant  {}
unset kit cases numbers units number
cleanupTests
