# ---------------------------------------------------------------------------
# cells.test : cell descriptions against the kit's subckt ports
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

# ===========================================================================
# Helpers
# ===========================================================================

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

proc writeCell {folder name text} {
    set channel [open [file join $folder $name.tcl] w]
    puts $channel $text
    close $channel
}

set cellsFolder $bulic::cells::folder

# Writes a description into a scratch folder and loads it from there
proc loadCopy {cell} {
    set name   [dict get $cell name]
    set folder [makeDirectory cells_copy]
    writeCell $folder $name [list dict create {*}$cell]
    set bulic::cells::folder $folder
    set status [catch {bulic::cells::load $name} result options]
    set bulic::cells::folder $::cellsFolder
    removeDirectory cells_copy
    return -options $options $result
}

# Hand cells are not in the kit, so their ports stand in for the kit's
proc useHandPorts {ports} {
    rename bulic::cells::kit_ports savedKitPorts
    proc bulic::cells::kit_ports {name} [list return $ports]
}

proc restoreKitPorts {} {
    rename bulic::cells::kit_ports {}
    rename savedKitPorts bulic::cells::kit_ports
}

# ===========================================================================
# Names
# ===========================================================================

test cells-1.1 {names lists every description but the sets file, sorted} -body {
    set files {}
    foreach path [glob -directory [file join [bulic::root] cells] *.tcl] {
        if {[file tail $path] ne "sets.tcl"} {
            lappend files [file rootname [file tail $path]]
        }
    }
    expr {[bulic::cells::names] eq [lsort $files] && [llength $files] > 0}
} -result 1

test cells-1.2 {subckt gives the kit name} -body {
    bulic::cells::subckt lpflow_isobufsrc_1
} -result sky130_fd_sc_hd__lpflow_isobufsrc_1

# ===========================================================================
# Every cell against the kit
# ===========================================================================

foreach name [bulic::cells::names] {
    test cells-2.$name {description loads} -body {
        dict get [bulic::cells::load $name] name
    } -result $name

    foreach view {spice cdl} {
        test cells-3.$name-$view "ports match the kit $view in order" -body {
            set kit [bulic::netlist::ports [bulic::netlist::KitPath $view] \
                [bulic::cells::subckt $name]]
            expr {[dict get [bulic::cells::load $name] ports] eq $kit}
        } -result 1
    }
}

test cells-4.1 {kit ports come from the CDL subckt line} -body {
    bulic::cells::kit_ports lpflow_inputiso1n_1
} -result {A SLEEP_B VGND VNB VPB VPWR X}

test cells-4.2 {kit ports of a cell that the kit does not hold fail} -body {
    failure {bulic::cells::kit_ports nokit_cell}
} -match glob -result {BULIC {subckt sky130_fd_sc_hd__nokit_cell not found in *.cdl}}

# ===========================================================================
# Faults in a copy of a kit cell's description
# ===========================================================================

test cells-5.1 {reordered ports fail} -body {
    set cell  [bulic::cells::load lpflow_lsbuf_lh_isowell_4]
    set ports [dict get $cell ports]
    dict set cell ports [list [lindex $ports 1] [lindex $ports 0] {*}[lrange $ports 2 end]]
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_lsbuf_lh_isowell_4: lpflow_lsbuf_lh_isowell_4.tcl lists ports {LOWLVPWR A VGND VNB VPB VPWR X}, the kit CDL has {A LOWLVPWR VGND VNB VPB VPWR X}}}

# X is renamed everywhere in the description, so only the kit can tell
test cells-5.2 {renamed port fails} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    dict set cell ports [lreplace [dict get $cell ports] end end Y]
    dict set cell outputs [dict create Y [dict get $cell outputs X]]
    dict set cell arcs [lmap arc [dict get $cell arcs] {dict replace $arc to Y}]
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl lists ports {A SLEEP VGND VNB VPB VPWR Y}, the kit CDL has {A SLEEP VGND VNB VPB VPWR X}}}

