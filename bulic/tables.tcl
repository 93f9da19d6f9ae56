# ---------------------------------------------------------------------------
# tables.tcl : corners, sizing, grid sessions and NLDM tables
# ---------------------------------------------------------------------------

namespace eval bulic::tables {
    variable kit sky130_fd_sc_hd
    variable groups {cell_rise cell_fall rise_transition fall_transition}
}

# ---------------------------------------------------------------------------
# Units and corners
# ---------------------------------------------------------------------------

# Scale of a Liberty unit such as 1ns or {1.0 pf}, in SI
proc bulic::tables::unit_scale {unit} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 "" 1.0}
    if {[llength $unit] == 2} {
        lassign $unit number suffix
    } elseif {![regexp {^([0-9.eE+-]+)\s*([A-Za-z]+)$} $unit -> number suffix]} {
        bulic::fail "unit '$unit' is not understood"
    }
    set suffix [string tolower $suffix]
    if {![regexp {^(f|p|n|u|m|k|)(s|v|a|w|f|ohm)$} $suffix -> prefix base]} {
        bulic::fail "unit '$unit' is not understood"
    }
    if {![string is double -strict $number]} {
        bulic::fail "unit '$unit' is not understood"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

# A corner is one kit Liberty file, read for its header; OVERRIDES replaces
# rail voltages by voltage_map name, as the shifted corners need.
proc bulic::tables::corner {corner_name {overrides {}} {name ""}} {
    variable kit
    set libfile [bulic::kit::libfile $kit $corner_name]
    set header [bulic::kit::header $libfile]
    set conditions [dict get $header operating_conditions [dict get $header default_operating_conditions]]
    set rails [dict get $header voltage_map]
    dict for {rail volts} $overrides {
        if {![dict exists $rails $rail]} {
            bulic::fail "corner $corner_name has no rail $rail to override"
        }
        dict set rails $rail $volts
    }
    if {$name eq ""} {
        set name $corner_name
    }
    return [dict create \
        name        $name \
        kit_corner  $corner_name \
        libfile     $libfile \
        header      $header \
        process     [bulic::kit::process $header] \
        temperature [dict get $conditions temperature] \
        voltage     [dict get $conditions voltage] \
        rails       $rails \
        models      [bulic::kit::path $kit models]]
}

# ---------------------------------------------------------------------------
# Arcs and grids
# ---------------------------------------------------------------------------

proc bulic::tables::arc_name {arc} {
    return "[dict get $arc from]_[dict get $arc to]"
}

# Kit index values of an arc's cell_rise table, in seconds and farads
proc bulic::tables::kit_grid {corner kit_cell arc} {
    set header [dict get $corner header]
    set time [unit_scale [dict get $header time_unit]]
    set load [unit_scale [dict get $header capacitive_load_unit]]
    foreach table [dict get $kit_cell tables] {
        if {[dict get $table group] eq "cell_rise"
                && [dict get $table pin] eq [dict get $arc to]
                && [dict get $table related_pin] eq [dict get $arc from]} {
            set slews {}
            foreach value [dict get $table index_1] {
                lappend slews [expr {$value * $time}]
            }
            set loads {}
            foreach value [dict get $table index_2] {
                lappend loads [expr {$value * $load}]
            }
            return [list $slews $loads]
        }
    }
    bulic::fail "kit has no cell_rise table for [dict get $kit_cell name] [arc_name $arc]"
}

# Rounds an index value to six significant digits, so that the value written
# to the deck, the table and the Liberty file is the same number.
proc bulic::tables::index_value {value} {
    return [format %.6g $value]
}

# ---------------------------------------------------------------------------
# Sessions
# ---------------------------------------------------------------------------

proc bulic::tables::sizing_points {header slews loads} {
    set points {}
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        set timing [bulic::decks::sizing_timing $header $slew]
        foreach load [list [lindex $loads 0] [lindex $loads end]] {
            lappend points [dict merge $timing [dict create slew $slew load $load]]
        }
    }
    return $points
}

