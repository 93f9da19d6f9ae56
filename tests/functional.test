# ---------------------------------------------------------------------------
# functional.test : shifter runs at the ends of their voltage ranges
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

proc log_text {args} {
    return [join $args \n]
}

# Session entry of a cell as bulic::tables::characterise holds it before
# its sizing session, on the kit grid of its one arc
proc kit_entry {cell corner netlist} {
    set kit_cell [bulic::kit::cell [dict get $corner libfile] [bulic::cells::subckt [dict get $cell name]]]
    set arc [lindex [dict get $cell arcs] 0]
    lassign [bulic::tables::kit_grid $corner $kit_cell $arc] slews loads
    set slews [lmap value $slews {bulic::tables::index_value $value}]
    set loads [lmap value $loads {bulic::tables::index_value $value}]
    return [dict create cell $cell kit_cell $kit_cell netlist $netlist failures {} \
        arcs [dict create [bulic::tables::arc_name $arc] \
            [dict create arc $arc slews $slews loads $loads kit_slews $slews]]]
}

# The text of each functional point of a session deck, by point number
proc point_texts {deck} {
    set texts {}
    foreach {- index text} [regexp -all -inline \
            {echo "bulic point (\d+) begin"\n(.*?)echo "bulic point \1 end"} $deck] {
        dict set texts $index $text
    }
    return $texts
}

# Levels of the input wave of a point: before the rise, high, after the fall
proc wave_levels {text pin} {
    if {![regexp -line "^alter @v$pin\\\[pwl\\\] = \\\[ (.*) \\\]\$" $text -> wave]} {
        return -code error "no wave of $pin"
    }
    return [list [lindex $wave 1] [lindex $wave 5] [lindex $wave 9]]
}

proc rail_alters {text} {
    regexp -all -line -inline {^alter v[A-Za-z]+ dc = \S+$} $text
}

# ---------------------------------------------------------------------------
# Cells and corners
# ---------------------------------------------------------------------------

set cellsFolder $bulic::cells::folder
set shiftedFolder [makeDirectory functional_cells]
foreach name {lpflow_lsbuf_lh_hl_isowell_tap_1 lpflow_lsbuf_lh_isowell_4} {
    file copy -force [file join $cellsFolder $name.tcl] $shiftedFolder
}
set bulic::cells::folder $shiftedFolder

set lh    [bulic::cells::load lpflow_lsbuf_lh_isowell_4]
set tap   [bulic::cells::load lpflow_lsbuf_lh_hl_isowell_tap_1]
set tt    [bulic::tables::corner tt_025C_1v80]
set tt_lh [bulic::tables::corner tt_025C_1v80_lh lpflow_lsbuf_lh_isowell_4]
set tt_hl [bulic::tables::corner tt_025C_1v80_hl lpflow_lsbuf_lh_hl_isowell_tap_1]
set lh_netlist [bulic::netlist::plain $lh]

# ---------------------------------------------------------------------------
# Groups and deck text
# ---------------------------------------------------------------------------

test functional-1.1 {an LH shifter runs both ends of its input range, with A on its slowest kit slew} -body {
    set entry [kit_entry $lh $tt $lh_netlist]
    set groups [bulic::measure::functional_groups $tt $entry]
    set record [dict get $entry arcs A_X]
    set point [lindex [dict get [lindex $groups 0] points] 0]
    set timing [bulic::decks::sizing_timing [dict get $tt header] [lindex [dict get $record kit_slews] end]]
    list [lmap group $groups {list [dict get $group range] [dict get $group end] [dict get $group rails]}] \
        [expr {[dict filter $point key step stop rise_start fall_start rise_ramp fall_ramp] eq $timing}] \
        [expr {[dict get $point load] == [lindex [dict get $record loads] 0]}] \
        [expr {[dict get $point slew] == [lindex [dict get $record kit_slews] end]}]
} -result {{{input_voltage_range low {LOWLVPWR 1.2}} {input_voltage_range high {LOWLVPWR 2.1}}} 1 1 1}

test functional-1.2 {an HL_LH shifter also runs both ends of its output range, on VPWR and its bias} -body {
    set groups [bulic::measure::functional_groups $tt_hl [kit_entry $tap $tt_hl ""]]
    lmap group $groups {list [dict get $group range] [dict get $group end] [dict get $group rails]}
} -result {{input_voltage_range low {VPWRIN 1.2}} {input_voltage_range high {VPWRIN 2.1}}\
    {output_voltage_range low {VPWR 1.2 VPB 1.2}} {output_voltage_range high {VPWR 2.1 VPB 2.1}}}

test functional-1.3 {a range that the kit cell lacks gets no run, and a cell that is no shifter none} -body {
    set entry [kit_entry $lh $tt $lh_netlist]
    dict set entry kit_cell input_voltage_range {}
    set isolation [bulic::cells::load lpflow_isobufsrc_1 ]
    list [bulic::measure::functional_groups $tt $entry] \
        [bulic::measure::functional_groups $tt [kit_entry $isolation $tt ""]]
} -setup {
    set bulic::cells::folder $cellsFolder
} -cleanup {
    set bulic::cells::folder $shiftedFolder
} -result {{} {}}

