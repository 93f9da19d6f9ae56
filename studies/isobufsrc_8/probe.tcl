#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# probe.tcl : reruns the isobufsrc_8 offset experiments at tt
# ---------------------------------------------------------------------------
#
# tclsh studies/isobufsrc_8/probe.tcl [EXPERIMENT ...]
#
# Points and medians go to build/studies/isobufsrc_8/. Sessions run through
# the bench's pool and cache, so BULIC_JOBS and BULIC_CACHE apply.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname [file dirname $here]]
package require bulic
bulic::signals::install
source [file join $here kit_values.tcl]
source [file join $here variants.tcl]
source [file join $here analysis.tcl]

namespace eval study {
    variable here $::here
    variable corner_name tt_025C_1v80
    variable out [file join [bulic::root] build studies isobufsrc_8]

    # name, cell, netlist, edits, model set, step and window scales
    variable experiments {
        base           lpflow_isobufsrc_8 extracted {}                       combined 1    1
        even           lpflow_isobufsrc_8 extracted junctions_even           combined 1    1
        no_junctions   lpflow_isobufsrc_8 extracted junctions_removed        combined 1    1
        unshared       lpflow_isobufsrc_8 extracted junctions_unshared       combined 1    1
        no_capacitors  lpflow_isobufsrc_8 extracted capacitors_removed       combined 1    1
        no_output_caps lpflow_isobufsrc_8 extracted {{capacitors_on X}}      combined 1    1
        fine_step      lpflow_isobufsrc_8 extracted {}                       combined 0.25 2
        cdl_stress     lpflow_isobufsrc_8 extracted stress_added             combined 1    1
        plain          lpflow_isobufsrc_8 plain     {}                       combined 1    1
        plain_unstress lpflow_isobufsrc_8 plain     stress_removed           combined 1    1
        micro_binned   lpflow_isobufsrc_8 extracted {}                       micro    1    1
        resistance     lpflow_isobufsrc_8 rc        {}                       combined 1    1
        layout_only    lpflow_isobufsrc_8 rc        model_resistance_removed combined 1    1
        x1_base        lpflow_isobufsrc_1 extracted {}                       combined 1    1
        x1_micro       lpflow_isobufsrc_1 extracted {}                       micro    1    1
        x1_resistance  lpflow_isobufsrc_1 rc        {}                       combined 1    1
        x1_layout_only lpflow_isobufsrc_1 rc        model_resistance_removed combined 1    1
    }

    # experiments of isobufsrc_8 and isobufsrc_1 whose drives are compared
    variable pairs {
        base         x1_base
        micro_binned x1_micro
        resistance   x1_resistance
        layout_only  x1_layout_only
    }

    # cells of the kit drawn with the same output devices, and their
    # output fingers
    variable families {
        {lpflow_isobufsrc_1 1 lpflow_isobufsrc_2 2 lpflow_isobufsrc_4 4 lpflow_isobufsrc_8 8 lpflow_isobufsrc_16 16}
        {inv_1 1 inv_8 8}
    }
    variable model_files {
        combined libs.tech/combined/sky130.lib.spice
        micro    libs.tech/ngspice/sky130.lib.spice
    }
}

# ---------------------------------------------------------------------------
# One experiment
# ---------------------------------------------------------------------------

proc study::netlist {cell variant edits} {
    variable out
    if {$variant eq "rc"} {
        set path [file join $out rc [bulic::cells::subckt [dict get $cell name]].rc.spice]
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } else {
        set text [bulic::tables::netlist_text $cell $variant]
    }
    foreach edit $edits {
        set text [{*}$edit $text]
    }
    return $text
}

# Kit grid of every arc of the experiment's cell: sizing first, then one
# grid session per arc with the bench's step rule, its step and its two
# windows scaled as the experiment says. Returns arc name -> {arc slews
# loads store}, store mapping {slew load} to library figures.
proc study::run {name cell_name variant edits models step_scale window_scale} {
    variable corner_name
    variable model_files
    set cell [bulic::cells::load $cell_name]
    set corner [bulic::tables::corner $corner_name [list $cell_name]]
    dict set corner models [file join [bulic::kit::Root sky130_fd_sc_hd] [dict get $model_files $models]]
    set header [dict get $corner header]
    set kit_cell [bulic::kit::cell [dict get $corner libfile] [bulic::cells::subckt $cell_name]]
    set work [dict create $name [dict create cell $cell netlist [netlist $cell $variant $edits]]]

    # sizing
    set records {}
    set groups {}
    foreach arc [dict get $cell arcs] {
        lassign [bulic::tables::kit_grid $corner $kit_cell $arc] slews loads
        set slews [lmap value $slews {bulic::tables::index_value $value}]
        set loads [lmap value $loads {bulic::tables::index_value $value}]
        dict set records [bulic::tables::arc_name $arc] [dict create arc $arc slews $slews loads $loads]
        lappend groups [dict create kind arc arc $arc \
            points [bulic::tables::sizing_points $header $slews $loads]]
    }
    set sessions [dict create $name.sizing [dict create cell $name title "study sizing" groups $groups]]
    set outcomes [bulic::tables::run_sessions $work $corner $name $sessions]
    foreach group $groups list [dict get $outcomes $name.sizing] {
        set arc_name [bulic::tables::arc_name [dict get $group arc]]
        set figures [lmap outcome $list {
            if {[lindex $outcome 0] ne "pass"} {
                bulic::fail "$name: sizing of $arc_name failed: [lindex $outcome 1]"
            }
            lindex $outcome 1
        }]
        set record [dict get $records $arc_name]
        dict set records $arc_name sizing \
            [bulic::tables::sizing [dict get $record slews] [dict get $record loads] $figures]
    }

    # grid
    set sessions {}
    dict for {arc_name record} $records {
        set pairs {}
        foreach slew [dict get $record slews] {
            foreach load [dict get $record loads] {
                lappend pairs [list $slew $load]
            }
        }
        set arc [dict get $record arc]
        set points [bulic::tables::plan_points $header [dict get $record sizing] \
            [dict get $arc sense] $pairs]
        set points [lmap point $points {scaled $point $step_scale $window_scale}]
        dict set sessions $name.$arc_name [dict create cell $name title "study grid $arc_name" \
            groups [list [dict create kind arc arc $arc points $points]]]
    }
    set outcomes [bulic::tables::run_sessions $work $corner $name $sessions]
    set result {}
    dict for {tag session} $sessions {
        set group [lindex [dict get $session groups] 0]
        set arc_name [bulic::tables::arc_name [dict get $group arc]]
        set store {}
        foreach point [dict get $group points] outcome [lindex [dict get $outcomes $tag] 0] {
            lassign $outcome verdict value
            if {$verdict ne "pass"} {
                bulic::fail "$name $arc_name: [bulic::tables::point_name $point]: $value"
            }
            dict set store [list [dict get $point slew] [dict get $point load]] $value
        }
        dict set result $arc_name [dict merge [dict get $records $arc_name] [dict create store $store]]
    }
    return $result
}

