# ---------------------------------------------------------------------------
# unseen.tcl : written tables against fresh runs off the grid
# ---------------------------------------------------------------------------

namespace eval bulic::unseen {
    # Every arc draws from this seed mixed with its cell and arc names, so
    # its points never depend on what was drawn or run before it, and arcs
    # on one grid get points of their own.
    variable seed 69621

    # draws of four points each per arc
    variable draws 4

    variable groups {cell_rise cell_fall rise_transition fall_transition}
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# bin/bulic check unseen [--set NAME] [--corner CORNERS] [--cells CELLS]
# [--report FILE]. Returns 1 when a table misses. The report is removed
# first and written only when every table holds, so that a failed or
# broken run never leaves one behind.
proc bulic::unseen::check {args} {
    set options [bulic::inputs::options "check unseen" $args \
        {set ci corner {} cells {} report {}} {set report}]
    foreach key {corner cells} {
        set names [lsort [dict get $options $key]]
        foreach name $names next [lrange $names 1 end] {
            if {$name eq $next} {
                bulic::fail "check unseen: --$key names $name twice"
            }
        }
    }
    set report [dict get $options report]
    if {$report ne ""} {
        file delete -- $report
    }

    set jobs [jobs [dict get $options set] [dict get $options corner] [dict get $options cells]]
    set figures {}
    foreach job $jobs {
        set sizings [sizings $job]
        lappend figures {*}[figures $job $sizings [drawn $job $sizings]]
    }
    lassign [summary $figures] text failed
    puts $text
    if {$report ne "" && !$failed} {
        bulic::write $report [report_text $figures $jobs [Command $options] [bulic::commit] \
            [dict get $options set]]
    }
    return [expr {$failed > 0}]
}

proc bulic::unseen::Command {options} {
    return [bulic::inputs::check_command unseen $options {corner cells report}]
}

# ---------------------------------------------------------------------------
# Libraries and plans
# ---------------------------------------------------------------------------

# One job per library that set SET_NAME builds, narrowed to CORNERS and
# CELLS, with the plan of every cell judged. Every library and record must
# be there, and every one is read and planned before anything runs.
proc bulic::unseen::jobs {set_name corners cells} {
    set found {}
    foreach entry [bulic::inputs::built_libraries $set_name $corners $cells {library record}] {
        lassign $entry corner_name variant path group_cells
        lappend found $corner_name $variant $path [bulic::liberty::record_path $path] $group_cells
    }

    set jobs {}
    foreach {corner_name variant path record_path group_cells} $found {
        set library [bulic::report::library $path]
        set record [record $record_path]
        set corner [bulic::tables::corner $corner_name $group_cells]
        set names [expr {$cells eq {} ? [dict get $library cells] : $group_cells}]
        if {$names eq {}} {
            bulic::fail "library $path holds no cell to check"
        }
        set plans {}
        foreach name $names {
            dict set plans $name [plan $library $record $corner $variant $name]
        }
        lappend jobs [dict create corner $corner variant $variant path $path \
            library $library plans $plans]
    }
    return $jobs
}

# Cells of the record that bulic lib writes beside a library, each mapped
# to its arcs as characterised. A line that is no cell and dict fails.
proc bulic::unseen::record {path} {
    if {![file isfile $path]} {
        bulic::fail "record $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cells {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {
            if {[llength $line] != 2} {
                error "not two items"
            }
            set arcs [dict get [lindex $line 1] arcs]
            dict for {arc_name entry} $arcs {
                dict get $entry arc from
            }
        }]} {
            bulic::fail "$path line $number is no cell name with its record"
        }
        dict set cells [lindex $line 0] $arcs
    }
    return $cells
}