test cells-5.3 {pin in two classes fails} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    dict set cell inputs VPWR {power VPWR ground VGND role data}
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl port VPWR is listed as pg_pin and input}}

test cells-5.4 {pin that is no port fails} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    dict set cell outputs Y {power VPWR ground VGND function "(A)" power_down "(!VPWR+VGND)"}
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl output Y is not a port}}

test cells-5.5 {port in no class fails} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    dict unset cell pg_pins VNB
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl port VNB is no pg_pin, input or output}}

test cells-5.6 {powr for power fails} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    dict set cell inputs A {powr VPWR ground VGND role data}
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl input A has unknown key powr}}

test cells-5.7 {ground that is not a pg_pin fails} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    dict set cell inputs SLEEP ground VSS
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl input SLEEP has ground VSS, which is not a pg_pin}}

test cells-5.8 {power that is not a pg_pin fails} -body {
    set cell [bulic::cells::load lpflow_lsbuf_lh_isowell_4]
    dict set cell outputs X power VDD
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_lsbuf_lh_isowell_4: lpflow_lsbuf_lh_isowell_4.tcl output X has power VDD, which is not a pg_pin}}

test cells-5.9 {unknown top-level key fails} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    dict set cell drive 1
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl has unknown key drive}}

test cells-5.10 {pg_pin without a voltage name fails} -body {
    set cell [bulic::cells::load lpflow_lsbuf_lh_isowell_4]
    dict unset cell pg_pins LOWLVPWR voltage_name
    failure {loadCopy $cell}
} -result {BULIC {cell lpflow_lsbuf_lh_isowell_4: lpflow_lsbuf_lh_isowell_4.tcl pg_pin LOWLVPWR has no key voltage_name}}

test cells-5.11 {unknown keys of an arc, isolation and level_shifter fail} -body {
    set isolation [bulic::cells::load lpflow_isobufsrc_1]
    set shifter   [bulic::cells::load lpflow_lsbuf_lh_isowell_4]
    set arcs      [dict get $isolation arcs]
    set arc       [lindex $arcs 1]
    set wrong_arc [dict replace $isolation arcs \
        [lreplace $arcs 1 1 [dict replace [dict remove $arc sense] sens [dict get $arc sense]]]]
    dict set isolation isolation clamp_value 0
    dict set shifter level_shifter rail LOWLVPWR
    list [failure {loadCopy $wrong_arc}] [failure {loadCopy $isolation}] [failure {loadCopy $shifter}]
} -match glob -result {{BULIC {*arc 2 has unknown key sens}} {BULIC {*isolation has unknown key clamp_value}} {BULIC {*level_shifter has unknown key rail}}}

test cells-5.12 {pin groups and arcs that are no dicts fail} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    set pins $cell
    dict set pins inputs {A SLEEP}
    set arcs $cell
    dict set arcs arcs {{from A to}}
    list [failure {loadCopy $pins}] [failure {loadCopy $arcs}]
} -match glob -result {{BULIC {*input A is not a dict with distinct keys}} {BULIC {*arc 1 is not a dict with distinct keys}}}

test cells-5.13 {a body pin given the other well fails, naming the cell, pin and type} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    set nwell $cell
    dict set nwell pg_pins VNB pg_type nwell
    set pwell $cell
    dict set pwell pg_pins VPB pg_type pwell
    list [failure {loadCopy $nwell}] [failure {loadCopy $pwell}]
} -result {{BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl pg_pin VNB has pg_type nwell, but as the related_bias_pin of ground VGND it must be pwell}}\
    {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl pg_pin VPB has pg_type pwell, but as the related_bias_pin of supply VPWR it must be nwell}}}

