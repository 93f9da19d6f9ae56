# ---------------------------------------------------------------------------
# variants.tcl : netlist edits for the isobufsrc_8 experiments
# ---------------------------------------------------------------------------

namespace eval study {
    # stress terms that the kit's CDL gives every device
    variable cdl_stress {sa 0.265 sb 0.265 sd 0.28}
}

# A device line split into {name nodes model params}, params in line order
proc study::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set params {}
    set position 0
    foreach word $words {
        if {[string first = $word] > 0} {
            break
        }
        incr position
    }
    if {$position < 6} {
        bulic::fail "not a four-terminal device line: $line"
    }
    foreach word [lrange $words $position end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            bulic::fail "unreadable parameter '$word' in: $line"
        }
        dict set params [string tolower $key] $value
    }
    return [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] $params]
}

proc study::device_line {name nodes model params} {
    set words [list $name {*}$nodes $model]
    dict for {key value} $params {
        lappend words $key=$value
    }
    return [join $words]
}

proc study::is_device {line} {
    return [regexp -nocase {^\s*x} $line]
}

# Applies COMMAND (a prefix taking name nodes model params and returning
# params) to every device line of TEXT
proc study::each_device {text command} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[is_device $line]} {
            lassign [device $line] name nodes model params
            set line [device_line $name $nodes $model [{*}$command $name $nodes $model $params]]
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        bulic::fail "the netlist holds no device line"
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Junction geometry
# ---------------------------------------------------------------------------

proc study::junctions_removed {text} {
    return [each_device $text {apply {{name nodes model params} {
        foreach key {ad as pd ps} {
            dict unset params $key
        }
        return $params
    }}}]
}

# Every finger as if it shared no diffusion. Magic gives a shared strip
# half to each finger, so the area and the perimeter beyond the gate edge
# are doubled. The models take the gate edge into the perimeter (permod 1).
proc study::junctions_unshared {text} {
    return [each_device $text {apply {{name nodes model params} {
        set width [dict get $params w]
        foreach area {ad as} perimeter {pd ps} {
            dict set params $area [expr {2.0 * [dict get $params $area]}]
            dict set params $perimeter [expr {$width + 2.0 * ([dict get $params $perimeter] - $width)}]
        }
        return $params
    }}}]
}

# Fingers of one device (same model, gate, bulk and pair of diffusion
# nodes) share their node totals evenly, as one merged device would carry
# them
proc study::junctions_even {text} {
    set totals {}
    foreach line [split $text \n] {
        if {![is_device $line]} {
            continue
        }
        lassign [device $line] name nodes model params
        lassign $nodes drain gate source bulk
        set key [list $model $gate $bulk [lsort [list $drain $source]]]
        dict incr totals [list {*}$key count]
        foreach node [list $drain $source] area {ad as} perimeter {pd ps} {
            foreach what [list area perimeter] value [list [dict get $params $area] [dict get $params $perimeter]] {
                set slot [list {*}$key $node $what]
                if {![dict exists $totals $slot]} {
                    dict set totals $slot 0.0
                }
                dict set totals $slot [expr {[dict get $totals $slot] + $value}]
            }
        }
    }
    return [each_device $text [list apply {{totals name nodes model params} {
        lassign $nodes drain gate source bulk
        set key [list $model $gate $bulk [lsort [list $drain $source]]]
        set count [dict get $totals [list {*}$key count]]
        foreach node [list $drain $source] area {ad as} perimeter {pd ps} {
            dict set params $area [format %.6g [expr {[dict get $totals [list {*}$key $node area]] / $count}]]
            dict set params $perimeter [format %.6g [expr {[dict get $totals [list {*}$key $node perimeter]] / $count}]]
        }
        return $params
    }} $totals]]
}

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

proc study::capacitors_removed {text} {
    return [Capacitors $text {}]
}

proc study::capacitors_on {node text} {
    return [Capacitors $text $node]
}

# Drops every capacitor, or those on NODE when one is named
proc study::Capacitors {text node} {
    set lines {}
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s} $line -> first second]} {
            if {$node eq "" || $node in [list $first $second]} {
                incr dropped
                continue
            }
        }
        lappend lines $line
    }
    if {$dropped == 0} {
        bulic::fail "no capacitor dropped for node '$node'"
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Stress terms
# ---------------------------------------------------------------------------

proc study::stress_added {text} {
    variable cdl_stress
    return [each_device $text [list apply {{stress name nodes model params} {
        return [dict merge $params $stress]
    }} $cdl_stress]]
}

proc study::stress_removed {text} {
    return [each_device $text {apply {{name nodes model params} {
        foreach key {sa sb sd} {
            dict unset params $key
        }
        return $params
    }}}]
}

# ---------------------------------------------------------------------------
# Source and drain resistance
# ---------------------------------------------------------------------------

# The models add rsh times nrd (and nrs) at every device, with 0.14/w
# squares by default. Zero squares remove that resistance, so that only
# the extracted diffusion, contacts and wires remain.
proc study::model_resistance_removed {text} {
    return [each_device $text {apply {{name nodes model params} {
        dict set params nrd 0
        dict set params nrs 0
        return $params
    }}}]
}