# Everything the check of one cell needs: its description and netlist, and
# for every timing arc of the library the arc as the record gives it, its
# four tables and the points drawn from its cell_rise grid. A cell, arc or
# table that the library or the record lacks fails the check.
proc bulic::unseen::plan {library record corner variant cell_name} {
    variable groups
    set place "[dict get $corner name] $variant"
    if {$cell_name ni [dict get $library cells]} {
        bulic::fail "the $place library has no cell $cell_name"
    }
    if {![dict exists $record $cell_name]} {
        bulic::fail "the $place record has no cell $cell_name"
    }
    set cell [bulic::cells::load $cell_name]

    set arcs {}
    foreach timing [dict get $library facts $cell_name arcs] {
        set arc_name "[dict get $timing related_pin]_[dict get $timing pin]"
        set where "$cell_name $arc_name at $place"
        if {[dict exists $arcs $arc_name]} {
            bulic::fail "the library gives arc $where twice"
        }
        if {![dict exists $record $cell_name $arc_name]} {
            bulic::fail "the record has no arc $where"
        }
        set arc [dict get $record $cell_name $arc_name arc]
        foreach {key name} {from related_pin to pin when when sense sense} {
            if {[dict get $arc $key] ne [dict get $timing $name]} {
                bulic::fail "$name of $where is '[dict get $timing $name]' in the library\
                    and '[dict get $arc $key]' in the record"
            }
        }
        foreach group $groups {
            if {![dict exists $timing tables $group]} {
                bulic::fail "the library has no $group table of $where"
            }
        }
        set tables [dict get $timing tables]
        expr {srand([Seed $cell_name $arc_name])}
        set points [points $tables $where]
        set grid [dict get $tables cell_rise]
        dict set arcs $arc_name [dict create arc $arc tables $tables points $points \
            pairs [lmap point $points {pair $library $point}] \
            slews [lmap value [dict get $grid index_1] {Seconds $library time $value}] \
            loads [lmap value [dict get $grid index_2] {Seconds $library load $value}]]
    }
    if {$arcs eq {}} {
        bulic::fail "the $place library has no timing arc of $cell_name"
    }
    return [dict create cell $cell netlist [bulic::tables::netlist_text $cell $variant] arcs $arcs]
}

# Points of one arc in library units, drawn from its cell_rise grid. They
# must spread over each of its four tables; WHERE names the arc.
proc bulic::unseen::points {tables where} {
    variable draws
    variable groups
    set grid [dict get $tables cell_rise]
    set points {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        lappend points {*}[bulic::checks::table_points [dict get $grid index_1] [dict get $grid index_2]]
    }
    foreach group $groups {
        set table [dict get $tables $group]
        set reason [bulic::checks::spread $points [dict get $table index_1] [dict get $table index_2]]
        if {$reason ne ""} {
            bulic::fail "the points drawn for $where do not spread over its $group table: $reason"
        }
    }
    return $points
}

proc bulic::unseen::Seed {cell_name arc_name} {
    variable seed
    set value $seed
    binary scan "$cell_name $arc_name" cu* codes
    foreach code $codes {
        set value [expr {($value * 31 + $code) % 2147483647}]
    }
    return $value
}

# A point in seconds and farads, rounded as grid values are, so that the
# deck runs exactly the point that is judged
proc bulic::unseen::pair {library point} {
    lassign $point x y
    return [list [Seconds $library time $x] [Seconds $library load $y]]
}

proc bulic::unseen::Seconds {library unit value} {
    return [bulic::tables::index_value [expr {$value * [dict get $library $unit]}]]
}

# ---------------------------------------------------------------------------
# Sessions
# ---------------------------------------------------------------------------

proc bulic::unseen::Work {job} {
    set work {}
    dict for {name plan} [dict get $job plans] {
        dict set work $name [dict create cell [dict get $plan cell] netlist [dict get $plan netlist]]
    }
    return $work
}

# Sizing of every arc of JOB at the four corners of its written grid, as
# characterisation sizes it, in one session a cell. Returns cell -> arc ->
# {sizing SIZING} or {failed REASON}.
proc bulic::unseen::sizings {job} {
    set header [dict get $job corner header]
    set sessions {}
    dict for {name plan} [dict get $job plans] {
        set groups {}
        dict for {arc_name entry} [dict get $plan arcs] {
            lappend groups [dict create kind arc arc [dict get $entry arc] points \
                [bulic::tables::sizing_points $header [dict get $entry slews] [dict get $entry loads]]]
        }
        dict set sessions $name.sizing [dict create cell $name title "unseen sizing" groups $groups]
    }
    set outcomes [bulic::tables::run_sessions [Work $job] [dict get $job corner] \
        [dict get $job variant] $sessions]

    set sizings {}
    dict for {name plan} [dict get $job plans] {
        foreach {arc_name entry} [dict get $plan arcs] list [dict get $outcomes $name.sizing] {
            lassign [bulic::tables::split_outcomes $list] figures failed
            if {$failed ne {}} {
                dict set sizings $name $arc_name failed "sizing points failed twice: [join $failed {, }]"
                continue
            }
            dict set sizings $name $arc_name sizing \
                [bulic::tables::sizing [dict get $entry slews] [dict get $entry loads] $figures]
        }
    }
    return $sizings
}