test functional-2.1 {at tt each end moves LOWLVPWR, swings A on it and puts it back before the point ends} -body {
    set groups [bulic::measure::functional_groups $tt [kit_entry $lh $tt $lh_netlist]]
    set texts [point_texts [bulic::decks::session $lh $tt plain $lh_netlist functional $groups]]
    set found {}
    dict for {index text} $texts {
        set alters [regexp -all -line -indices -inline {^alter vLOWLVPWR } $text]
        set order [list [lindex $alters 0 0] [lindex [regexp -line -indices -inline {^tran } $text] 0 0] \
            [lindex [regexp -line -indices -inline {functional_fall find} $text] 0 0] [lindex $alters end 0]]
        lappend found [list $index [rail_alters $text] [wave_levels $text A] \
            [expr {[lsort -integer $order] eq $order}]]
    }
    set found
} -result {{0 {{alter vLOWLVPWR dc = 1.2} {alter vLOWLVPWR dc = 1.8}} {0.0 1.2 0.0} 1}\
    {1 {{alter vLOWLVPWR dc = 2.1} {alter vLOWLVPWR dc = 1.8}} {0.0 2.1 0.0} 1}}

test functional-2.2 {at the LH corner the low end is the corner's own rail and moves nothing} -body {
    set groups [bulic::measure::functional_groups $tt_lh [kit_entry $lh $tt_lh $lh_netlist]]
    set texts [point_texts [bulic::decks::session $lh $tt_lh plain $lh_netlist functional $groups]]
    set deck [bulic::decks::session $lh $tt_lh plain $lh_netlist functional $groups]
    list [regexp -line {^vLOWLVPWR\s+LOWLVPWR\s+0\s+1.2$} $deck] \
        [rail_alters [dict get $texts 0]] [wave_levels [dict get $texts 0] A] \
        [rail_alters [dict get $texts 1]] [wave_levels [dict get $texts 1] A]
} -result {1 {} {0.0 1.2 0.0} {{alter vLOWLVPWR dc = 2.1} {alter vLOWLVPWR dc = 1.2}} {0.0 2.1 0.0}}

test functional-2.3 {at the HL corner the output ends move VPWR and VPB, and A swings on VPWRIN} -body {
    set groups [bulic::measure::functional_groups $tt_hl [kit_entry $tap $tt_hl ""]]
    set texts [point_texts [bulic::decks::session $tap $tt_hl plain "* no netlist" functional $groups]]
    lmap index {0 1 2 3} {
        set text [dict get $texts $index]
        list [rail_alters $text] [wave_levels $text A]
    }
} -result {{{{alter vVPWRIN dc = 1.2} {alter vVPWRIN dc = 1.8}} {0.0 1.2 0.0}}\
    {{{alter vVPWRIN dc = 2.1} {alter vVPWRIN dc = 1.8}} {0.0 2.1 0.0}}\
    {{} {0.0 1.8 0.0}}\
    {{{alter vVPWR dc = 2.1} {alter vVPB dc = 2.1} {alter vVPWR dc = 1.2} {alter vVPB dc = 1.2}} {0.0 1.8 0.0}}}

test functional-2.4 {X is held to its band before A rises, and after each edge its last crossing of the band is measured} -body {
    set group [lindex [bulic::measure::functional_groups $tt [kit_entry $lh $tt $lh_netlist]] 0]
    set point [lindex [dict get $group points] 0]
    set start [dict get $point rise_start]
    set fall [dict get $point fall_start]
    set stop [dict get $point stop]
    set last [format %.6e [expr {$stop - [dict get $point step]}]]
    set lines [split [bulic::measure::functional_lines $group] \n]
    set expected [list \
        "meas tran functional_start_lowest min v(X) from=0 to=$start" \
        "meas tran functional_start_highest max v(X) from=0 to=$start" \
        "meas tran functional_rise find v(X) at=$fall" \
        "meas tran functional_fall find v(X) at=$last" \
        "let functional_error_rise = abs(v(X) - 1.8)" \
        "meas tran functional_rise_nearest min functional_error_rise from=$start to=$fall" \
        "meas tran functional_rise_farthest max functional_error_rise from=$start to=$fall" \
        "if functional_rise_nearest < 0.018" \
        "    if functional_rise_farthest > 0.018" \
        "        meas tran functional_rise_settle when functional_error_rise=0.018 cross=LAST from=$start to=$fall" \
        "    end" \
        "end" \
        "let functional_error_fall = abs(v(X) - 0.0)" \
        "meas tran functional_fall_nearest min functional_error_fall from=$fall to=$stop" \
        "meas tran functional_fall_farthest max functional_error_fall from=$fall to=$stop" \
        "if functional_fall_nearest < 0.018" \
        "    if functional_fall_farthest > 0.018" \
        "        meas tran functional_fall_settle when functional_error_fall=0.018 cross=LAST from=$fall to=$stop" \
        "    end" \
        "end" \
        "if length(functional_rise_settle) > 0" "    print functional_rise_settle" "end" \
        "if length(functional_fall_settle) > 0" "    print functional_fall_settle" "end"]
    list [expr {[lrange $lines 0 [llength $expected]-1] eq $expected}] \
        [lsearch -all -inline -regexp $lines {^print }] \
        [lsearch -inline $lines {if found = *}]
} -result {1 {{print functional_start_lowest} {print functional_start_highest} {print functional_rise} {print functional_fall}} {if found = 4}}

