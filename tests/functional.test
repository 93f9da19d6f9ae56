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
file copy -force [file join [file dirname [info script]] cases shifted_cells \
    lpflow_lsbuf_lh_hl_isowell_tap_1.tcl] $shiftedFolder
file copy -force [file join $cellsFolder lpflow_lsbuf_lh_isowell_4.tcl] $shiftedFolder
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

test functional-2.4 {X is measured before A rises, at the input fall and at the end of the run} -body {
    set group [lindex [bulic::measure::functional_groups $tt [kit_entry $lh $tt $lh_netlist]] 0]
    set point [lindex [dict get $group points] 0]
    set lines [regexp -all -line -inline {^meas tran \S+ find v\(X\) at=\S+$} \
        [bulic::measure::functional_lines $group]]
    list [llength $lines] \
        [string match "*at=[dict get $point rise_start]" [lindex $lines 0]] \
        [string match "*at=[dict get $point fall_start]" [lindex $lines 1]] \
        [expr {abs([lindex [split [lindex $lines 2] =] end] - ([dict get $point stop] - [dict get $point step])) < 1e-15}]
} -result {3 1 1 1}

test functional-2.5 {a functional group holds exactly one point} -body {
    set group [lindex [bulic::measure::functional_groups $tt [kit_entry $lh $tt $lh_netlist]] 0]
    set point [lindex [dict get $group points] 0]
    failure {bulic::decks::session $lh $tt plain $lh_netlist functional \
        [list [dict replace $group points [list $point $point]]]}
} -result {BULIC {a functional group holds one point, not 2}}

# ---------------------------------------------------------------------------
# Verdict of one point
# ---------------------------------------------------------------------------

# X swings 0 V to 1.8 V at tt, so the settling tolerance is 18 mV
set low_group [lindex [bulic::measure::functional_groups $tt [kit_entry $lh $tt $lh_netlist]] 0]
set good {functional_start 0.0 functional_rise 1.8 functional_fall 0.0}

proc verdict {figures} {
    global lh tt low_group
    set status [catch {bulic::measure::functional_point $lh $tt $low_group $figures} message]
    if {$status} {
        return $message
    }
    return pass
}

test functional-3.1 {X at both rails passes} -body {
    verdict $good
} -result pass

test functional-3.2 {each level just inside the tolerance passes, just past it fails, on either side} -body {
    set found {}
    foreach name {functional_start functional_rise functional_fall} {
        foreach offset {0.0179 -0.0179 0.0181 -0.0181} {
            set value [expr {[dict get $good $name] + $offset}]
            lappend found [string range [verdict [dict replace $good $name $value]] 0 3]
        }
    }
    set found
} -result [lrepeat 3 pass pass "X is" "X is"]

test functional-3.3 {a miss names the level, the moment and the rail it should have reached} -body {
    list [verdict [dict replace $good functional_rise 0.43]] [verdict [dict replace $good functional_start 0.43]]
} -result {{X is 0.43 V after A rises, not within 0.018 V of 1.8 V}\
    {X is 0.43 V before A rises, not within 0.018 V of 0 V}}

test functional-3.4 {a missing or garbled figure fails} -body {
    list [verdict [dict remove $good functional_fall]] [verdict [dict replace $good functional_rise 1.8V]]
} -result {{figure functional_fall missing} {figure functional_rise is not a number: 1.8V}}

test functional-3.5 {at an output end the level and the tolerance follow the moved VPWR} -body {
    set groups [bulic::measure::functional_groups $tt_hl [kit_entry $tap $tt_hl ""]]
    set high [lindex $groups 3]
    set found {}
    foreach rise {2.08 1.8 2.1212} {
        set figures [dict create functional_start 0 functional_rise $rise functional_fall 0]
        lappend found [expr {[catch {bulic::measure::functional_point $tap $tt_hl $high $figures}] ? "fail" : "pass"}]
    }
    set found
} -result {pass fail fail}

# ---------------------------------------------------------------------------
# Verdict of a range
# ---------------------------------------------------------------------------

set kit_lh [bulic::kit::cell [dict get $tt libfile] [bulic::cells::subckt lpflow_lsbuf_lh_isowell_4]]
proc ranged {functional} {
    global lh kit_lh
    return [dict create cell $lh kit_cell $kit_lh functional $functional]
}
set both_pass {{input_voltage_range low} {pass {}} {input_voltage_range high} {pass {}}}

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

test functional-4.5 {the build names each range it writes and each it leaves out} -body {
    bulic::measure::range_lines lpflow_lsbuf_lh_isowell_4 $tt plain \
        [ranged [dict replace $both_pass {input_voltage_range high} {fail {X is 0 V after A rises}}]]
} -result {{left out input_voltage_range of lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80 (plain): functional run with LOWLVPWR at 2.1 V failed: X is 0 V after A rises}\
    {lpflow_lsbuf_lh_isowell_4    output_voltage_range 1.2 V to 2.1 V, as the kit cell gives it, no functional run due}}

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