# Session of a cell's drawn points, one arc group for every arc in SIZINGS
# (arc -> sizing), each point with the step and stop of the grid's rule
proc bulic::unseen::session {header plan sizings} {
    set groups {}
    dict for {arc_name entry} [dict get $plan arcs] {
        if {![dict exists $sizings $arc_name]} {
            continue
        }
        set arc [dict get $entry arc]
        lappend groups [dict create kind arc arc $arc points [bulic::tables::plan_points $header \
            [dict get $sizings $arc_name] [dict get $arc sense] [dict get $entry pairs]]]
    }
    return [dict create title "unseen points" groups $groups]
}

# Outcomes of the drawn points of every sized arc, one session a cell.
# Returns cell -> arc -> one outcome per point.
proc bulic::unseen::drawn {job sizings} {
    set header [dict get $job corner header]
    set sessions {}
    dict for {name plan} [dict get $job plans] {
        set sized {}
        dict for {arc_name entry} [dict get $sizings $name] {
            if {[dict exists $entry sizing]} {
                dict set sized $arc_name [dict get $entry sizing]
            }
        }
        if {$sized ne {}} {
            dict set sessions $name.unseen [dict merge [dict create cell $name] \
                [session $header $plan $sized]]
        }
    }
    if {$sessions eq {}} {
        return {}
    }
    set outcomes [bulic::tables::run_sessions [Work $job] [dict get $job corner] \
        [dict get $job variant] $sessions]
    set drawn {}
    dict for {tag session} $sessions {
        foreach group [dict get $session groups] list [dict get $outcomes $tag] {
            dict set drawn [dict get $session cell] [bulic::tables::arc_name [dict get $group arc]] $list
        }
    }
    return $drawn
}

# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

# One figure per written table: its worst point, or the reason it could
# not be judged
proc bulic::unseen::figures {job sizings drawn} {
    variable groups
    set library [dict get $job library]
    set figures {}
    dict for {name plan} [dict get $job plans] {
        dict for {arc_name entry} [dict get $plan arcs] {
            set grid [dict get $entry tables cell_rise]
            set base [dict create corner [dict get $job corner name] variant [dict get $job variant] \
                cell $name arc $arc_name \
                index "[llength [dict get $grid index_1]] x [llength [dict get $grid index_2]]"]
            foreach group $groups {
                set figure [dict replace $base table $group]
                set table [dict get $entry tables $group]
                if {[dict exists $sizings $name $arc_name failed]} {
                    set point [dict create slew "" load "" library "" simulated "" error "" bound "" \
                        reason [dict get $sizings $name $arc_name failed]]
                    lappend figures [dict merge $figure [worst [list $point]]]
                    continue
                }
                set points [lmap pair [dict get $entry pairs] outcome [dict get $drawn $name $arc_name] {
                    point_figure $library $table $group $pair $outcome
                }]
                lappend figures [dict merge $figure [worst $points]]
            }
        }
    }
    return $figures
}

# TABLE (library units) against the simulated figure of GROUP at PAIR
# {slew load}, both in seconds, or the reason the point has no figure
proc bulic::unseen::point_figure {library table group pair outcome} {
    lassign $pair slew load
    set x [expr {$slew / [dict get $library time]}]
    set y [expr {$load / [dict get $library load]}]
    set value [expr {[dict get $library time] * [bulic::tables::interpolate \
        [dict get $table index_1] [dict get $table index_2] [dict get $table values] $x $y]}]
    set figure [dict create slew $slew load $load library $value simulated "" error "" bound "" reason ""]
    lassign $outcome verdict result
    if {$verdict ne "pass"} {
        dict set figure reason [expr {$result eq "" ? "the point failed" : $result}]
        return $figure
    }
    set simulated [dict get $result $group]
    dict set figure simulated $simulated
    dict set figure error [expr {abs($value - $simulated)}]
    dict set figure bound [bulic::tables::bound $simulated]
    return $figure
}

# The point that judges a table, with its verdict: the first that has no
# figure, or else the one with the largest error against its bound
proc bulic::unseen::worst {points} {
    if {$points eq {}} {
        return [dict create slew "" load "" library "" simulated "" error "" bound "" \
            reason "no point judged it" verdict FAIL]
    }
    set worst ""
    foreach point $points {
        if {[dict get $point reason] ne ""} {
            return [dict replace $point verdict FAIL]
        }
        if {$worst eq "" || [Share $point] > [Share $worst]} {
            set worst $point
        }
    }
    return [dict replace $worst verdict \
        [expr {[dict get $worst error] <= [dict get $worst bound] ? "pass" : "FAIL"}]]
}

