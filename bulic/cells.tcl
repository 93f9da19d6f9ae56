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
        set name [file rootname [file tail $path]]
        if {$name ne "sets"} {
            lappend names $name
        }
    }
    return [lsort $names]
}

proc bulic::cells::subckt {name} {
    variable kit
    return ${kit}__$name
}

# Runs a description file in a safe interpreter and returns its dict
proc bulic::cells::description {path what} {
    set child [interp create -safe]
    set status [catch {interp invokehidden $child source $path} result]
    interp delete $child
    if {$status} {
        bulic::fail "$what: [file tail $path] does not load: $result"
    }
    if {[catch {dict size $result}]} {
        bulic::fail "$what: [file tail $path] does not return a dict"
    }
    return $result
}

proc bulic::cells::load {name} {
    variable folder
    variable keys

    set path [file join $folder $name.tcl]
    if {![file isfile $path]} {
        bulic::fail "cell $name has no description ($path)"
    }
    set cell [description $path "cell $name"]

    # check the dict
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

# Named sets of cells, corners and variants from cells/sets.tcl
proc bulic::cells::set_named {name} {
    variable folder
    set path [file join $folder sets.tcl]
    if {![file readable $path]} {
        bulic::fail "cell sets file $path not found"
    }
    set sets [description $path "cell sets"]
    if {![dict exists $sets $name]} {
        bulic::fail "no cell set named $name"
    }
    set entry [dict get $sets $name]
    foreach key {corners variants cells} {
        if {![dict exists $entry $key] || [dict get $entry $key] eq {}} {
            bulic::fail "cell set $name has no $key"
        }
    }
    return $entry
}