# The maximum step and both edge windows of a planned point, scaled
proc study::scaled {point step_scale window_scale} {
    if {$step_scale == 1 && $window_scale == 1} {
        return $point
    }
    set rise_start [dict get $point rise_start]
    set fall_start [dict get $point fall_start]
    set stop [dict get $point stop]
    set fall_start [expr {$rise_start + $window_scale * ($fall_start - $rise_start)}]
    set stop [expr {$fall_start + $window_scale * ($stop - [dict get $point fall_start])}]
    dict set point fall_start [bulic::decks::round $fall_start 3]
    dict set point stop [bulic::decks::round $stop 3]
    dict set point step [bulic::decks::round [expr {[dict get $point step] * $step_scale}] 3]
    return $point
}

# Magic netlists with wire resistance of CELLS, in a folder of the study
# that holds copies of the layouts
proc study::extract_rc {cells} {
    variable out
    variable here
    set folder [file join $out rc]
    file delete -force -- $folder
    file mkdir $folder
    set subckts {}
    foreach cell $cells {
        set subckt [bulic::cells::subckt $cell]
        file copy -- [file join [bulic::kit::path sky130_fd_sc_hd mag] $subckt.mag] $folder
        file attributes [file join $folder $subckt.mag] -permissions u+w
        lappend subckts $subckt
    }
    set rcfile [file join [bulic::kit::Root sky130_fd_sc_hd] libs.tech magic sky130A.magicrc]
    set ::env(STUDY_RC_CELLS) $subckts
    set log [file join $folder magic.log]
    if {[catch {exec sh -c "cd '$folder' && exec magic -dnull -noconsole -rcfile '$rcfile' \
            '[file join $here extract_rc.tcl]' < /dev/null > '$log' 2>&1"} message]} {
        bulic::fail "Magic extraction with resistance failed: $message (see $log)"
    }
    foreach subckt $subckts {
        if {![file isfile [file join $folder $subckt.rc.spice]]} {
            bulic::fail "Magic wrote no netlist with resistance for $subckt (see $log)"
        }
    }
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc study::main {names} {
    variable experiments
    variable families
    variable pairs
    variable corner_name
    variable out
    set known {}
    foreach {name cell variant edits models step window} $experiments {
        lappend known $name
    }
    if {$names eq {}} {
        set names $known
    }
    foreach name $names {
        if {$name ni $known} {
            bulic::fail "unknown experiment $name (known: [join $known {, }])"
        }
    }

    set cells {}
    foreach {name cell variant edits models step window} $experiments {
        if {$name in $names && $variant eq "extracted" && $cell ni $cells} {
            lappend cells $cell
        }
    }
    bulic::extract::run $cells
    set cells {}
    foreach {name cell variant edits models step window} $experiments {
        if {$name in $names && $variant eq "rc" && $cell ni $cells} {
            lappend cells $cell
        }
    }
    if {$cells ne {}} {
        extract_rc $cells
    }

    set corner [bulic::tables::corner $corner_name]
    set kits {}
    set results {}
    foreach {name cell variant edits models step window} $experiments {
        if {$name ni $names} {
            continue
        }
        if {![dict exists $kits $cell]} {
            dict set kits $cell [kit_tables [dict get $corner libfile] [bulic::cells::subckt $cell]]
        }
        set result [run $name $cell $variant $edits $models $step $window]
        set rows [rows $result [dict get $kits $cell]]
        bulic::write [file join $out $name.points] [points_text $name $rows]
        dict set results $name [dict create cell $cell rows $rows]
    }
    set text [summary_text $results $pairs]
    foreach family $families {
        append text "[join [kit_family_text [dict get $corner libfile] $family] \n]\n"
    }
    bulic::write [file join $out medians.md] $text
    puts -nonewline $text
    return 0
}

if {[catch {study::main $argv} message options]} {
    if {[dict get $options -errorcode] eq "BULIC"} {
        puts stderr "probe: $message"
    } else {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