test functional-2.5 {a functional group holds exactly one point} -body {
    set group [lindex [bulic::measure::functional_groups $tt [kit_entry $lh $tt $lh_netlist]] 0]
    set point [lindex [dict get $group points] 0]
    failure {bulic::decks::session $lh $tt plain $lh_netlist functional \
        [list [dict replace $group points [list $point $point]]]}
} -result {BULIC {a functional group holds one point, not 2}}

test functional-2.6 {X's levels and tolerance follow its own rail, VPWR of the HL corner or of an output end} -body {
    set groups [bulic::measure::functional_groups $tt_hl [kit_entry $tap $tt_hl ""]]
    lmap group $groups {dict get $group levels}
} -result {{start 0.0 rise 1.2 fall 0.0 tolerance 0.012} {start 0.0 rise 1.2 fall 0.0 tolerance 0.012}\
    {start 0.0 rise 1.2 fall 0.0 tolerance 0.012} {start 0.0 rise 2.1 fall 0.0 tolerance 0.021}}

# ---------------------------------------------------------------------------
# Verdict of one point
# ---------------------------------------------------------------------------

# X swings 0 V to 1.8 V at tt, so the settling tolerance is 18 mV. A rises
# at 20 ps and falls at 203 ns, and the run stops at 405 ns.
set low_group [lindex [bulic::measure::functional_groups $tt [kit_entry $lh $tt $lh_netlist]] 0]
set good {functional_start_lowest 0.0 functional_start_highest 0.0 functional_rise 1.8
          functional_fall 0.0 functional_rise_settle 1.02e-9 functional_fall_settle 2.04e-7}

proc verdict {figures} {
    global lh tt low_group
    set status [catch {bulic::measure::functional_point $lh $tt $low_group $figures} message]
    if {$status} {
        return $message
    }
    return pass
}

test functional-3.1 {X at both rails, settled within each hold, passes} -body {
    verdict $good
} -result pass

test functional-3.2 {each level just inside the tolerance passes, just past it fails, on either side} -body {
    set found {}
    foreach name {functional_start_lowest functional_start_highest functional_rise functional_fall} {
        foreach offset {0.0179 -0.0179 0.0181 -0.0181} {
            set value [expr {[dict get $good $name] + $offset}]
            lappend found [string range [verdict [dict replace $good $name $value]] 0 3]
        }
    }
    set found
} -result [lrepeat 4 pass pass "X is" "X is"]

test functional-3.3 {a miss names the level, the moment and the rail it should have reached} -body {
    list [verdict [dict replace $good functional_rise 0.43]] \
        [verdict [dict replace $good functional_start_lowest 0.43 functional_start_highest 0.43]] \
        [verdict [dict replace $good functional_start_highest 0.2]] \
        [verdict [dict replace $good functional_fall 1.79]]
} -result {{X is 0.43 V after A rises, not within 0.018 V of 1.8 V}\
    {X is 0.43 V before A rises, not within 0.018 V of 0 V}\
    {X is 0.2 V before A rises, not within 0.018 V of 0 V}\
    {X is 1.79 V after A falls, not within 0.018 V of 0 V}}

test functional-3.4 {every missing or garbled figure fails} -body {
    set found {}
    foreach name [dict keys $good] {
        lappend found [verdict [dict remove $good $name]] [verdict [dict replace $good $name 1.8V]]
    }
    set found
} -result {{figure functional_start_lowest missing} {figure functional_start_lowest is not a number: 1.8V}\
    {figure functional_start_highest missing} {figure functional_start_highest is not a number: 1.8V}\
    {figure functional_rise missing} {figure functional_rise is not a number: 1.8V}\
    {figure functional_fall missing} {figure functional_fall is not a number: 1.8V}\
    {figure functional_rise_settle missing} {figure functional_rise_settle is not a number: 1.8V}\
    {figure functional_fall_settle missing} {figure functional_fall_settle is not a number: 1.8V}}

test functional-3.5 {at an output end the level and the tolerance follow the moved VPWR} -body {
    set groups [bulic::measure::functional_groups $tt_hl [kit_entry $tap $tt_hl ""]]
    set high [lindex $groups 3]
    set found {}
    foreach rise {2.08 1.8 2.1212} {
        set figures [dict replace $good functional_rise $rise]
        lappend found [expr {[catch {bulic::measure::functional_point $tap $tt_hl $high $figures}] ? "fail" : "pass"}]
    }
    set found
} -result {pass fail fail}

test functional-3.6 {a crossing time outside the hold of its edge is garbled and fails} -body {
    list [verdict [dict replace $good functional_rise_settle 1e-11]] \
        [verdict [dict replace $good functional_rise_settle 2.04e-7]] \
        [verdict [dict replace $good functional_fall_settle 2.02e-7]] \
        [verdict [dict replace $good functional_fall_settle 4.06e-7]]
} -result {{figure functional_rise_settle is 1e-11 s, outside the hold from 2e-11 s to 2.03e-07 s}\
    {figure functional_rise_settle is 2.04e-07 s, outside the hold from 2e-11 s to 2.03e-07 s}\
    {figure functional_fall_settle is 2.02e-07 s, outside the hold from 2.03e-07 s to 4.05e-07 s}\
    {figure functional_fall_settle is 4.06e-07 s, outside the hold from 2.03e-07 s to 4.05e-07 s}}