proc bulic::unseen::Share {figure} {
    return [expr {[dict get $figure error] / [dict get $figure bound]}]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

proc bulic::unseen::Picoseconds {value} {
    return "[format %.2f [expr {$value * 1e12}]] ps"
}

proc bulic::unseen::Place {figure} {
    return "[dict get $figure corner] [dict get $figure variant] [dict get $figure cell]\
        [dict get $figure arc] [dict get $figure table]"
}

proc bulic::unseen::Point {figure} {
    if {[dict get $figure slew] eq ""} {
        return "no point"
    }
    return [bulic::checks::point_name [dict get $figure slew] [dict get $figure load]]
}

proc bulic::unseen::line {figure} {
    set text "[Place $figure] at [Point $figure]"
    if {[dict get $figure error] ne ""} {
        append text [format ": library %s, simulated %s, error %s (bound %s), %.2f of the bound" \
            [Picoseconds [dict get $figure library]] [Picoseconds [dict get $figure simulated]] \
            [Picoseconds [dict get $figure error]] [Picoseconds [dict get $figure bound]] [Share $figure]]
    }
    if {[dict get $figure reason] ne ""} {
        append text " ([dict get $figure reason])"
    }
    return [format "%-4s  %s" [dict get $figure verdict] $text]
}

# Every table's line, the worst table of each group and the closing line.
# Returns the text and the count of failed tables.
proc bulic::unseen::summary {figures} {
    variable groups
    set lines [lmap figure $figures {line $figure}]
    foreach group $groups {
        set judged [lmap figure $figures {
            if {[dict get $figure table] ne $group || [dict get $figure error] eq ""} continue
            set figure
        }]
        if {$judged eq {}} {
            lappend lines [format "worst %-15s none judged" $group]
            continue
        }
        set figure [worst $judged]
        lappend lines [format "worst %-15s %s at %s: error %s (bound %s), %.2f of the bound" $group \
            [Place $figure] [Point $figure] [Picoseconds [dict get $figure error]] \
            [Picoseconds [dict get $figure bound]] [Share $figure]]
    }
    set failed [llength [lsearch -all -exact [lmap figure $figures {dict get $figure verdict}] FAIL]]
    lappend lines "bulic check unseen: [llength $figures] tables, $failed failed"
    return [list [join $lines \n] $failed]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Worst table of every arc of every library, with the index counts that
# refinement reached
proc bulic::unseen::report_text {figures jobs command commit set_name} {
    variable draws
    set lines {}
    lappend lines "# Unseen-point check" ""
    lappend lines "Generated by `$command` at commit $commit on set $set_name. Do not edit." ""
    lappend lines "Every written delay and transition table is compared with fresh ngspice runs at\
        [expr {4 * $draws}] points per arc, drawn with a fixed seed strictly inside the intervals of\
        its cell_rise grid, at least one in the last interval of each axis and none at a midpoint.\
        Each point runs with the step and stop time that the grid's step rule gives it from the\
        arc's own sizing run. The library value is the bilinear interpolation of the table, and a\
        table holds when its worst point lies within 5 % of the simulated value or 2 ps, whichever\
        is larger."
    set section 0
    foreach job $jobs {
        set corner [dict get $job corner name]
        set variant [dict get $job variant]
        lappend lines "" "## [incr section] $corner, $variant netlist" ""
        lappend lines "[file tail [dict get $job path]][Built [dict get $job path]] holds the arcs\
            below. Each row gives the written grid (slews by loads) and the table and point with\
            the largest error against its bound, and that error as a share of the bound."
        lappend lines "" "| Cell | Arc | Grid | Worst table | Point | Library | Simulated | Error | Bound | Share |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|"
        set arcs {}
        foreach figure $figures {
            if {[dict get $figure corner] eq $corner && [dict get $figure variant] eq $variant} {
                dict lappend arcs [list [dict get $figure cell] [dict get $figure arc]] $figure
            }
        }
        dict for {key rows} $arcs {
            set figure [worst $rows]
            lappend lines "| [join $key { | }] | [dict get $figure index] | [dict get $figure table] |\
                [Point $figure] | [Picoseconds [dict get $figure library]] |\
                [Picoseconds [dict get $figure simulated]] | [Picoseconds [dict get $figure error]] |\
                [Picoseconds [dict get $figure bound]] | [format %.2f [Share $figure]] |"
        }
    }
    return "[join $lines \n]\n"
}

# The build that the library's header names, as a clause, or nothing when
# the header names none
proc bulic::unseen::Built {path} {
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    if {![regexp {Generated by BULIC \((.+), at commit (\S+)\)} $first -> command commit]} {
        return ""
    }
    return ", written by `$command` at commit $commit,"
}