# The tap cell has no VNB, and without VPWR's related_bias_pin its VPB is
# placed by its name alone
test cells-5.14 {a well that no supply names takes its body from the kit name, and fails without one} -body {
    set cell [bulic::cells::load lpflow_lsbuf_lh_hl_isowell_tap_1]
    dict unset cell pg_pins VPWR related_bias_pin
    set named $cell
    dict set named pg_pins VPB pg_type pwell
    set renamed [bulic::cells::load lpflow_isobufsrc_1]
    dict set renamed ports {A SLEEP VGND BODY VPB VPWR X}
    dict unset renamed pg_pins VNB
    dict unset renamed pg_pins VGND related_bias_pin
    dict set renamed pg_pins BODY {pg_type pwell voltage_name BODY}
    set results [list [dict get [loadCopy $cell] pg_pins VPB pg_type] [failure {loadCopy $named}]]
    useHandPorts {A SLEEP VGND BODY VPB VPWR X}
    lappend results [failure {loadCopy $renamed}]
} -cleanup {
    restoreKitPorts
} -result {nwell\
    {BULIC {cell lpflow_lsbuf_lh_hl_isowell_tap_1: lpflow_lsbuf_lh_hl_isowell_tap_1.tcl pg_pin VPB has pg_type pwell, but as a body named VPB it must be nwell}}\
    {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl pg_pin BODY is pwell, but no supply or ground names it as related_bias_pin and its name is no body pin of the kit}}}

test cells-5.15 {a signal pin's power that is no supply, or ground that is no ground, fails} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    set ground $cell
    dict set ground pg_pins VGND pg_type primary_power
    set power $cell
    dict set power pg_pins VPWR pg_type primary_ground
    list [failure {loadCopy $ground}] [failure {loadCopy $power}]
} -result {{BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl pg_pin VGND has pg_type primary_power, but as the ground of input A it must be primary_ground}}\
    {BULIC {cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl pg_pin VPWR has pg_type primary_ground, but as the power of input A it must be primary_power or backup_power}}}

test cells-5.16 {an unknown pg_type, a related_bias_pin that is no pg_pin, and one on a well fail} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    set unknown $cell
    dict set unknown pg_pins VPB pg_type nwel
    set missing $cell
    dict set missing pg_pins VPWR related_bias_pin VPX
    set well $cell
    dict set well pg_pins VPB related_bias_pin VNB
    list [failure {loadCopy $unknown}] [failure {loadCopy $missing}] [failure {loadCopy $well}]
} -match glob -result {{BULIC {*pg_pin VPB has pg_type nwel, which is none of primary_power, backup_power, primary_ground, nwell, pwell}}\
    {BULIC {*pg_pin VPWR has related_bias_pin VPX, which is not a pg_pin}}\
    {BULIC {*pg_pin VPB is nwell, so it has no related_bias_pin}}}

# ===========================================================================
# Load failures
# ===========================================================================

set good "dict create name NAME kind isolation ports {A VGND VPWR X}\
    pg_pins {VPWR {pg_type primary_power voltage_name VPWR}\
             VGND {pg_type primary_ground voltage_name VGND}}\
    inputs {A {power VPWR ground VGND}}\
    outputs {X {power VPWR ground VGND function A power_down (!VPWR+VGND)}}\
    arcs {}"

test cells-6.1 {missing description fails} -body {
    failure {bulic::cells::load no_such_cell}
} -match glob -result {BULIC {cell no_such_cell has no description*}}

test cells-6.2 {well-formed description in another folder loads} -setup {
    set folder [makeDirectory cells_good]
    writeCell $folder good_1 [string map {NAME good_1} $good]
    set bulic::cells::folder $folder
    useHandPorts {A VGND VPWR X}
} -body {
    list [bulic::cells::names] [dict get [bulic::cells::load good_1] kind]
} -cleanup {
    restoreKitPorts
    set bulic::cells::folder $cellsFolder
    removeDirectory cells_good
} -result {good_1 isolation}

test cells-6.3 {description without arcs fails} -setup {
    set folder [makeDirectory cells_bad]
    writeCell $folder bad_1 [string map {NAME bad_1 { arcs {}} {}} $good]
    set bulic::cells::folder $folder
} -body {
    failure {bulic::cells::load bad_1}
} -cleanup {
    set bulic::cells::folder $cellsFolder
    removeDirectory cells_bad
} -match glob -result {BULIC {*has no key arcs}}

