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

cleanupTests
