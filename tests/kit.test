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

rename headerText {}
rename fileValue  {}
rename gridSizes  {}
unset kit cases numbers units number
cleanupTests