test cells-6.4 {description named after another cell fails} -setup {
    set folder [makeDirectory cells_bad]
    writeCell $folder bad_1 [string map {NAME bad_2} $good]
    set bulic::cells::folder $folder
} -body {
    failure {bulic::cells::load bad_1}
} -cleanup {
    set bulic::cells::folder $cellsFolder
    removeDirectory cells_bad
} -match glob -result {BULIC {*is named bad_2}}

test cells-6.5 {the old netlist field is an unknown key} -setup {
    set folder [makeDirectory cells_bad]
    writeCell $folder bad_1 "[string map {NAME bad_1} $good] netlist spice"
    set bulic::cells::folder $folder
    useHandPorts {A VGND VPWR X}
} -body {
    failure {bulic::cells::load bad_1}
} -cleanup {
    restoreKitPorts
    set bulic::cells::folder $cellsFolder
    removeDirectory cells_bad
} -result {BULIC {cell bad_1: bad_1.tcl has unknown key netlist}}

test cells-6.6 {description that returns no dict fails} -setup {
    set folder [makeDirectory cells_bad]
    writeCell $folder bad_1 {list a b c}
    set bulic::cells::folder $folder
} -body {
    failure {bulic::cells::load bad_1}
} -cleanup {
    set bulic::cells::folder $cellsFolder
    removeDirectory cells_bad
} -match glob -result {BULIC {*does not return a dict}}

test cells-6.7 {description with a script error fails} -setup {
    set folder [makeDirectory cells_bad]
    writeCell $folder bad_1 {dict create name}
    set bulic::cells::folder $folder
} -body {
    failure {bulic::cells::load bad_1}
} -cleanup {
    set bulic::cells::folder $cellsFolder
    removeDirectory cells_bad
} -match glob -result {BULIC {*does not load*}}

test cells-6.8 {description of a cell that the kit does not hold fails} -setup {
    set folder [makeDirectory cells_bad]
    writeCell $folder nokit_cell [string map {NAME nokit_cell} $good]
    set bulic::cells::folder $folder
} -body {
    failure {bulic::cells::load nokit_cell}
} -cleanup {
    set bulic::cells::folder $cellsFolder
    removeDirectory cells_bad
} -match glob -result {BULIC {subckt sky130_fd_sc_hd__nokit_cell not found in *.cdl}}

# ===========================================================================
# Supply and kind attributes against the kit's typical Liberty
# ===========================================================================

# Items of a cell group of the kit's tt_025C_1v80 Liberty, read with the
# kit reader's own parser
proc kitCellItems {name} {
    set libfile [bulic::kit::libfile sky130_fd_sc_hd tt_025C_1v80]
    set text    [bulic::kit::Text $libfile]
    set start   [dict get [bulic::kit::CellIndex $libfile] [bulic::cells::subckt $name]]
    set end     [bulic::kit::BlockEnd $libfile $text $start]
    set tokens  [bulic::kit::Tokens [string range $text $start $end] $start]
    lassign [bulic::kit::Body $libfile $text $tokens 0 library] items
    return [lindex $items 0 2 1]
}

proc simpleAttributes {items names} {
    set result {}
    foreach item $items {
        lassign $item kind name value
        if {$kind eq "attr" && $name in $names} {
            dict set result $name $value
        }
    }
    return $result
}

# Liberty booleans are written both quoted and bare
proc truth {value} {
    return [expr {$value eq "" ? "" : [string is true -strict $value]}]
}