# ---------------------------------------------------------------------------
# Window of an arc point
# ---------------------------------------------------------------------------

# Sizing of A to X at tt as bulic::tables::sizing gives it, the corner
# points in the order slew low load low, low high, high low, high high. The
# functional point sits at the largest slew and the smallest load.
proc hand_sizing {{delay 3e-10}} {
    dict create slews {1e-11 1.5e-9} loads {5e-16 1e-13} \
        rise [dict create delay [list 1e-10 4e-10 $delay 6e-10] slew {2e-11 3e-10 8e-11 3.5e-10}] \
        fall [dict create delay [list 1.2e-10 4.2e-10 [expr {$delay * 1.1}] 6.5e-10] slew {2.5e-11 3.2e-10 9e-11 3.6e-10}]
}

proc settled {figures {sizing ""}} {
    global lh tt low_group
    if {$sizing eq ""} {
        set sizing [hand_sizing]
    }
    set status [catch {bulic::measure::functional_settled $lh $tt $low_group $sizing $figures} message]
    if {$status} {
        return $message
    }
    return pass
}

test functional-3.7 {the windows are the step rule's at the point's slew and load, from the rise and from the fall} -body {
    set point [lindex [dict get $low_group points] 0]
    set timing [bulic::decks::timing [dict get $tt header] [hand_sizing] positive_unate \
        [dict get $point slew] [dict get $point load]]
    set windows [bulic::measure::functional_windows $tt $low_group [hand_sizing]]
    set other [hand_sizing]
    dict set other rise delay {5e-10 4e-10 3e-10 6e-10}
    list [expr {[dict get $windows rise] == [dict get $timing fall_start] - [dict get $timing rise_start]}] \
        [expr {[dict get $windows fall] == [dict get $timing stop] - [dict get $timing step] - [dict get $timing fall_start]}] \
        [expr {[bulic::measure::functional_windows $tt $low_group $other] eq $windows}] \
        [expr {[dict get [bulic::measure::functional_windows $tt $low_group [hand_sizing 9e-10]] rise]
               > [dict get $windows rise]}]
} -result {1 1 1 1}

test functional-3.8 {X that comes into its band just inside each window passes, just past it fails} -body {
    set point [lindex [dict get $low_group points] 0]
    set windows [bulic::measure::functional_windows $tt $low_group [hand_sizing]]
    set found {}
    foreach stage {rise fall} {
        set edge [dict get $point ${stage}_start]
        foreach share {0.999 1.001} {
            set time [expr {$edge + $share * [dict get $windows $stage]}]
            lappend found [string range [settled [dict replace $good functional_${stage}_settle $time]] 0 19]
        }
    }
    set found
} -result {pass {X comes within 0.018} pass {X comes within 0.018}}

test functional-3.9 {a late crossing names the time, the window and the arc point} -body {
    settled [dict replace $good functional_rise_settle 6.9e-8]
} -match regexp -result {^X comes within 0.018 V of 1.8 V for good 68.98 ns after A rises, past the [0-9.]+ ns window of an arc point at slew 1.5 ns load 0.5 fF$}

