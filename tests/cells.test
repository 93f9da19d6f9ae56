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

# Empty when the description lists the ports of the kit view in order.
proc portMismatch {cell view} {
    set file   [bulic::netlist::KitPath $view]
    set subckt [bulic::cells::subckt [dict get $cell name]]
    set kit    [lrange [bulic::netlist::ports $file $subckt] 0 end]
    set listed [lrange [dict get $cell ports] 0 end]
    if {$kit ne $listed} {
        return "$view has {$kit}, description has {$listed}"
    }
    return ""
}

# One line per port that is not exactly one of pg_pin, input or output, and
# per pin that is not a port.
proc classProblems {cell} {
    set ports    [dict get $cell ports]
    set problems {}
    foreach class {pg_pins inputs outputs} {
        foreach pin [dict keys [dict get $cell $class]] {
            if {$pin ni $ports} {
                lappend problems "$class $pin is not a port"
            }
        }
    }
    foreach port $ports {
        set classes {}
        foreach class {pg_pins inputs outputs} {
            if {[dict exists $cell $class $port]} {
                lappend classes $class
            }
        }
        if {[llength $classes] != 1} {
            lappend problems "port $port is in {$classes}"
        }
    }
    return $problems
}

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
            portMismatch [bulic::cells::load $name] $view
        } -result ""
    }

    test cells-4.$name {every port is exactly one pg_pin, input or output} -body {
        classProblems [bulic::cells::load $name]
    } -result {}
}

# ===========================================================================
# Port checks catch faults
# ===========================================================================

test cells-5.1 {reordered ports are detected in both views} -body {
    set cell  [bulic::cells::load lpflow_lsbuf_lh_isowell_4]
    set ports [dict get $cell ports]
    dict set cell ports [list [lindex $ports 1] [lindex $ports 0] {*}[lrange $ports 2 end]]
    list [expr {[portMismatch $cell spice] ne ""}] [expr {[portMismatch $cell cdl] ne ""}]
} -result {1 1}

test cells-5.2 {renamed port is detected} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    dict set cell ports [lreplace [dict get $cell ports] end end Y]
    list [expr {[portMismatch $cell spice] ne ""}] [expr {[portMismatch $cell cdl] ne ""}]
} -result {1 1}

test cells-5.3 {pin in two classes and pin that is no port are detected} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    dict set cell inputs VPWR {power VPWR ground VGND role data}
    dict set cell outputs Y {power VPWR ground VGND function "(A)"}
    classProblems $cell
} -result {{outputs Y is not a port} {port VPWR is in {pg_pins inputs}}}

# ===========================================================================
# Load failures
# ===========================================================================

set good "dict create name NAME kind isolation netlist spice ports {A X}\
    pg_pins {} inputs {A {}} outputs {X {}} arcs {}"

test cells-6.1 {missing description fails} -body {
    failure {bulic::cells::load no_such_cell}
} -match glob -result {BULIC {cell no_such_cell has no description*}}

test cells-6.2 {well-formed description in another folder loads} -setup {
    set folder [makeDirectory cells_good]
    writeCell $folder good_1 [string map {NAME good_1} $good]
    set bulic::cells::folder $folder
} -body {
    list [bulic::cells::names] [dict get [bulic::cells::load good_1] kind]
} -cleanup {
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

test cells-6.5 {netlist other than spice or cdl fails} -setup {
    set folder [makeDirectory cells_bad]
    writeCell $folder bad_1 [string map {NAME bad_1 {netlist spice} {netlist gds}} $good]
    set bulic::cells::folder $folder
} -body {
    failure {bulic::cells::load bad_1}
} -cleanup {
    set bulic::cells::folder $cellsFolder
    removeDirectory cells_bad
} -match glob -result {BULIC {*netlist must be spice or cdl, not gds}}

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

# ---------------------------------------------------------------------------
# Sets
# ---------------------------------------------------------------------------

test cells-7.1 {the CI sample names described cells and kit corners} -body {
    set sample [bulic::cells::set_named ci]
    set unknown {}
    foreach name [dict get $sample cells] {
        if {$name ni [bulic::cells::names]} {
            lappend unknown $name
        }
    }
    foreach corner [dict get $sample corners] {
        bulic::kit::libfile sky130_fd_sc_hd $corner
    }
    set unknown
} -result {}

test cells-7.2 {an unknown set fails} -body {
    failure {bulic::cells::set_named nokit_set}
} -match glob -result {BULIC {no cell set named nokit_set}}

test cells-7.3 {a set without cells fails} -setup {
    set folder [makeDirectory cells_sets]
    writeCell $folder sets {dict create ci {corners tt_025C_1v80 variants plain cells {}}}
    set bulic::cells::folder $folder
} -body {
    failure {bulic::cells::set_named ci}
} -cleanup {
    set bulic::cells::folder $cellsFolder
    removeDirectory cells_sets
} -match glob -result {BULIC {cell set ci has no cells}}

cleanupTests