test functional-4.6 {the Liberty cell holds a range only when its run passed} -body {
    list [written_ranges $both_pass] \
        [written_ranges [dict replace $both_pass {input_voltage_range low} {fail {X is 0 V after A rises}}]]
} -result {{{        input_voltage_range (1.2, 2.1);} {        output_voltage_range (1.2, 2.1);}}\
    {{        output_voltage_range (1.2, 2.1);}}}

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

# The good shifter switches X to VPWR at half of LOW, its input rail. The
# stuck one switches at a fixed 1.5 V, so with LOW at 1.2 V X never rises.
# LOW feeds 1 Mohm, so its current shows the voltage it was left at.
proc hand_netlist {name threshold} {
    log_text \
        ".subckt sky130_fd_sc_hd__$name A LOW VPWR VGND X" \
        "B1 Y VGND V = v(VPWR) * 0.5 * (1 + tanh(40 * (v(A) - $threshold)))" \
        "R1 Y X 1k" \
        "C1 X VGND 10f" \
        "R2 LOW VGND 1meg" \
        ".ends"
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
set work {}
set sessions {}
foreach {name threshold} {hand_good "v(LOW) / 2" hand_stuck 1.5} {
    set cell [hand_cell $name]
    dict set work $name [dict create cell $cell netlist [hand_netlist $name $threshold] failures {} \
        kit_cell {input_voltage_range {1.2 2.1} output_voltage_range {1.2 2.1}} \
        arcs [dict create A_X [dict create arc [lindex [dict get $cell arcs] 0] \
            kit_slews {1e-10 1e-9} loads {1e-15 1e-13}]]]
    set groups [bulic::measure::functional_groups $corner [dict get $work $name]]
    lappend groups [dict create kind leakage points {{A 0}}]
    dict set sessions $name.sizing [dict create cell $name title sizing groups $groups]
}
set outcomes [bulic::tables::run_sessions $work $corner plain $sessions]

test functional-5.1 {the good hand shifter follows A at both ends of its input range} -body {
    lmap list [lrange [dict get $outcomes hand_good.sizing] 0 1] {
        lassign [lindex $list 0] verdict figures
        list $verdict [format %.3f [dict get $figures functional_rise]]
    }
} -result {{pass 1.800} {pass 1.800}}

test functional-5.2 {the stuck hand shifter fails at 1.2 V, named with X's level, and passes at 2.1 V} -body {
    lmap list [lrange [dict get $outcomes hand_stuck.sizing] 0 1] {
        lindex $list 0 0
    }
} -result {fail pass}

test functional-5.3 {the failure says where X stayed} -body {
    lindex [dict get $outcomes hand_stuck.sizing] 0 0 1
} -match regexp -result {^slew 1 ns load 1 fF: X is -?[0-9.e-]+ V after A rises, not within 0.018 V of 1.8 V$}

test functional-5.4 {the group after the functional points sees LOW back at the corner's 1.8 V} -body {
    lassign [lindex [dict get $outcomes hand_good.sizing] 2 0] verdict power
    list $verdict [format %.3g [dict get $power LOW]]
} -result {pass 3.24e-06}

# ---------------------------------------------------------------------------
# The LH shifter in ngspice
# ---------------------------------------------------------------------------

# The kit's shipped SPICE of the LH shifter holds X near 0.43 V with A low
# (the netlist tests show it), so its functional run must fail where the
# CDL's passes. It runs the low end alone, because each failed point is run
# once more with a tenfold smaller step.
set bulic::cells::folder $cellsFolder
set shipped [bulic::netlist::subckt_text [bulic::netlist::KitPath spice] \
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4]
set real_work {}
set real_sessions {}
foreach {name netlist ends} [list cdl $lh_netlist 2 shipped $shipped 1] {
    dict set real_work $name [kit_entry $lh $tt_lh $netlist]
    dict set real_sessions $name.functional [dict create cell $name title functional groups \
        [lrange [bulic::measure::functional_groups $tt_lh [dict get $real_work $name]] 0 $ends-1]]
}
set real [bulic::tables::run_sessions $real_work $tt_lh plain $real_sessions]

test functional-6.1 {the CDL of the LH shifter passes both ends at the LH corner} -body {
    lmap list [dict get $real cdl.functional] {
        lassign [lindex $list 0] verdict figures
        list $verdict [format %.3f [dict get $figures functional_start]] \
            [format %.3f [dict get $figures functional_rise]] [format %.3f [dict get $figures functional_fall]]
    }
} -result {{pass 0.000 1.800 0.000} {pass 0.000 1.800 0.000}}

test functional-6.2 {the shipped SPICE fails the low end, X stalled above VGND before A rises} -body {
    lmap list [dict get $real shipped.functional] {
        lassign [lindex $list 0] verdict reason
        list $verdict [regexp {X is 0\.[2-6][0-9]* V before A rises, not within 0.018 V of 0 V$} $reason]
    }
} -result {{fail 1}}

removeDirectory functional_cells
cleanupTests