# Supply facts of a cell as the kit gives them: the pg_pins, the supplies
# and function of each signal pin, and the kind attributes of the cell
proc kitFacts {name} {
    set items [kitCellItems $name]
    set cell [simpleAttributes $items {is_level_shifter level_shifter_type is_isolation_cell always_on}]
    set facts [dict create cell [dict create \
        level_shifter [truth [expr {[dict exists $cell is_level_shifter] ? [dict get $cell is_level_shifter] : ""}]] \
        level_shifter_type [expr {[dict exists $cell level_shifter_type] ? [dict get $cell level_shifter_type] : ""}] \
        isolation [truth [expr {[dict exists $cell is_isolation_cell] ? [dict get $cell is_isolation_cell] : ""}]] \
        always_on [truth [expr {[dict exists $cell always_on] ? [dict get $cell always_on] : ""}]]] \
        pg_pins {} pins {}]
    foreach item $items {
        lassign $item kind group value
        if {$kind ne "group" || $group ni {pg_pin pin}} {
            continue
        }
        lassign $value arguments children
        set pin [lindex $arguments 0]
        if {$group eq "pg_pin"} {
            dict set facts pg_pins $pin [simpleAttributes $children {pg_type voltage_name related_bias_pin}]
            continue
        }
        set attributes [simpleAttributes $children {direction related_power_pin related_ground_pin
            function power_down_function input_signal_level level_shifter_data_pin
            isolation_cell_enable_pin isolation_cell_data_pin}]
        foreach flag {level_shifter_data_pin isolation_cell_enable_pin isolation_cell_data_pin} {
            if {[dict exists $attributes $flag]} {
                dict set attributes $flag [truth [dict get $attributes $flag]]
            }
        }
        dict set facts pins $pin $attributes
    }
    return $facts
}

# The same facts as a description gives them
proc descriptionFacts {cell} {
    set shifter [expr {[dict exists $cell level_shifter] ? [dict get $cell level_shifter] : {}}]
    set isolation [expr {[dict exists $cell isolation] ? [dict get $cell isolation] : {}}]
    set facts [dict create cell [dict create \
        level_shifter [expr {$shifter eq {} ? "" : 1}] \
        level_shifter_type [expr {$shifter eq {} ? "" : [dict get $shifter type]}] \
        isolation [expr {$isolation eq {} ? "" : 1}] \
        always_on [expr {[dict exists $cell always_on] ? 1 : ""}]] \
        pg_pins {} pins {}]
    dict for {pin pg} [dict get $cell pg_pins] {
        dict set facts pg_pins $pin [dict filter $pg key pg_type voltage_name related_bias_pin]
    }
    foreach {group direction} {inputs input outputs output} {
        dict for {pin facts_of_pin} [dict get $cell $group] {
            set attributes [dict create direction $direction \
                related_power_pin [dict get $facts_of_pin power] \
                related_ground_pin [dict get $facts_of_pin ground]]
            if {$direction eq "output"} {
                dict set attributes function [dict get $facts_of_pin function]
                dict set attributes power_down_function [dict get $facts_of_pin power_down]
            }
            if {$shifter ne {} && [dict get $shifter data] eq $pin} {
                dict set attributes input_signal_level [dict get $shifter input_rail]
                dict set attributes level_shifter_data_pin 1
            }
            if {$isolation ne {} && [dict get $isolation enable] eq $pin} {
                dict set attributes isolation_cell_enable_pin 1
            }
            if {$isolation ne {} && [dict get $isolation data] eq $pin} {
                dict set attributes isolation_cell_data_pin 1
            }
            dict set facts pins $pin $attributes
        }
    }
    return $facts
}

