# ---------------------------------------------------------------------------
# cells.tcl : loads the cell descriptions in cells/
# ---------------------------------------------------------------------------

namespace eval bulic::cells {
    variable folder [file join [bulic::root] cells]
    variable keys   {name kind netlist ports pg_pins inputs outputs arcs}
    variable kit    sky130_fd_sc_hd
}

proc bulic::cells::names {} {
    variable folder
    set names {}
    foreach path [glob -nocomplain -types f -directory $folder *.tcl] {
        lappend names [file rootname [file tail $path]]
    }
    return [lsort $names]
}

proc bulic::cells::subckt {name} {
    variable kit
    return ${kit}__$name
}

proc bulic::cells::load {name} {
    variable folder
    variable keys

    set path [file join $folder $name.tcl]
    if {![file isfile $path]} {
        bulic::fail "cell $name has no description ($path)"
    }

    # run the description
    set child [interp create -safe]
    set status [catch {interp invokehidden $child source $path} cell]
    interp delete $child
    if {$status} {
        bulic::fail "cell $name: [file tail $path] does not load: $cell"
    }

    # check the dict
    if {[catch {dict size $cell}]} {
        bulic::fail "cell $name: [file tail $path] does not return a dict"
    }
    foreach key $keys {
        if {![dict exists $cell $key]} {
            bulic::fail "cell $name: [file tail $path] has no key $key"
        }
    }
    if {[dict get $cell name] ne $name} {
        bulic::fail "cell $name: [file tail $path] is named [dict get $cell name]"
    }
    if {[dict get $cell netlist] ni {spice cdl}} {
        bulic::fail "cell $name: netlist must be spice or cdl, not\
            [dict get $cell netlist]"
    }
    return $cell
}