# Sizing estimates from the four corner points, or an error naming the point
proc bulic::tables::sizing {cell corner arc slews loads result} {
    set sizing [dict create \
        slews [list [lindex $slews 0] [lindex $slews end]] \
        loads [list [lindex $loads 0] [lindex $loads end]]]
    set points [dict get $result points]
    for {set index 0} {$index < 4} {incr index} {
        if {![dict exists $points $index] || [dict get $points $index status] ne "pass"} {
            bulic::fail "sizing point $index of [arc_name $arc] failed"
        }
        set figures [bulic::measure::arc_point $cell $corner $arc [dict get $points $index figures]]
        dict lappend sizing rise delay [dict get $figures cell_rise]
        dict lappend sizing rise slew [dict get $figures rise_transition]
        dict lappend sizing fall delay [dict get $figures cell_fall]
        dict lappend sizing fall slew [dict get $figures fall_transition]
    }
    return $sizing
}

proc bulic::tables::grid_points {header sizing sense slews loads} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            set timing [bulic::decks::timing $header $sizing $sense $slew $load]
            lappend points [dict merge $timing [dict create slew $slew load $load]]
        }
    }
    return $points
}

# A point retried alone gets a tenfold smaller maximum step
proc bulic::tables::retry_point {point} {
    dict set point step [bulic::decks::round [expr {[dict get $point step] / 10.0}] 3]
    return $point
}

# ---------------------------------------------------------------------------
# Characterisation of a set of cells at one corner
# ---------------------------------------------------------------------------