# Differences between two fact dicts. Functions are compared by their
# truth tables over the cell's inputs, so (A) | (!SLEEP_B) equals (A|!SLEEP_B).
proc factDifferences {cell kit own} {
    set wrong {}
    dict for {key value} [dict get $kit cell] {
        if {$value ne [dict get $own cell $key]} {
            lappend wrong "$key kit '$value' own '[dict get $own cell $key]'"
        }
    }
    foreach group {pg_pins pins} {
        if {[lsort [dict keys [dict get $kit $group]]] ne [lsort [dict keys [dict get $own $group]]]} {
            lappend wrong "$group kit {[lsort [dict keys [dict get $kit $group]]]}\
                own {[lsort [dict keys [dict get $own $group]]]}"
            continue
        }
        dict for {pin attributes} [dict get $kit $group] {
            set mine [dict get $own $group $pin]
            foreach key [lsort -unique [concat [dict keys $attributes] [dict keys $mine]]] {
                set theirs [expr {[dict exists $attributes $key] ? [dict get $attributes $key] : ""}]
                set ours [expr {[dict exists $mine $key] ? [dict get $mine $key] : ""}]
                if {$key eq "function" && $theirs ne "" && $ours ne ""} {
                    if {[truthTable $cell $theirs] ne [truthTable $cell $ours]} {
                        lappend wrong "$pin function kit '$theirs' own '$ours'"
                    }
                } elseif {$theirs ne $ours} {
                    lappend wrong "$pin $key kit '$theirs' own '$ours'"
                }
            }
        }
    }
    return $wrong
}

proc truthTable {cell function} {
    lmap state [bulic::measure::states $cell] {bulic::cells::evaluate $function $state}
}

foreach name [bulic::cells::names] {
    test cells-8.$name {supply and kind attributes agree with the kit's typical Liberty} -body {
        set cell [bulic::cells::load $name]
        factDifferences $cell [kitFacts $name] [descriptionFacts $cell]
    } -result {}
}

# The comparison itself must see a wrong rail, a missing bias pin, a wrong
# shifter type and a function that differs in one state
test cells-8.1 {a description that differs from the kit in one attribute is seen} -body {
    set name lpflow_clkbufkapwr_2
    set cell [bulic::cells::load $name]
    set kit [kitFacts $name]
    set found {}
    foreach {path value} {
        {outputs X power}             VPWR
        {pg_pins VPWR related_bias_pin} {}
        {outputs X function}          (!A)
        {pg_pins KAPWR pg_type}       primary_power
    } {
        set wrong $cell
        if {$value eq {}} {
            dict unset wrong {*}$path
        } else {
            dict set wrong {*}$path $value
        }
        lappend found [llength [factDifferences $wrong $kit [descriptionFacts $wrong]]]
    }
    set shifter [bulic::cells::load lpflow_lsbuf_lh_hl_isowell_tap_1]
    dict set shifter level_shifter type LH
    lappend found [factDifferences $shifter [kitFacts lpflow_lsbuf_lh_hl_isowell_tap_1] \
        [descriptionFacts $shifter]]
    set isolation [bulic::cells::load lpflow_inputiso1n_1]
    dict set isolation outputs X function "(A&!SLEEP_B)"
    lappend found [factDifferences $isolation [kitFacts lpflow_inputiso1n_1] [descriptionFacts $isolation]]
} -result {1 1 1 1 {{level_shifter_type kit 'HL_LH' own 'LH'}} {{X function kit '(A) | (!SLEEP_B)' own '(A&!SLEEP_B)'}}}

# ===========================================================================
# The four cells added after the first two
# ===========================================================================

test cells-9.1 {ports of the four cells, in the kit CDL's order} -body {
    lmap name {lpflow_lsbuf_lh_hl_isowell_tap_1 lpflow_isobufsrc_8 lpflow_inputiso1n_1
               lpflow_clkbufkapwr_2} {
        dict get [bulic::cells::load $name] ports
    }
} -result {{A VGND VPB VPWRIN VPWR X} {A SLEEP VGND VNB VPB VPWR X} {A SLEEP_B VGND VNB VPB VPWR X} {A KAPWR VGND VNB VPB VPWR X}}

test cells-9.2 {tap_1 shifts from VPWRIN, has no VNB and no bias pin on VGND} -body {
    set cell [bulic::cells::load lpflow_lsbuf_lh_hl_isowell_tap_1]
    list [dict get $cell kind] [dict get $cell level_shifter] [dict keys [dict get $cell pg_pins]] \
        [dict get $cell pg_pins VGND] [dict get $cell inputs A power] [dict get $cell outputs X power] \
        [dict get $cell outputs X power_down] [bulic::measure::supplies $cell]
} -result {level_shifter {type HL_LH data A input_rail VPWRIN} {VPWRIN VPWR VGND VPB}\
    {pg_type primary_ground voltage_name VGND} VPWRIN VPWR (!VPWRIN+!VPWR+VGND)\
    {VPWRIN VPWRIN VPWR {VPWR VPB}}}