test functional-3.10 {a window longer than the run's hold cannot be judged and fails} -body {
    settled $good [hand_sizing 2e-7]
} -match regexp -result {^the [0-9.]+ ns window after A rises of an arc point at slew 1.5 ns load 0.5 fF outlasts the run's hold of 203 ns$}

test functional-3.11 {a missing or garbled crossing time fails} -body {
    list [settled [dict remove $good functional_fall_settle]] [settled [dict replace $good functional_rise_settle x]]
} -result {{figure functional_fall_settle missing} {figure functional_rise_settle is not a number: x}}

test functional-3.12 {the figures gain the time X took and its window after each edge} -body {
    set figures [bulic::measure::functional_settled $lh $tt $low_group [hand_sizing] $good]
    set windows [bulic::measure::functional_windows $tt $low_group [hand_sizing]]
    list [format %.4g [dict get $figures functional_rise_after]] \
        [format %.4g [dict get $figures functional_fall_after]] \
        [expr {[dict get $figures functional_rise_window] == [dict get $windows rise]}] \
        [expr {[dict get $figures functional_fall_window] == [dict get $windows fall]}]
} -result {1e-09 1e-09 1 1}

set low_key {input_voltage_range low}
test functional-3.13 {a point is stored once judged against its window, or with the reason it has none} -body {
    set entry [kit_entry $lh $tt $lh_netlist]
    set work [dict create lh $entry]
    bulic::tables::store_functional work $tt lh $low_group [list pass $good]
    set unsized [dict get $work lh functional $low_key]
    dict set work lh arcs A_X sizing [hand_sizing]
    bulic::tables::store_functional work $tt lh $low_group [list pass $good]
    set judged [dict get $work lh functional $low_key]
    bulic::tables::store_functional work $tt lh $low_group \
        [list pass [dict replace $good functional_rise_settle 6.9e-8]]
    set late [dict get $work lh functional $low_key]
    bulic::tables::store_functional work $tt lh $low_group {fail {X is 0 V after A rises}}
    list $unsized [lindex $judged 0] [dict exists [lindex $judged 1] functional_rise_window] \
        [lindex $late 0] [string range [lindex $late 1] 0 19] [dict get $work lh functional $low_key]
} -result {{fail {A_X has no sizing, so X has no window to settle in}} pass 1 fail {X comes within 0.018} {fail {X is 0 V after A rises}}}

# ---------------------------------------------------------------------------
# Verdict of a range
# ---------------------------------------------------------------------------

set kit_lh [bulic::kit::cell [dict get $tt libfile] [bulic::cells::subckt lpflow_lsbuf_lh_isowell_4]]
proc ranged {functional} {
    global lh kit_lh
    return [dict create cell $lh kit_cell $kit_lh functional $functional]
}

# A judged pass: the time X took after each edge and its window
proc judged {rise_after fall_after} {
    list pass [dict create functional_rise_after $rise_after functional_rise_window 4e-9 \
        functional_fall_after $fall_after functional_fall_window 5e-9]
}
set both_pass [dict create {input_voltage_range low} [judged 1e-9 1e-9] \
    {input_voltage_range high} [judged 1e-9 1e-9]]

test functional-4.1 {a range whose run passed at both ends is written from the kit cell} -body {
    bulic::measure::range_verdict [ranged $both_pass] input_voltage_range
} -result {pass {1.2 2.1}}

test functional-4.2 {a failed end fails the range, naming the end and the reason} -body {
    list [bulic::measure::range_verdict [ranged [dict replace $both_pass {input_voltage_range low} \
             {fail {X is 0 V after A rises}}]] input_voltage_range] \
         [bulic::measure::range_verdict [ranged [dict replace $both_pass {input_voltage_range high} \
             {fail {X is 0 V after A rises}}]] input_voltage_range]
} -result {{fail {functional run with LOWLVPWR at 1.2 V failed: X is 0 V after A rises}}\
    {fail {functional run with LOWLVPWR at 2.1 V failed: X is 0 V after A rises}}}

test functional-4.3 {an end that was never run fails, it is not skipped} -body {
    list [bulic::measure::range_verdict [ranged [dict remove $both_pass {input_voltage_range high}]] \
             input_voltage_range] \
         [bulic::measure::range_verdict [ranged {}] input_voltage_range]
} -result {{fail {no functional run with LOWLVPWR at 2.1 V}} {fail {no functional run with LOWLVPWR at 1.2 V}}}

test functional-4.4 {a range the kit cell lacks fails, an unchecked one is the kit's, a cell that is no shifter has none} -body {
    set result [ranged $both_pass]
    dict set result kit_cell input_voltage_range {}
    list [bulic::measure::range_verdict $result input_voltage_range] \
        [bulic::measure::range_verdict [ranged $both_pass] output_voltage_range] \
        [bulic::measure::range_verdict [dict create cell [dict remove $lh level_shifter]] input_voltage_range]
} -result {{fail {the kit cell gives no input_voltage_range}} {pass {1.2 2.1}} {none {}}}

test functional-4.5 {a pass that was never judged against its window fails the range} -body {
    set found {}
    foreach name {functional_rise_after functional_rise_window functional_fall_after functional_fall_window} {
        set figures [dict remove [lindex [dict get $both_pass {input_voltage_range high}] 1] $name]
        lappend found [bulic::measure::range_verdict \
            [ranged [dict replace $both_pass {input_voltage_range high} [list pass $figures]]] input_voltage_range]
    }
    set found
} -result {{fail {functional run with LOWLVPWR at 2.1 V has no functional_rise_after}}\
    {fail {functional run with LOWLVPWR at 2.1 V has no functional_rise_window}}\
    {fail {functional run with LOWLVPWR at 2.1 V has no functional_fall_after}}\
    {fail {functional run with LOWLVPWR at 2.1 V has no functional_fall_window}}}

test functional-4.6 {the build names each range it writes, with the slowest settling as a share of its window} -body {
    bulic::measure::range_lines lpflow_lsbuf_lh_isowell_4 $tt plain [ranged $both_pass]
} -result {{lpflow_lsbuf_lh_isowell_4    input_voltage_range 1.2 V to 2.1 V, functional run passed at both ends, slowest X settles 1 ns into its 4 ns window (LOWLVPWR at 1.2 V, after A rises)}\
    {lpflow_lsbuf_lh_isowell_4    output_voltage_range 1.2 V to 2.1 V, as the kit cell gives it, no functional run due}}

# Shares of 0.5 and 0.25 of the window in every place and both orders
test functional-4.7 {the slowest settling is the largest share of its window, the first of equal shares} -body {
    set found {}
    foreach {low high} [list [judged 2e-9 1e-9] [judged 1e-9 1e-9] [judged 1e-9 1e-9] [judged 2e-9 1e-9] \
            [judged 1e-9 2.5e-9] [judged 1e-9 1e-9] [judged 1e-9 1e-9] [judged 1e-9 2.5e-9] \
            [judged 2e-9 1e-9] [judged 2e-9 1e-9] [judged 1e-9 1e-9] [judged 1e-9 3e-9]] {
        set result [ranged [dict create {input_voltage_range low} $low {input_voltage_range high} $high]]
        lappend found [bulic::measure::range_slowest $result input_voltage_range]
    }
    set found
} -result {{2e-9 4e-9 low rise} {2e-9 4e-9 high rise} {2.5e-9 5e-9 low fall} {2.5e-9 5e-9 high fall}\
    {2e-9 4e-9 low rise} {3e-9 5e-9 high fall}}

test functional-4.8 {a failed range cannot reach the build's lines of a written cell} -body {
    failure {bulic::measure::range_lines lpflow_lsbuf_lh_isowell_4 $tt plain \
        [ranged [dict replace $both_pass {input_voltage_range high} {fail {X is 0 V after A rises}}]]}
} -result {BULIC {input_voltage_range of lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80 (plain) failed, so the cell cannot be written: functional run with LOWLVPWR at 2.1 V failed: X is 0 V after A rises}}

# The smallest result that the cell writer takes: one state's leakage, the
# pin's capacitance and no arc
proc written_ranges {functional} {
    global tt
    set result [dict merge [ranged $functional] [dict create arcs {} hidden {} failures {} \
        leakage {{A 0} {LOWLVPWR 1e-12 VPWR 1e-12} {A 1} {LOWLVPWR 1e-12 VPWR 1e-12}} \
        pins {A {capacitance 2e-15 rise_capacitance 2e-15 fall_capacitance 2e-15
                 rise_capacitance_range {2e-15 2e-15} fall_capacitance_range {2e-15 2e-15}}}]]
    set text [join [bulic::liberty::cell_text $tt $result [bulic::liberty::scales [dict get $tt header]]] \n]
    return [regexp -all -line -inline {^\s*\w+_voltage_range \(.*\);$} $text]
}

test functional-4.9 {a shifter is written with both ranges, and never without one} -body {
    list [written_ranges $both_pass] \
        [failure {written_ranges [dict replace $both_pass {input_voltage_range low} {fail {X is 0 V after A rises}}]}]
} -result {{{        input_voltage_range (1.2, 2.1);} {        output_voltage_range (1.2, 2.1);}}\
    {BULIC {lpflow_lsbuf_lh_isowell_4 cannot be written without its input_voltage_range: functional run with LOWLVPWR at 1.2 V failed: X is 0 V after A rises}}}

test functional-4.10 {a shifter whose range fails or is missing is left out, named with the reason} -body {
    set work [dict create \
        passed  [ranged $both_pass] \
        failed  [ranged [dict replace $both_pass {input_voltage_range low} {fail {X is 0 V after A rises}}]] \
        missing [ranged [dict remove $both_pass {input_voltage_range high}]] \
        output  [dict replace [ranged $both_pass] kit_cell [dict replace $kit_lh output_voltage_range {}]]]
    dict for {name entry} $work {
        dict set work $name failures {}
        bulic::tables::fail_ranges work $name
    }
    dict map {name entry} $work {dict get $entry failures}
} -result {passed {} failed {{input_voltage_range: functional run with LOWLVPWR at 1.2 V failed: X is 0 V after A rises}}\
    missing {{input_voltage_range: no functional run with LOWLVPWR at 2.1 V}}\
    output {{output_voltage_range: the kit cell gives no output_voltage_range}}}

# ---------------------------------------------------------------------------
# Hand shifters in ngspice
# ---------------------------------------------------------------------------

set header [dict create \
    input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
    output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
    slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
    slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_fall 80.0 \
    slew_derate_from_library 1.0]

set bulic::ngspice::cache_folder [makeDirectory functional_cache]
file delete -force {*}[glob -nocomplain -directory $bulic::ngspice::cache_folder *]

set models [makeFile ".lib tt\n.endl tt\n" functional_models.lib]
set corner [dict create name hand kit_corner hand process tt temperature 25 \
    models $models header $header rails {LOW 1.8 VPWR 1.8 VGND 0}]

# Every hand shifter switches X towards VPWR when A passes its threshold,
# through 1 kohm into 10 fF. The good one switches at half of LOW, its input
# rail. The stuck one switches at a fixed 1.5 V, so with LOW at 1.2 V X
# never rises. The slow one switches as the good one, but below 1.5 V on LOW
# its resistor grows to about 500 kohm, so X takes some 25 ns to settle
# where its sizing window is under 2 ns. The glitch one is the good one
# whose X is pulled 0.2 V down for 1 ns at 100 ns while LOW is below 1.5 V,
# in the hold after A rises, between the old samples at A's edges. LOW feeds
# 1 Mohm, so its current shows the voltage it was left at.
proc hand_netlist {name threshold {kind plain}} {
    set switch "v(VPWR) * 0.5 * (1 + tanh(40 * (v(A) - $threshold)))"
    set lowered "0.5 * (1 - tanh(40 * (v(LOW) - 1.5)))"
    set lines [list ".subckt sky130_fd_sc_hd__$name A LOW VPWR VGND X"]
    switch -- $kind {
        plain {
            lappend lines "B1 Y VGND V = $switch" "R1 Y X 1k"
        }
        slow {
            lappend lines "B1 Y VGND V = $switch" "B2 Y X I = (v(Y) - v(X)) / (1k + 500k * $lowered)"
        }
        glitch {
            lappend lines "V1 G VGND pwl(0 0 100n 0 100.1n 1 101n 1 101.1n 0)" \
                "B1 Y VGND V = $switch - 0.2 * v(G, VGND) * $lowered" "R1 Y X 1k"
        }
    }
    lappend lines "C1 X VGND 10f" "C2 A VGND 1f" "R2 LOW VGND 1meg" ".ends"
    return [join $lines \n]
}
proc hand_cell {name} {
    dict create name $name ports {A LOW VPWR VGND X} \
        pg_pins {LOW  {pg_type primary_power voltage_name LOW}
                 VPWR {pg_type primary_power voltage_name VPWR}
                 VGND {pg_type primary_ground voltage_name VGND}} \
        inputs {A {power LOW ground VGND}} \
        outputs {X {power VPWR ground VGND function A}} \
        level_shifter {type LH data A input_rail LOW} \
        arcs {{from A to X sense positive_unate when "" side {}}}
}

# Each session holds the sizing points of A to X, both ends of the input
# range and one leakage state, as the sizing session of a cell does
set hand_slews {1e-10 1e-9}
set hand_loads {1e-15 1e-13}
set work {}
set sessions {}
foreach {name threshold kind} {hand_good "v(LOW) / 2" plain hand_stuck 1.5 plain
                               hand_slow "v(LOW) / 2" slow hand_glitch "v(LOW) / 2" glitch} {
    set cell [hand_cell $name]
    dict set work $name [dict create cell $cell netlist [hand_netlist $name $threshold $kind] failures {} \
        kit_cell {input_voltage_range {1.2 2.1} output_voltage_range {1.2 2.1}} \
        arcs [dict create A_X [dict create arc [lindex [dict get $cell arcs] 0] \
            slews $hand_slews kit_slews $hand_slews loads $hand_loads]]]
    set groups [list [dict create kind arc arc [lindex [dict get $cell arcs] 0] \
        points [bulic::tables::sizing_points $header $hand_slews $hand_loads]]]
    lappend groups {*}[bulic::measure::functional_groups $corner [dict get $work $name]]
    lappend groups [dict create kind leakage points {{A 0}}]
    dict set sessions $name.sizing [dict create cell $name title sizing groups $groups]
}
set outcomes [bulic::tables::run_sessions $work $corner plain $sessions]

# The sizing, then each functional point judged against its window and the
# ranges of the cell, as bulic::tables::characterise takes them
dict for {name entry} $work {
    set groups [dict get $sessions $name.sizing groups]
    set lists [dict get $outcomes $name.sizing]
    set sized [lmap outcome [lindex $lists 0] {
        if {[lindex $outcome 0] ne "pass"} {
            error "sizing of $name failed: [lindex $outcome 1]"
        }
        lindex $outcome 1
    }]
    dict set work $name arcs A_X sizing [bulic::tables::sizing $hand_slews $hand_loads $sized]
    foreach group [lrange $groups 1 2] list [lrange $lists 1 2] {
        bulic::tables::store_functional work $corner $name $group [lindex $list 0]
    }
    bulic::tables::fail_ranges work $name
}

proc stored {name end} {
    dict get $::work $name functional [list input_voltage_range $end]
}

test functional-5.1 {the good hand shifter follows A at both ends of its input range, well inside its windows} -body {
    lmap end {low high} {
        lassign [stored hand_good $end] verdict figures
        list $verdict [format %.3f [dict get $figures functional_rise]] \
            [expr {[dict get $figures functional_rise_after] < 0.5 * [dict get $figures functional_rise_window]}] \
            [expr {[dict get $figures functional_fall_after] < 0.5 * [dict get $figures functional_fall_window]}]
    }
} -result {{pass 1.800 1 1} {pass 1.800 1 1}}

test functional-5.2 {the stuck hand shifter fails at 1.2 V, named with X's level, and passes at 2.1 V} -body {
    list [lindex [stored hand_stuck low] 0] [lindex [stored hand_stuck high] 0]
} -result {fail pass}

test functional-5.3 {the failure says where X stayed} -body {
    lindex [stored hand_stuck low] 1
} -match regexp -result {^slew 1 ns load 1 fF: X is -?[0-9.e-]+ V after A rises, not within 0.018 V of 1.8 V$}

test functional-5.4 {the group after the functional points sees LOW back at the corner's 1.8 V} -body {
    lassign [lindex [dict get $outcomes hand_good.sizing] 3 0] verdict power
    list $verdict [format %.3g [dict get $power LOW]]
} -result {pass 3.24e-06}

# X reaches VPWR long before A falls, so the old samples at A's edges saw
# it settled
test functional-5.5 {the slow hand shifter settles past its window at 1.2 V and fails, and passes at 2.1 V} -body {
    lassign [lindex [dict get $outcomes hand_slow.sizing] 1 0] verdict figures
    list $verdict [format %.3f [dict get $figures functional_rise]] [stored hand_slow low] \
        [lindex [stored hand_slow high] 0]
} -match regexp -result {^pass 1.800 \{fail \{X comes within 0.018 V of 1.8 V for good 2[0-9.]+ ns after A rises, past the 1.[0-9]+ ns window of an arc point at slew 1 ns load 1 fF\}\} pass$}

test functional-5.6 {the glitch hand shifter fails at 1.2 V on the glitch 100 ns into its hold, and passes at 2.1 V} -body {
    lassign [lindex [dict get $outcomes hand_glitch.sizing] 1 0] verdict figures
    list $verdict [format %.3f [dict get $figures functional_rise]] [stored hand_glitch low] \
        [lindex [stored hand_glitch high] 0]
} -match regexp -result {^pass 1.800 \{fail \{X comes within 0.018 V of 1.8 V for good 10[01][0-9.]* ns after A rises, past the 1.[0-9]+ ns window of an arc point at slew 1 ns load 1 fF\}\} pass$}

test functional-5.7 {every shifter whose run failed is left out with its input range named, the good one is not} -body {
    dict map {name entry} $work {
        lmap failure [dict get $entry failures] {lindex [regexp -inline {^[^:]*: [^:]*} $failure] 0}
    }
} -result {hand_good {} hand_stuck {{input_voltage_range: functional run with LOW at 1.2 V failed}}\
    hand_slow {{input_voltage_range: functional run with LOW at 1.2 V failed}}\
    hand_glitch {{input_voltage_range: functional run with LOW at 1.2 V failed}}}

# ---------------------------------------------------------------------------
# The LH shifter in ngspice
# ---------------------------------------------------------------------------

# The CDL runs its sizing points and both ends of its input range at tt, as
# its sizing session does. The kit's shipped SPICE of the LH shifter holds
# X near 0.43 V with A low (the netlist tests show it), so its functional
# run must fail where the CDL's passes. It runs the low end alone at the LH
# corner, because each failed point is run once more with a tenfold smaller
# step.
set bulic::cells::folder $cellsFolder
set shipped [bulic::netlist::subckt_text [bulic::netlist::KitPath spice] \
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4]
set real_work [dict create cdl [kit_entry $lh $tt $lh_netlist] shipped [kit_entry $lh $tt_lh $shipped]]
set cdl_record [dict get $real_work cdl arcs A_X]
set real_sessions [dict create cdl.sizing [dict create cell cdl title sizing groups [list \
    [dict create kind arc arc [dict get $cdl_record arc] points [bulic::tables::sizing_points \
        [dict get $tt header] [dict get $cdl_record slews] [dict get $cdl_record loads]]] \
    {*}[bulic::measure::functional_groups $tt [dict get $real_work cdl]]]]]
set real [bulic::tables::run_sessions $real_work $tt plain $real_sessions]
set shipped_sessions [dict create shipped.functional [dict create cell shipped title functional groups \
    [lrange [bulic::measure::functional_groups $tt_lh [dict get $real_work shipped]] 0 0]]]
set shipped_outcomes [bulic::tables::run_sessions $real_work $tt_lh plain $shipped_sessions]

set cdl_lists [dict get $real cdl.sizing]
dict set real_work cdl arcs A_X sizing [bulic::tables::sizing [dict get $cdl_record slews] \
    [dict get $cdl_record loads] [lmap outcome [lindex $cdl_lists 0] {lindex $outcome 1}]]
foreach group [lrange [dict get $real_sessions cdl.sizing groups] 1 end] list [lrange $cdl_lists 1 end] {
    bulic::tables::store_functional real_work $tt cdl $group [lindex $list 0]
}
bulic::tables::fail_ranges real_work cdl

test functional-6.1 {the CDL of the LH shifter passes both ends at tt, settled within its windows} -body {
    list [lmap outcome [lindex $cdl_lists 0] {lindex $outcome 0}] \
        [lmap end {low high} {
            lassign [dict get $real_work cdl functional [list input_voltage_range $end]] verdict figures
            list $verdict [format %.3f [dict get $figures functional_start_highest]] \
                [format %.3f [dict get $figures functional_rise]] [format %.3f [dict get $figures functional_fall]] \
                [expr {[dict get $figures functional_rise_after] < [dict get $figures functional_rise_window]}] \
                [expr {[dict get $figures functional_fall_after] < [dict get $figures functional_fall_window]}]
        }] \
        [dict get $real_work cdl failures]
} -result {{pass pass pass pass} {{pass 0.000 1.800 0.000 1 1} {pass 0.000 1.800 0.000 1 1}} {}}

test functional-6.2 {the shipped SPICE fails the low end, X stalled above VGND before A rises} -body {
    lmap list [dict get $shipped_outcomes shipped.functional] {
        lassign [lindex $list 0] verdict reason
        list $verdict [regexp {X is 0\.[2-6][0-9]* V before A rises, not within 0.018 V of 0 V$} $reason]
    }
} -result {{fail 1}}

removeDirectory functional_cells
# the section file that the decks of this file made under build/models
file delete -- [bulic::models::path $models tt]

cleanupTests
