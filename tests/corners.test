# ---------------------------------------------------------------------------
# corners.test : kit and shifted corner facts
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Rails of FACTS that differ from the kit header's voltage_map, and those
# that do not
proc moved {facts} {
    set map [dict get $facts header voltage_map]
    set moved {}
    set kept {}
    dict for {rail volts} [dict get $facts rails] {
        if {$volts != [dict get $map $rail]} {
            lappend moved $rail $volts
        } else {
            lappend kept $rail
        }
    }
    return [list [lsort -stride 2 $moved] [lsort $kept]]
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# A folder of its own holds copies of both shifters and the isolation cell
set cellsFolder $bulic::cells::folder
set shiftedFolder [makeDirectory corners_cells]
foreach name {lpflow_lsbuf_lh_hl_isowell_tap_1 lpflow_lsbuf_lh_isowell_4 lpflow_isobufsrc_1} {
    file copy -force [file join $cellsFolder $name.tcl] $shiftedFolder
}
set bulic::cells::folder $shiftedFolder

set lh  lpflow_lsbuf_lh_isowell_4
set tap lpflow_lsbuf_lh_hl_isowell_tap_1
set kit_corner [bulic::tables::corner tt_025C_1v80]
set kit_header [dict get $kit_corner header]
set libfile    [dict get $kit_corner libfile]
set kit_lh     [bulic::kit::cell $libfile [bulic::cells::subckt $lh]]
set kit_tap    [bulic::kit::cell $libfile [bulic::cells::subckt $tap]]

# Hand shifters for the rules that no pair of kit cells can show: both take
# their input on LOWLVPWR, and their kit ranges start 0.1 V apart
set hand_shifter [dict create name hand_lh ports {A LOWLVPWR VPWR VGND VPB X} \
    pg_pins {LOWLVPWR {pg_type primary_power voltage_name LOWLVPWR}
             VPWR     {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
             VGND     {pg_type primary_ground voltage_name VGND}
             VPB      {pg_type nwell voltage_name VPB}} \
    inputs {A {power LOWLVPWR ground VGND}} \
    outputs {X {power VPWR ground VGND function A}} \
    level_shifter {type HL_LH data A input_rail LOWLVPWR} \
    arcs {{from A to X sense positive_unate when "" side {}}}]
set hand_other [dict replace $hand_shifter name hand_other]
set range_low  {input_voltage_range {1.2 2.1} output_voltage_range {1.2 2.1}}
set range_high {input_voltage_range {1.3 2.1} output_voltage_range {1.3 2.1}}
set kit_map    [dict get $kit_header voltage_map]

# ---------------------------------------------------------------------------
# Kit corners
# ---------------------------------------------------------------------------

test corners-1.1 {a kit corner moves no rail and keeps the header's conditions} -body {
    set conditions [dict get $kit_header operating_conditions tt_025C_1v80]
    list [dict get $kit_corner name] [dict get $kit_corner kit_corner] [dict get $kit_corner shifted] \
        [moved $kit_corner] [expr {[dict get $kit_corner voltage] == [dict get $conditions voltage]}] \
        [dict get $kit_header default_operating_conditions]
} -result [list tt_025C_1v80 tt_025C_1v80 {} [list {} [lsort [dict keys $kit_map]]] 1 tt_025C_1v80]

test corners-1.2 {a kit corner is the same whatever cells are named} -body {
    expr {[bulic::tables::corner tt_025C_1v80 [list $lh lpflow_isobufsrc_1]] eq $kit_corner}
} -result 1

# ---------------------------------------------------------------------------
# Shifted LH corner
# ---------------------------------------------------------------------------

test corners-2.1 {lh: the LH shifter's LOWLVPWR goes to the lower end of its kit input range} -body {
    set facts [bulic::tables::corner tt_025C_1v80_lh $lh]
    lassign [moved $facts] moves kept
    list [dict get $facts name] [dict get $facts kit_corner] $moves \
        [expr {[dict get $moves LOWLVPWR] == [lindex [dict get $kit_lh input_voltage_range] 0]}] \
        $kept [dict get $facts shifted]
} -result [list tt_025C_1v80_lh tt_025C_1v80 {LOWLVPWR 1.2} 1 \
    [lsort [lsearch -all -inline -not -exact [dict keys $kit_map] LOWLVPWR]] {LOWLVPWR 1.2}]

test corners-2.2 {lh: with both shifters, LOWLVPWR and VPWRIN each go to their cell's lower end} -body {
    set facts [bulic::tables::corner tt_025C_1v80_lh [list $lh $tap]]
    lassign [moved $facts] moves kept
    list $moves [expr {[dict get $moves VPWRIN] == [lindex [dict get $kit_tap input_voltage_range] 0]}] \
        $kept [dict get $facts voltage]
} -result [list {LOWLVPWR 1.2 VPWRIN 1.2} 1 \
    [lsort [lsearch -all -inline -not -regexp [dict keys $kit_map] {^(LOWLVPWR|VPWRIN)$}]] 1.8]

test corners-2.3 {lh: the library states conditions of its own at VPWR, at the kit's process and temperature} -body {
    set facts [bulic::tables::corner tt_025C_1v80_lh $lh]
    set header [dict get $facts header]
    set kit_conditions [dict get $kit_header operating_conditions tt_025C_1v80]
    set conditions [dict get $header operating_conditions tt_025C_1v80_lh]
    list [dict get $header default_operating_conditions] [dict keys [dict get $header operating_conditions]] \
        [dict get $conditions voltage] [dict get $header nom_voltage] \
        [expr {[dict get $conditions temperature] == [dict get $kit_conditions temperature]}] \
        [expr {[dict get $conditions process] == [dict get $kit_conditions process]}] \
        [dict get $facts process] [expr {[dict get $facts temperature] == 25.0}]
} -result {tt_025C_1v80_lh tt_025C_1v80_lh 1.8 1.8 1 1 tt 1}

# ---------------------------------------------------------------------------
# Shifted HL corner
# ---------------------------------------------------------------------------

test corners-3.1 {hl: VPWR and its bias VPB go to the lower end of the output range, VPWRIN stays} -body {
    set facts [bulic::tables::corner tt_025C_1v80_hl $tap]
    lassign [moved $facts] moves kept
    list $moves [expr {[dict get $moves VPWR] == [lindex [dict get $kit_tap output_voltage_range] 0]}] \
        [dict get $facts rails VPWRIN] [dict get $facts rails LOWLVPWR] [dict get $facts shifted]
} -result {{VPB 1.2 VPWR 1.2} 1 1.8 1.8 {VPB 1.2 VPWR 1.2}}

test corners-3.2 {hl: the operating voltage is VPWR's, in the conditions and as nom_voltage} -body {
    set facts [bulic::tables::corner tt_025C_1v80_hl $tap]
    set header [dict get $facts header]
    list [dict get $facts voltage] [dict get $header default_operating_conditions] \
        [dict get $header operating_conditions tt_025C_1v80_hl voltage] [dict get $header nom_voltage] \
        [expr {[dict get $header voltage_map] eq $kit_map}]
} -result {1.2 tt_025C_1v80_hl 1.2 1.2 1}

test corners-3.3 {hl: the LH shifter has no place at the HL corner} -body {
    failure {bulic::tables::corner tt_025C_1v80_hl [list $tap $lh]}
} -result {BULIC {lpflow_lsbuf_lh_isowell_4 shifts LH, so it has no place at corner tt_025C_1v80_hl}}

# ---------------------------------------------------------------------------
# Rails that two cells set
# ---------------------------------------------------------------------------

test corners-4.1 {a rail that two cells set to different values fails, naming both in order} -body {
    list [failure {bulic::tables::shifted_rails lh_probe lh $kit_map \
             [list $hand_shifter $range_low $hand_other $range_high]}] \
         [failure {bulic::tables::shifted_rails lh_probe lh $kit_map \
             [list $hand_other $range_high $hand_shifter $range_low]}]
} -result {{BULIC {corner lh_probe: hand_lh sets LOWLVPWR to 1.2 V and hand_other to 1.3 V}}\
    {BULIC {corner lh_probe: hand_other sets LOWLVPWR to 1.3 V and hand_lh to 1.2 V}}}

test corners-4.2 {two cells that set a rail to the same value agree} -body {
    dict get [bulic::tables::shifted_rails lh_probe lh $kit_map \
        [list $hand_shifter $range_low $hand_other $range_low]] LOWLVPWR
} -result 1.2

test corners-4.3 {hl: two cells whose output ranges start apart fail on VPWR} -body {
    failure {bulic::tables::shifted_rails hl_probe hl $kit_map \
        [list $hand_shifter $range_low $hand_other $range_high]}
} -result {BULIC {corner hl_probe: hand_lh sets VPWR to 1.2 V and hand_other to 1.3 V}}

# The other hand cell takes its input on VPWR and drives X from LOWLVPWR, so
# it moves the rail at which the first holds its input
test corners-4.4 {hl: a rail that one cell holds and another moves fails} -body {
    set swapped [dict replace $hand_other level_shifter {type HL_LH data A input_rail VPWR} \
        outputs {X {power LOWLVPWR ground VGND function A}}]
    failure {bulic::tables::shifted_rails hl_probe hl $kit_map [list $hand_shifter $range_low $swapped $range_low]}
} -result {BULIC {corner hl_probe: hand_lh sets LOWLVPWR to 1.8 V and hand_other to 1.2 V}}

# ---------------------------------------------------------------------------
# Names and cells that fail
# ---------------------------------------------------------------------------

test corners-5.1 {an unknown kit corner fails, plain or shifted} -body {
    list [failure {bulic::tables::corner nokit_025C_1v80}] \
         [failure {bulic::tables::corner nokit_025C_1v80_lh [list $lh]}] \
         [failure {bulic::tables::corner tt_025C_1v80_nokit [list $lh]}]
} -match glob -result {{BULIC {kit sky130_fd_sc_hd has no Liberty file for corner nokit_025C_1v80 *}}\
    {BULIC {kit sky130_fd_sc_hd has no Liberty file for corner nokit_025C_1v80 *}}\
    {BULIC {kit sky130_fd_sc_hd has no Liberty file for corner tt_025C_1v80_nokit *}}}

test corners-5.2 {a shifted corner without cells fails} -body {
    failure {bulic::tables::corner tt_025C_1v80_lh}
} -result {BULIC {corner tt_025C_1v80_lh is shifted by its cells, and none was given}}

test corners-5.3 {a cell that is no level shifter has no place at a shifted corner} -body {
    failure {bulic::tables::corner tt_025C_1v80_lh [list $lh lpflow_isobufsrc_1]}
} -result {BULIC {lpflow_isobufsrc_1 is no level shifter, so it has no place at corner tt_025C_1v80_lh}}

test corners-5.4 {a cell without a description fails} -body {
    failure {bulic::tables::corner tt_025C_1v80_lh nokit_cell}
} -match glob -result {BULIC {cell nokit_cell has no description *}}

test corners-5.5 {a kit cell without the range fails} -body {
    failure {bulic::tables::shifted_rails lh_probe lh $kit_map [list $hand_shifter {input_voltage_range {}}]}
} -result {BULIC {kit cell of hand_lh has no input_voltage_range, so corner lh_probe has no rail for it}}

test corners-5.6 {a rail that the kit's voltage_map lacks fails} -body {
    set odd [dict set hand_shifter pg_pins LOWLVPWR voltage_name nokit_rail]
    failure {bulic::tables::shifted_rails lh_probe lh $kit_map [list $odd $range_low]}
} -result {BULIC {corner lh_probe: rail nokit_rail of hand_lh is not in the kit's voltage_map}}

test corners-5.7 {a shift that is neither lh nor hl fails} -body {
    failure {bulic::tables::shifted_rails probe nokit $kit_map [list $hand_shifter $range_low]}
} -result {BULIC {corner probe: shift nokit is neither lh nor hl}}

# ---------------------------------------------------------------------------
# Ranges and their rails
# ---------------------------------------------------------------------------

test corners-6.1 {each range moves its own rail and that rail's bias} -body {
    set shifter [bulic::cells::load $lh]
    set down [bulic::cells::load $tap]
    list [bulic::tables::range_rails $shifter input_voltage_range] \
        [bulic::tables::range_rails $shifter output_voltage_range] \
        [bulic::tables::range_rails $down input_voltage_range] \
        [bulic::tables::range_rails $down output_voltage_range] \
        [failure {bulic::tables::range_rails $down nokit_range}]
} -result {LOWLVPWR {VPWR VPB} VPWRIN {VPWR VPB} {BULIC {nokit_range is no shifter range}}}

test corners-6.2 {the input range is run on every shifter, the output range where it shifts down} -body {
    list [bulic::tables::checked_ranges [bulic::cells::load $lh]] \
        [bulic::tables::checked_ranges [bulic::cells::load $tap]] \
        [bulic::tables::checked_ranges [bulic::cells::load lpflow_isobufsrc_1]]
} -result {input_voltage_range {input_voltage_range output_voltage_range} {}}

set bulic::cells::folder $cellsFolder
removeDirectory corners_cells
cleanupTests
