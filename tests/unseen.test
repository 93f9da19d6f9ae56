# ---------------------------------------------------------------------------
# unseen.test : bulic check unseen on the committed sample
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set sample [file join [bulic::root] samples plain bulic_tt_025C_1v80.lib]
set cell_name lpflow_isobufsrc_1

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the sample at PATH with MAP applied. A map that finds nothing
# to change fails, so no test runs on the unchanged sample.
proc sample_copy {path {map {}}} {
    set text [read_text $::sample]
    set changed [string map $map $text]
    if {$map ne {} && $changed eq $text} {
        error "map $map changes nothing in the sample"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# Record of lpflow_isobufsrc_1 as bulic lib writes it, arcs from the cell
# description, with CHANGE applied to the arc named by its first item
proc record_of {{change {}}} {
    set arcs {}
    foreach arc [dict get [bulic::cells::load $::cell_name] arcs] {
        set name [bulic::tables::arc_name $arc]
        if {$change ne {} && [lindex $change 0] eq $name} {
            set arc [dict replace $arc {*}[lrange $change 1 end]]
        }
        dict set arcs $name [dict create arc $arc points {}]
    }
    return [dict create $::cell_name [dict create pins {} leakage {} arcs $arcs]]
}

proc write_record {path record} {
    set channel [open $path w]
    dict for {name entry} $record {
        puts $channel [list $name $entry]
    }
    close $channel
}

set library [bulic::report::library $sample]
set corner [bulic::tables::corner tt_025C_1v80 [list $cell_name]]
set record [dict map {name entry} [record_of] {dict get $entry arcs}]

proc sample_plan {{library ""}} {
    if {$library eq ""} {
        set library $::library
    }
    return [bulic::unseen::plan $library $::record $::corner plain $::cell_name]
}

# ---------------------------------------------------------------------------
# Bounds and the worst point
# ---------------------------------------------------------------------------

# Figure of a flat cell_rise table of VALUE ns against SIMULATED seconds
proc flat_figure {value simulated {slew 0.15e-9} {reason ""}} {
    set table [dict create index_1 {0.1 0.2} index_2 {0.01 0.02} values [lrepeat 4 $value]]
    set outcome [list pass [dict create cell_rise $simulated]]
    if {$reason ne ""} {
        set outcome [list fail $reason]
    }
    bulic::unseen::point_figure {time 1e-9 load 1e-12} $table cell_rise [list $slew 15e-15] $outcome
}

proc verdicts {simulated values} {
    lmap value $values {
        dict get [bulic::unseen::worst [list [flat_figure $value $simulated]]] verdict
    }
}

# 5 % of 20 ps is 1 ps, below the 2 ps floor
test unseen-bound-1 {the 2 ps floor binds, just inside and just past on both sides} -body {
    verdicts 20e-12 {0.02199 0.02201 0.01801 0.01799}
} -result {pass FAIL pass FAIL}

# 5 % of 100 ps is 5 ps, above the floor
test unseen-bound-2 {5 % of the simulated value binds, just inside and just past on both sides} -body {
    verdicts 100e-12 {0.10499 0.10501 0.09501 0.09499}
} -result {pass FAIL pass FAIL}

test unseen-bound-3 {the percentage is taken of the simulated value, never the library value} -body {
    verdicts 200e-12 {0.2105 0.1905}
} -result {FAIL pass}

# fx 0.25 and fy 0.75 weigh the corners 1, 2, 5 and 11 by 0.1875, 0.5625,
# 0.0625 and 0.1875
test unseen-bound-4 {the library value is the bilinear interpolation of the table} -body {
    set table {index_1 {0.1 0.3} index_2 {0.01 0.03} values {1.0 2.0 5.0 11.0}}
    set figure [bulic::unseen::point_figure {time 1e-9 load 1e-12} $table cell_fall {0.15e-9 25e-15} \
        {pass {cell_fall 3e-9}}]
    format %.6g [expr {[dict get $figure library] * 1e9}]
} -result 3.6875

# 1.5 ps against a 2 ps bound is 0.75 of it, 3 ps against 5 ps only 0.6
test unseen-worst-1 {the worst of two unequal errors is picked in both orders} -body {
    set small [flat_figure 0.021 20e-12 0.11e-9]
    set large [flat_figure 0.0215 20e-12 0.12e-9]
    list [dict get [bulic::unseen::worst [list $small $large]] slew] \
        [dict get [bulic::unseen::worst [list $large $small]] slew]
} -result {0.12e-9 0.12e-9}

test unseen-worst-2 {the worst is the largest share of the bound, not the largest error} -body {
    set near [flat_figure 0.0215 20e-12 0.11e-9]
    set far [flat_figure 0.103 100e-12 0.12e-9]
    list [dict get [bulic::unseen::worst [list $near $far]] slew] \
        [dict get [bulic::unseen::worst [list $far $near]] slew]
} -result {0.11e-9 0.11e-9}

test unseen-worst-3 {a point without a figure fails the table in either order} -body {
    set good [flat_figure 0.02 20e-12 0.11e-9]
    set lost [flat_figure 0.02 20e-12 0.12e-9 "timestep too small"]
    lmap points [list [list $good $lost] [list $lost $good]] {
        set worst [bulic::unseen::worst $points]
        list [dict get $worst verdict] [dict get $worst reason]
    }
} -result {{FAIL {timestep too small}} {FAIL {timestep too small}}}

test unseen-worst-4 {a table without a point fails} -body {
    dict get [bulic::unseen::worst {}] verdict
} -result FAIL

# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

proc all_points {plan} {
    set points {}
    dict for {arc_name entry} [dict get $plan arcs] {
        lappend points $arc_name [dict get $entry points]
    }
    return $points
}

# Interval and fraction of VALUE on INDEX, from the formula, or {} when
# it lies on or past the grid
proc place {index value} {
    for {set lower 0} {$lower < [llength $index] - 1} {incr lower} {
        set low [lindex $index $lower]
        set high [lindex $index $lower+1]
        if {$value > $low && $value < $high} {
            return [list $lower [expr {($value - $low) / ($high - $low)}]]
        }
    }
    return {}
}

test unseen-points-1 {every point lies strictly inside an interval, off its midpoint, one in the last interval of each axis} -body {
    set plan [sample_plan]
    set rows {}
    dict for {arc_name entry} [dict get $plan arcs] {
        set grid [dict get $entry tables cell_rise]
        set off 1
        set last_slew 0
        set last_load 0
        foreach point [dict get $entry points] {
            lassign [place [dict get $grid index_1] [lindex $point 0]] i fx
            lassign [place [dict get $grid index_2] [lindex $point 1]] j fy
            foreach fraction [list $fx $fy] {
                if {$fraction eq "" || $fraction < 0.1 || $fraction > 0.9 || abs($fraction - 0.5) < 0.1} {
                    set off 0
                }
            }
            if {$i == [llength [dict get $grid index_1]] - 2} {
                set last_slew 1
            }
            if {$j == [llength [dict get $grid index_2]] - 2} {
                set last_load 1
            }
        }
        lappend rows [list $arc_name [llength [dict get $entry points]] $off $last_slew $last_load]
    }
    set rows
} -result {{A_X 16 1 1 1} {SLEEP_X 16 1 1 1}}

test unseen-points-2 {a second plan draws the same points, whatever was drawn between} -body {
    set first [all_points [sample_plan]]
    expr {srand(5)}
    expr {rand()}
    set second [all_points [sample_plan]]
    expr {$first eq $second}
} -result 1

test unseen-points-3 {arcs and cells get seeds of their own, each the same on every call} -body {
    list [expr {[bulic::unseen::Seed lpflow_isobufsrc_1 A_X] == [bulic::unseen::Seed lpflow_isobufsrc_1 A_X]}] \
        [expr {[bulic::unseen::Seed lpflow_isobufsrc_1 A_X] != [bulic::unseen::Seed lpflow_isobufsrc_1 SLEEP_X]}] \
        [expr {[bulic::unseen::Seed lpflow_isobufsrc_1 A_X] != [bulic::unseen::Seed lpflow_isobufsrc_8 A_X]}]
} -result {1 1 1}

test unseen-points-4 {the deck runs the drawn point, rounded as grid values are} -body {
    set entry [dict get [sample_plan] arcs SLEEP_X]
    set rows {}
    foreach point [dict get $entry points] pair [dict get $entry pairs] {
        lassign $point x y
        lassign $pair slew load
        lappend rows [expr {abs($slew / 1e-9 - $x) <= 1e-5 * $x && abs($load / 1e-12 - $y) <= 1e-5 * $y
                            && $slew eq [bulic::tables::index_value $slew]}]
    }
    lsort -unique $rows
} -result 1

test unseen-points-5 {points that miss a table of their arc fail the plan} -body {
    set changed $library
    dict set changed facts $cell_name arcs [lmap arc [dict get $changed facts $cell_name arcs] {
        if {[dict get $arc related_pin] eq "A"} {
            dict set arc tables fall_transition index_1 {0.01 0.02 0.03}
        }
        set arc
    }]
    failure {sample_plan $changed}
} -match glob -result {BULIC {the points drawn for lpflow_isobufsrc_1 A_X at tt_025C_1v80 plain do not spread over its fall_transition table: index_1 value * is not inside the table}}

# ---------------------------------------------------------------------------
# Step rule
# ---------------------------------------------------------------------------

# Sizing of one arc at the four corners of its grid, values in seconds
set sizing {slews {1e-11 1.5e-09} loads {5e-16 8.24074e-14}
    rise {delay {3e-11 2.6e-10 9e-11 4.1e-10} slew {1.5e-11 3.9e-10 2.2e-11 4.1e-10}}
    fall {delay {2.5e-11 1.9e-10 1.1e-10 3.4e-10} slew {9e-12 2.4e-10 1.5e-11 2.6e-10}}}

# Step and stop of every point of a deck, one {step stop} pair a point
proc steps {deck} {
    regexp -line {^compose point_step  values 0 (.*)$} $deck -> steps
    regexp -line {^compose point_stop  values 0 (.*)$} $deck -> stops
    lmap step $steps stop $stops {list $step $stop}
}

test unseen-deck-1 {grid and unseen decks give one point the same step and stop} -body {
    set plan [sample_plan]
    set cell [dict get $plan cell]
    set header [dict get $corner header]
    set rows {}
    foreach arc_name {A_X SLEEP_X} {
        set entry [dict get $plan arcs $arc_name]
        set arc [dict get $entry arc]
        set session [bulic::unseen::session $header [dict create arcs [dict create $arc_name $entry]] \
            [dict create $arc_name $sizing]]
        set unseen [bulic::decks::session $cell $corner plain "* netlist" [dict get $session title] \
            [dict get $session groups]]
        foreach pair [dict get $entry pairs] index [lsearch -all [dict get $entry pairs] *] {
            set grid [bulic::decks::session $cell $corner plain "* netlist" grid [list [dict create \
                kind arc arc $arc points [bulic::tables::plan_points $header $sizing \
                [dict get $arc sense] [list $pair]]]]]
            lappend rows [expr {[lindex [steps $grid] 0] eq [lindex [steps $unseen] $index]}]
        }
    }
    list [llength $rows] [lsort -unique $rows]
} -result {32 1}

test unseen-deck-2 {every arc is sized at the four kit grid corners that characterisation sizes it at} -body {
    set plan [sample_plan]
    set kit_cell [bulic::kit::cell [dict get $corner libfile] [bulic::cells::subckt $cell_name]]
    set header [dict get $corner header]
    set rows {}
    dict for {arc_name entry} [dict get $plan arcs] {
        lassign [bulic::tables::kit_grid $corner $kit_cell [dict get $entry arc]] slews loads
        set slews [lmap value $slews {bulic::tables::index_value $value}]
        set loads [lmap value $loads {bulic::tables::index_value $value}]
        lappend rows [expr {[bulic::tables::sizing_points $header $slews $loads]
                            eq [bulic::tables::sizing_points $header [dict get $entry slews] [dict get $entry loads]]}]
    }
    set rows
} -result {1 1}

# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

test unseen-input-1 {a library without one of an arc's tables fails, naming it} -body {
    set text [read_text $sample]
    set start [string first {cell_fall ("} $text [string first {related_pin : "SLEEP";} $text]]
    set end [string first "\}" $text $start]
    set path [makeFile [string replace $text $start $end] unseen_no_table.lib]
    failure {sample_plan [bulic::report::library $path]}
} -result {BULIC {the library has no cell_fall table of lpflow_isobufsrc_1 SLEEP_X at tt_025C_1v80 plain}}

test unseen-input-2 {a record whose arc differs from the library's fails} -body {
    set changed [dict map {name entry} [record_of {SLEEP_X when "!A"}] {dict get $entry arcs}]
    failure {bulic::unseen::plan $library $changed $corner plain $cell_name}
} -result {BULIC {when of lpflow_isobufsrc_1 SLEEP_X at tt_025C_1v80 plain is 'A' in the library and '!A' in the record}}

test unseen-input-3 {a record or library without the cell, or a record without an arc, fails} -body {
    list [failure {bulic::unseen::plan $library {} $corner plain $cell_name}] \
        [failure {bulic::unseen::plan $library [dict create $cell_name {}] $corner plain $cell_name}] \
        [failure {bulic::unseen::plan $library $record $corner plain lpflow_isobufsrc_8}]
} -result {{BULIC {the tt_025C_1v80 plain record has no cell lpflow_isobufsrc_1}}\
    {BULIC {the record has no arc lpflow_isobufsrc_1 A_X at tt_025C_1v80 plain}}\
    {BULIC {the tt_025C_1v80 plain library has no cell lpflow_isobufsrc_8}}}

test unseen-input-4 {a garbled or missing record fails, naming the line} -body {
    set path [makeFile "lpflow_isobufsrc_1 {arcs {A_X {points {}}}}\n" unseen_garbled.record]
    list [failure {bulic::unseen::record $path}] \
        [failure {bulic::unseen::record [file join [temporaryDirectory] unseen_absent.record]}]
} -result [list [list BULIC "[file join [temporaryDirectory] unseen_garbled.record] line 1 is no cell name with its record"] \
    [list BULIC "record [file join [temporaryDirectory] unseen_absent.record] does not exist"]]

# The check reads its libraries from a folder of the test, and no
# extracted netlist is needed while ngspice is replaced
set project [file join [temporaryDirectory] unseen_libraries]
rename bulic::liberty::path saved_path
proc bulic::liberty::path {corner variant} {
    return [file join $::project $variant $corner bulic_$corner.lib]
}
rename bulic::tables::netlist_text saved_netlist_text
proc bulic::tables::netlist_text {cell variant} {
    return "* [dict get $cell name], $variant netlist"
}

# The sample written as the tt library of both variants, each with a record
proc sample_libraries {{map {}}} {
    file delete -force $::project
    foreach variant {plain extracted} {
        set path [sample_copy [bulic::liberty::path tt_025C_1v80 $variant] $map]
        write_record [bulic::liberty::record_path $path] [record_of]
    }
}

proc check {args} {
    bulic::unseen::check --corner tt_025C_1v80 --cells $::cell_name {*}$args
}

test unseen-input-5 {a missing library or record fails before anything runs} -body {
    file delete -force $project
    set before [bulic::ngspice::simulated]
    set first [failure check]
    sample_copy [bulic::liberty::path tt_025C_1v80 plain]
    list $first [failure check] [expr {[bulic::ngspice::simulated] - $before}]
} -result [list [list BULIC "library [file join $project plain tt_025C_1v80 bulic_tt_025C_1v80.lib] does not exist, so tt_025C_1v80 plain cannot be checked"] \
    [list BULIC "record [file join $project plain tt_025C_1v80 bulic_tt_025C_1v80.record] does not exist, so tt_025C_1v80 plain cannot be checked"] 0]

test unseen-input-6 {a garbled number in a library fails the check, naming the line} -body {
    sample_libraries {{values ("0.0} {values ("0.0.0}}
    failure check
} -match glob -result [list BULIC "[file join $project plain tt_025C_1v80 bulic_tt_025C_1v80.lib] line *: values of *'0.0.0*' is not a number"]

test unseen-input-7 {an unknown or repeated option, or a cell named twice, fails} -body {
    list [failure {bulic::unseen::check --sets ci}] [failure {bulic::unseen::check --set ci --set ci}] \
        [failure {bulic::unseen::check --cells {lpflow_isobufsrc_1 lpflow_isobufsrc_1}}]
} -result {{BULIC {check unseen takes --set, --corner, --cells and --report, not --sets}}\
    {BULIC {check unseen is given --set twice}}\
    {BULIC {check unseen: --cells names lpflow_isobufsrc_1 twice}}}

# ---------------------------------------------------------------------------
# Check on simulated stand-ins
# ---------------------------------------------------------------------------

# ngspice is replaced by the written tables themselves: every point prints
# the bilinear value of the sample's tables, plus OFFSET seconds on the
# groups and points that SHIFT names ({arc group} -> a test on slew and
# load). A point of FAILED, by its slew, fails in every session.
set offset 0.0
set shift {}
set failed_slews {}
set stub_sessions {}
rename bulic::ngspice::run_all saved_run_all
proc bulic::ngspice::run_all {decks {labels {}}} {
    set results {}
    dict for {name deck} $decks {
        lappend ::stub_sessions $name
        if {$::stub_crash} {
            dict set results $name {status error errors {{ngspice stopped: segmentation fault}} points {}}
            continue
        }
        dict set results $name [dict create status ok errors {} points [stub_points $deck]]
    }
    return $results
}
set stub_crash 0

proc stub_points {deck} {
    set cell [bulic::cells::load $::cell_name]
    set derate [dict get $::library header slew_derate_from_library]
    set heads [regexp -all -inline -line {^\* Arc (\S+) to (\S+), points (\d+) to (\d+)$} $deck]
    set slews [regexp -all -inline -line {^compose point_slew  values 0 (.*)$} $deck]
    set loads [regexp -all -inline -line {^compose point_load  values 0 (.*)$} $deck]
    set points {}
    foreach {- from to first last} $heads {- slew_list} $slews {- load_list} $loads {
        set arc [lsearch -inline -index 1 [dict get $cell arcs] $from]
        set tables [dict get $::library tables]
        lassign [bulic::measure::settled_levels $cell $::corner $arc] settle_first settle_last
        foreach slew $slew_list load $load_list index [lsearch -all $slew_list *] {
            set values {}
            foreach group {cell_rise cell_fall rise_transition fall_transition} {
                set table [dict get $tables [list $::cell_name ${from}_$to $group]]
                set value [expr {1e-9 * [bulic::tables::interpolate [dict get $table index_1] \
                    [dict get $table index_2] [dict get $table values] [expr {$slew / 1e-9}] [expr {$load / 1e-12}]]}]
                if {[dict exists $::shift [list ${from}_$to $group]]
                        && [apply [list {slew load} [dict get $::shift [list ${from}_$to $group]]] $slew $load]} {
                    set value [expr {$value + $::offset}]
                }
                dict set values $group $value
            }
            set figures [dict create delay_rise [dict get $values cell_rise] delay_fall [dict get $values cell_fall] \
                slew_rise [expr {$derate * [dict get $values rise_transition]}] \
                slew_fall [expr {$derate * [dict get $values fall_transition]}] \
                settle_first $settle_first settle_last $settle_last]
            foreach name [bulic::measure::arc_figure_names $cell] {
                if {![dict exists $figures $name]} {
                    dict set figures $name 0.0
                }
            }
            set status [expr {[format %.4g $slew] in $::failed_slews ? "fail" : "pass"}]
            set errors [expr {$status eq "fail" ? [list "doAnalyses: TRAN:  Timestep too small"] : {}}]
            dict set points [expr {$first + $index}] [dict create status $status figures $figures errors $errors]
        }
    }
    return $points
}

# Standard output of the check, caught by a channel transform
namespace eval caught {
    variable text ""
}
proc caught::handler {command channel args} {
    variable text
    switch -- $command {
        initialize { return {initialize finalize write} }
        write      { append text [lindex $args 0]; return "" }
    }
}

# Exit value, the lines that did not pass, the closing line and whether a
# report is there, of a check with a stale report in place
proc stub_check {} {
    set report [file join $::project unseen.md]
    sample_copy $report
    set ::stub_sessions {}
    set caught::text ""
    chan push stdout caught::handler
    set code [catch {check --report $report} result]
    chan pop stdout
    set lines [split [string trim $caught::text] \n]
    set failed [lsearch -all -inline -not -regexp $lines {^(pass|worst) }]
    return [list $code $result $failed [file exists $report]]
}

test unseen-stub-1 {tables that match their runs pass, and the report names the command, commit and grids} -body {
    sample_libraries
    set shift {}
    set failed_slews {}
    set result [stub_check]
    set text [read_text [file join $project unseen.md]]
    list $result [lsort $stub_sessions] \
        [string match "*Generated by `bin/bulic check unseen --corner tt_025C_1v80 --cells lpflow_isobufsrc_1 --report *` at commit [bulic::commit] on set ci*" $text] \
        [regexp -all -line {^\| lpflow_isobufsrc_1 \| SLEEP_X \| 11 x 10 \| } $text] \
        [regexp -all -line {^\| lpflow_isobufsrc_1 \| A_X \| 8 x 7 \| } $text] [regexp -all -line {^## } $text]
} -result {{0 0 {{bulic check unseen: 16 tables, 0 failed}} 1}\
    {lpflow_isobufsrc_1.sizing lpflow_isobufsrc_1.sizing lpflow_isobufsrc_1.unseen lpflow_isobufsrc_1.unseen}\
    1 2 2 2}

# The shift lands on points in the last load interval alone
test unseen-stub-2 {a table 1 % past the bound at its last load fails, naming the point, and the report is removed} -body {
    sample_libraries
    set shift [dict create {SLEEP_X cell_fall} {expr {$load > 58.8e-15}}]
    set failed_slews {}
    set offset 0.0
    set entry [dict get [sample_plan] arcs SLEEP_X]
    foreach pair [dict get $entry pairs] {
        lassign $pair slew load
        if {$load > 58.8e-15} {
            set table [dict get $entry tables cell_fall]
            set value [expr {1e-9 * [bulic::tables::interpolate [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] [expr {$slew / 1e-9}] [expr {$load / 1e-12}]]}]
            set offset [expr {max($offset, 1.01 * [bulic::tables::bound $value])}]
        }
    }
    set offset [expr {-$offset}]
    set result [stub_check]
    lreplace $result 2 2 [lmap line [lindex $result 2] {regsub -all {\-?[0-9][0-9.]*( ps| ns| fF| of)} $line {N\1}}]
} -result {0 1 {{FAIL  tt_025C_1v80 plain lpflow_isobufsrc_1 SLEEP_X cell_fall at slew N ns load N fF: library N ps, simulated N ps, error N ps (bound N ps), N of the bound}\
    {FAIL  tt_025C_1v80 extracted lpflow_isobufsrc_1 SLEEP_X cell_fall at slew N ns load N fF: library N ps, simulated N ps, error N ps (bound N ps), N of the bound}\
    {bulic check unseen: 16 tables, 2 failed}} 0}

test unseen-stub-3 {a table just inside the bound passes} -body {
    sample_libraries
    set offset [expr {-0.99 * 2e-12}]
    set shift [dict create {A_X rise_transition} {expr {1}}]
    set failed_slews {}
    lrange [stub_check] 0 2
} -result {0 0 {{bulic check unseen: 16 tables, 0 failed}}}

test unseen-stub-4 {a point that fails twice fails every table of its arc, naming the point and why} -body {
    sample_libraries
    set shift {}
    set entry [dict get [sample_plan] arcs A_X]
    set failed_slews [list [format %.4g [lindex [dict get $entry pairs] 0 0]]]
    lassign [stub_check] code result failed report
    list $code $result [llength $failed] [lsort -unique [lmap line [lrange $failed 0 end-1] {
        string match "FAIL  tt_025C_1v80 * lpflow_isobufsrc_1 A_X * at slew * (slew * ns load * fF:\
            doAnalyses: TRAN:  Timestep too small)" $line
    }]] [lindex $failed end] $report [lsort [lsearch -all -inline -glob $stub_sessions *retry*]]
} -result {0 1 9 1 {bulic check unseen: 16 tables, 8 failed} 0\
    {lpflow_isobufsrc_1.unseen.retry0 lpflow_isobufsrc_1.unseen.retry0}}

test unseen-stub-6 {a session that crashes fails the check} -body {
    sample_libraries
    set failed_slews {}
    set stub_crash 1
    set result [failure check]
    set stub_crash 0
    set result
} -match glob -result {BULIC {session lpflow_isobufsrc_1, unseen sizing, A_X SLEEP_X, tt_025C_1v80 plain failed: ngspice stopped: segmentation fault}}

rename bulic::ngspice::run_all {}
rename saved_run_all bulic::ngspice::run_all
rename bulic::liberty::path {}
rename saved_path bulic::liberty::path
rename bulic::tables::netlist_text {}
rename saved_netlist_text bulic::tables::netlist_text
file delete -force $project

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# Exit code and output of bin/bulic check in a copy of the project that
# holds no library
proc run_check {args} {
    set folder [file join [temporaryDirectory] unseen_project]
    file delete -force $folder
    file mkdir $folder
    foreach part {bin bulic cells decks} {
        file copy [file join [bulic::root] $part] $folder
    }
    set code [catch {exec [info nameofexecutable] [file join $folder bin bulic] check {*}$args 2>@1} \
        output options]
    set exit 0
    if {$code} {
        set details [dict get $options -errorcode]
        set exit [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : "error: $output"}]
    }
    file delete -force $folder
    return [list $exit [string trim [lindex [split $output \n] 0]]]
}

test unseen-command-1 {bin/bulic check unseen with no library exits 1, naming the library} -body {
    run_check unseen
} -result [list 1 "bulic: library [file join [temporaryDirectory] unseen_project build lib plain tt_025C_1v80 bulic_tt_025C_1v80.lib] does not exist, so tt_025C_1v80 plain cannot be checked"]

# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

# The committed sample was built from the plain netlist at this corner
test unseen-ngspice-1 {the sample's lpflow_isobufsrc_1 holds at its unseen points at tt} -body {
    set plan [sample_plan]
    set job [dict create corner $corner variant plain path $sample library $library \
        plans [dict create $cell_name $plan]]
    set sizings [bulic::unseen::sizings $job]
    set figures [bulic::unseen::figures $job $sizings [bulic::unseen::drawn $job $sizings]]
    lindex [split [lindex [bulic::unseen::summary $figures] 0] \n] end
} -result {bulic check unseen: 8 tables, 0 failed}

cleanupTests