# CELLS is a list of cell names. Returns a dict cell -> result with arcs,
# pins and failures. Every session of one phase runs in one pool.
proc bulic::tables::characterise {cells corner variant} {
    variable groups
    set work {}
    foreach name $cells {
        set cell [bulic::cells::load $name]
        set kit_cell [bulic::kit::cell [dict get $corner libfile] [bulic::cells::subckt $name]]
        set netlist [netlist_text $cell $variant]
        dict set work $name [dict create cell $cell kit_cell $kit_cell netlist $netlist \
            arcs {} pins {} failures {}]
    }

    # sizing sessions
    set decks {}
    dict for {name entry} $work {
        dict with entry {}
        set header [dict get $corner header]
        foreach arc [dict get $cell arcs] {
            lassign [kit_grid $corner $kit_cell $arc] slews loads
            set slews [lmap value $slews {index_value $value}]
            set loads [lmap value $loads {index_value $value}]
            set tag "$name.[arc_name $arc]"
            dict set work $name arcs [arc_name $arc] [dict create arc $arc slews $slews loads $loads]
            dict set decks $tag.sizing [bulic::decks::arc $cell $corner $variant $netlist $arc \
                [sizing_points $header $slews $loads]]
        }
    }
    set results [bulic::ngspice::run_all $decks]

    # grid and capacitance sessions
    set decks {}
    dict for {name entry} $work {
        set cell [dict get $entry cell]
        set netlist [dict get $entry netlist]
        set header [dict get $corner header]
        dict for {arc_name record} [dict get $entry arcs] {
            set arc [dict get $record arc]
            set result [dict get $results $name.$arc_name.sizing]
            if {[dict get $result status] ne "ok"} {
                dict lappend work $name failures "$arc_name: sizing run failed: [join [dict get $result errors] {; }]"
                continue
            }
            if {[catch {sizing $cell $corner $arc [dict get $record slews] [dict get $record loads] $result} sizing]} {
                dict lappend work $name failures "$arc_name: $sizing"
                continue
            }
            set points [grid_points $header $sizing [dict get $arc sense] \
                [dict get $record slews] [dict get $record loads]]
            dict set work $name arcs $arc_name sizing $sizing
            dict set work $name arcs $arc_name points $points
            dict set decks $name.$arc_name.grid [bulic::decks::arc $cell $corner $variant $netlist $arc $points]
        }
        foreach pin [dict keys [dict get $cell inputs]] {
            set arc [capacitance_arc $cell $pin]
            set record [dict get $work $name arcs [arc_name $arc]]
            if {![dict exists $record sizing]} {
                continue
            }
            set slews [dict get $record slews]
            set slew [lindex $slews [expr {[llength $slews] / 2}]]
            set load [lindex [dict get $record loads] 0]
            set timing [bulic::decks::timing $header [dict get $record sizing] [dict get $arc sense] $slew $load]
            set window [expr {[dict get $timing fall_start] - [dict get $timing rise_start] - [dict get $timing rise_ramp]}]
            dict set work $name pins $pin [dict create slew $slew load $load]
            dict set decks $name.$pin.capacitance [bulic::decks::capacitance $cell $corner $variant \
                $netlist $arc $slew $load $window]
        }
    }
    set results [bulic::ngspice::run_all $decks]

    # retries of failed points, each alone
    set decks {}
    dict for {name entry} $work {
        set cell [dict get $entry cell]
        dict for {arc_name record} [dict get $entry arcs] {
            if {![dict exists $record points]} {
                continue
            }
            set result [dict get $results $name.$arc_name.grid]
            if {[dict get $result status] ne "ok"} {
                dict lappend work $name failures "$arc_name: grid run failed: [join [dict get $result errors] {; }]"
                dict unset work $name arcs $arc_name points
                continue
            }
            set index 0
            foreach point [dict get $record points] {
                if {![point_passes $cell $corner [dict get $record arc] $result $index]} {
                    dict set decks $name.$arc_name.retry$index [bulic::decks::arc $cell $corner $variant \
                        [dict get $entry netlist] [dict get $record arc] [list [retry_point $point]]]
                }
                incr index
            }
        }
    }
    set retries [bulic::ngspice::run_all $decks]

    # tables
    dict for {name entry} $work {
        set cell [dict get $entry cell]
        dict for {arc_name record} [dict get $entry arcs] {
            if {![dict exists $record points]} {
                continue
            }
            set arc [dict get $record arc]
            set result [dict get $results $name.$arc_name.grid]
            set values {}
            set missing {}
            set index 0
            foreach point [dict get $record points] {
                set source $result
                set slot $index
                if {[dict exists $retries $name.$arc_name.retry$index]} {
                    set source [dict get $retries $name.$arc_name.retry$index]
                    set slot 0
                }
                if {[dict get $source status] ne "ok" || ![point_passes $cell $corner $arc $source $slot]} {
                    lappend missing [format "slew %.4g ns load %.4g fF" \
                        [expr {[dict get $point slew] * 1e9}] [expr {[dict get $point load] * 1e15}]]
                } else {
                    lappend values [bulic::measure::arc_point $cell $corner $arc \
                        [dict get $source points $slot figures]]
                }
                incr index
            }
            if {$missing ne {}} {
                dict lappend work $name failures "$arc_name: points failed twice: [join $missing {, }]"
                continue
            }
            set tables {}
            foreach group $groups {
                dict set tables $group [dict create index_1 [dict get $record slews] \
                    index_2 [dict get $record loads] values [lmap value $values {dict get $value $group}]]
            }
            dict set work $name arcs $arc_name tables $tables
        }
        dict for {pin record} [dict get $entry pins] {
            set result [dict get $results $name.$pin.capacitance]
            if {[dict get $result status] ne "ok" || ![dict exists $result points 0]
                    || [dict get $result points 0 status] ne "pass"} {
                dict lappend work $name failures "pin $pin: capacitance run failed"
                continue
            }
            if {[catch {bulic::measure::capacitance $cell $corner $pin \
                    [dict get $result points 0 figures]} capacitance]} {
                dict lappend work $name failures "pin $pin: $capacitance"
                continue
            }
            dict set work $name pins $pin [dict merge $record $capacitance]
        }
    }
    return $work
}

# Only the plain variant is built so far
proc bulic::tables::netlist_text {cell variant} {
    switch -- $variant {
        plain {
            return [bulic::netlist::plain $cell]
        }
        default {
            bulic::fail "netlist variant $variant is not built"
        }
    }
}

proc bulic::tables::point_passes {cell corner arc result index} {
    if {![dict exists $result points $index]} {
        return 0
    }
    set point [dict get $result points $index]
    if {[dict get $point status] ne "pass"} {
        return 0
    }
    return [expr {![catch {bulic::measure::arc_point $cell $corner $arc [dict get $point figures]}]}]
}

# The arc whose side state sensitises PIN, used for its capacitance
proc bulic::tables::capacitance_arc {cell pin} {
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc from] eq $pin} {
            return $arc
        }
    }
    bulic::fail "pin $pin of [dict get $cell name] starts no arc"
}