test cells-9.3 {isolation parts of isobufsrc_8 and inputiso1n_1} -body {
    lmap name {lpflow_isobufsrc_8 lpflow_inputiso1n_1} {
        set cell [bulic::cells::load $name]
        list [dict get $cell isolation] [dict get $cell outputs X function] \
            [lmap arc [dict get $cell arcs] {lmap key {from sense when side} {dict get $arc $key}}]
    }
} -result {{{enable SLEEP data A clamp 0} (A&!SLEEP) {{A positive_unate !SLEEP {SLEEP 0}} {SLEEP negative_unate A {A 1}}}}\
    {{enable SLEEP_B data A clamp 1} (A|!SLEEP_B) {{A positive_unate SLEEP_B {SLEEP_B 1}} {SLEEP_B negative_unate !A {A 0}}}}}

test cells-9.4 {clkbufkapwr_2 is always on from KAPWR, a backup_power pin that both signal pins use} -body {
    set cell [bulic::cells::load lpflow_clkbufkapwr_2]
    list [dict get $cell always_on] [dict get $cell pg_pins KAPWR pg_type] \
        [dict get $cell inputs A power] [dict get $cell outputs X power] \
        [dict get $cell outputs X power_down] [dict keys [bulic::measure::supplies $cell]]
} -result {KAPWR backup_power KAPWR KAPWR (!KAPWR+VGND) {KAPWR VPWR}}

test cells-9.5 {only clkbufkapwr_2 carries always_on} -body {
    lmap name [bulic::cells::names] {
        if {![dict exists [bulic::cells::load $name] always_on]} {
            continue
        }
        set name
    }
} -result lpflow_clkbufkapwr_2

test cells-9.6 {always_on naming no pg_pin, or a pg_pin that is no backup_power, fails} -body {
    set cell [bulic::cells::load lpflow_clkbufkapwr_2]
    list [failure {loadCopy [dict replace $cell always_on KPWR]}] \
         [failure {loadCopy [dict replace $cell always_on VPWR]}] \
         [failure {loadCopy [dict replace $cell always_on A]}]
} -result {{BULIC {cell lpflow_clkbufkapwr_2: lpflow_clkbufkapwr_2.tcl always_on names KPWR, which is not a pg_pin}}\
    {BULIC {cell lpflow_clkbufkapwr_2: lpflow_clkbufkapwr_2.tcl always_on names VPWR, whose pg_type is primary_power, not backup_power}}\
    {BULIC {cell lpflow_clkbufkapwr_2: lpflow_clkbufkapwr_2.tcl always_on names A, which is not a pg_pin}}}

# X = A | !SLEEP_B is 1 whatever A is while SLEEP_B is low, and whatever
# SLEEP_B is while A is high
test cells-9.7 {inputiso1n_1 holds X for A with SLEEP_B low and for SLEEP_B with A high} -body {
    bulic::cells::hidden_states [bulic::cells::load lpflow_inputiso1n_1]
} -result {{pin A side {SLEEP_B 0}} {pin SLEEP_B side {A 1}}}

test cells-9.8 {the buffers and shifters hold X for no input, isobufsrc_8 as isobufsrc_1} -body {
    lmap name {lpflow_lsbuf_lh_hl_isowell_tap_1 lpflow_clkbufkapwr_2 lpflow_isobufsrc_8} {
        bulic::cells::hidden_states [bulic::cells::load $name]
    }
} -result {{} {} {{pin A side {SLEEP 1}} {pin SLEEP side {A 0}}}}

# ---------------------------------------------------------------------------
# Sets
# ---------------------------------------------------------------------------

cleanupTests
