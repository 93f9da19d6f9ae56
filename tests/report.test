# ---------------------------------------------------------------------------
# report.test : session table of make bench and the point tables
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

proc session {name cpu transient points} {
    return [dict create name $name label $name cpu $cpu transient $transient points $points]
}

proc last_line {text} {
    return [lindex [split $text \n] end]
}

test report-1 {the total ratio is total CPU over total transient time, at the bound met} -body {
    set text [bulic::report::table [list [session one.sizing 12.0 2.0 10] [session one.grid 6.0 10.0 169]]]
    list [lindex [split $text \n] end-1] [last_line $text]
} -result {{total                                           179      18.0      12.0   1.50}\
    {ratio of ngspice CPU to transient analysis: 1.50 (bound 1.5, met)}}

test report-2 {a total just past the bound is missed, whichever session comes first} -body {
    lmap order {0 1} {
        set sessions [list [session one.sizing 12.2 2.0 10] [session one.grid 6.0 10.0 169]]
        if {$order} {
            set sessions [lreverse $sessions]
        }
        last_line [bulic::report::table $sessions]
    }
} -result [lrepeat 2 {ratio of ngspice CPU to transient analysis: 1.52 (bound 1.5, missed)}]

test report-3 {each session row carries its own ratio} -body {
    set text [bulic::report::table [list [session one.sizing 12.0 2.0 10] [session one.grid 6.0 10.0 169]]]
    lrange [split $text \n] 1 2
} -result {{one.sizing                                       10      12.0       2.0   6.00}\
    {one.grid                                        169       6.0      10.0   0.60}}

test report-4 {a session without a transient figure fails, naming it} -body {
    failure {bulic::report::table [list [session one.sizing 12.0 2.0 10] [session one.grid 6.0 {} 169]]}
} -result {BULIC {session one.grid reported no transient-analysis time}}

test report-5 {a garbled or zero transient figure fails} -body {
    list [failure {bulic::report::table [list [session one.grid 6.0 abc 169]]}] \
        [failure {bulic::report::table [list [session one.grid 6.0 0 169]]}]
} -result {{BULIC {session one.grid reported no transient-analysis time}}\
    {BULIC {session one.grid reported no transient-analysis time}}}

test report-6 {no session at all fails} -body {
    failure {bulic::report::table {}}
} -result {BULIC {no ngspice session ran}}

# ---------------------------------------------------------------------------
# Point tables
# ---------------------------------------------------------------------------

# A record of lpflow_isobufsrc_1 at tt whose one point is the middle of the
# kit grid. Every figure differs, so a swapped edge, sense or rail shows.
set point_corner [bulic::tables::corner tt_025C_1v80]
set point_cell [bulic::cells::load lpflow_isobufsrc_1]
set point_kit [bulic::kit::cell [dict get $point_corner libfile] sky130_fd_sc_hd__lpflow_isobufsrc_1]
lassign [bulic::tables::kit_grid $point_corner $point_kit [lindex [dict get $point_cell arcs] 0]] slews loads
set point_key [list [bulic::tables::index_value [lindex $slews 3]] [bulic::tables::index_value [lindex $loads 3]]]

proc energy_parts {total switching} {
    return [dict create VPWR [dict create total $total switching $switching leakage 1e-20 \
        internal [expr {$total - $switching - 1e-20}]]]
}

set point_arcs {}
foreach arc [dict get $point_cell arcs] base {1e-10 2e-10} {
    dict set point_arcs [bulic::tables::arc_name $arc] [dict create arc $arc points [dict create $point_key \
        [dict create timing [dict create cell_rise $base cell_fall [expr {$base + 1e-11}] \
            rise_transition [expr {$base + 2e-11}] fall_transition [expr {$base + 3e-11}]] \
        energy [dict create rise [energy_parts [expr {$base * 1e-4}] 2e-14] \
            fall [energy_parts [expr {$base * 5e-5}] 0.0]]]]]
}
set point_record [dict create arcs $point_arcs \
    pins {A {rise_capacitance 1.1e-15 fall_capacitance 1.0e-15}
          SLEEP {rise_capacitance 2.2e-15 fall_capacitance 1.9e-15}} \
    leakage {{A 0 SLEEP 0} {VPWR 2e-12} {A 0 SLEEP 1} {VPWR 3e-12}
             {A 1 SLEEP 0} {VPWR 4e-12} {A 1 SLEEP 1} {VPWR 5e-12}}]
set table 0
set point_lines [bulic::report::CellTables $point_corner lpflow_isobufsrc_1 $point_record table]

proc rows {prefix} {
    lsearch -all -inline -glob $::point_lines "| $prefix*"
}

test report-point-1 {delay and slope follow the output edge: SLEEP rising gives X falling} -body {
    concat [rows A_] [rows SLEEP_]
} -result [list {| A_R_X_R | 0.1 | 0.12 |} {| A_F_X_F | 0.11 | 0.13 |} \
    {| A_R_X_R | 0.0011 |} {| A_F_X_F | 0.001 |} \
    {| A_R_X_R | 0.01 | 0.02 | -0.01 | VPWR |} {| A_F_X_F | 0.005 | 0 | 0.005 | VPWR |} \
    {| SLEEP_R_X_F | 0.21 | 0.23 |} {| SLEEP_F_X_R | 0.2 | 0.22 |} \
    {| SLEEP_R_X_F | 0.0022 |} {| SLEEP_F_X_R | 0.0019 |} \
    {| SLEEP_R_X_F | 0.01 | 0 | 0.01 | VPWR |} {| SLEEP_F_X_R | 0.02 | 0.02 | -1e-08 | VPWR |}]

test report-point-2 {leakage rows name each input level and the supply, in nW} -body {
    rows *_SLEEP
} -result {{| A0_SLEEP0 | 0.002 | VPWR |} {| A0_SLEEP1 | 0.003 | VPWR |} {| A1_SLEEP0 | 0.004 | VPWR |} {| A1_SLEEP1 | 0.005 | VPWR |}}

test report-point-3 {a record without the kit's middle point fails} -body {
    set changed $point_record
    dict set changed arcs A_X points {}
    failure {bulic::report::CellTables $point_corner lpflow_isobufsrc_1 $changed table}
} -match glob -result {BULIC {record of lpflow_isobufsrc_1 A_X has no point at slew *}}

test report-point-4 {units come from the header: a ps, fF and pW library shows its own} -body {
    set small $point_corner
    dict set small header time_unit 1ps
    dict set small header capacitive_load_unit {1 ff}
    dict set small header leakage_power_unit 1pW
    lassign [bulic::tables::kit_grid $small $point_kit [lindex [dict get $point_cell arcs] 0]] small_slews small_loads
    set small_key [list [bulic::tables::index_value [lindex $small_slews 3]] \
        [bulic::tables::index_value [lindex $small_loads 3]]]
    set small_record $point_record
    dict for {arc_name entry} [dict get $point_record arcs] {
        dict set small_record arcs $arc_name points [dict create $small_key \
            [dict get $entry points $point_key]]
    }
    set table 0
    set lines [bulic::report::CellTables $small lpflow_isobufsrc_1 $small_record table]
    list [lsearch -inline -glob $lines "| Transition | Delay*"] \
        [lsearch -inline -glob $lines "| Transition | Input*"] \
        [lsearch -inline -glob $lines "Internal energy*"] [lsearch -inline -glob $lines "Leakage is*"] \
        [lsearch -inline -glob $lines "| A_R_X_R | 100 |*"] [lsearch -inline -glob $lines "| A0_SLEEP0 |*"]
} -result {{| Transition | Delay (ps) | Output slope (ps) |} {| Transition | Input capacitance (fF) |} {Internal energy is given per supply for each transition, in fJ.} {Leakage is given per input state and supply, in pW.} {| A_R_X_R | 100 | 120 |} {| A0_SLEEP0 | 2 | VPWR |}}

test report-point-5 {the kit's units give ns, pF, pJ and nW} -body {
    list [lsearch -inline -glob $point_lines "| Transition | Delay*"] \
        [lsearch -inline -glob $point_lines "Internal energy*"]
} -result {{| Transition | Delay (ns) | Output slope (ns) |} {Internal energy is given per supply for each transition, in pJ.}}

test report-point-6 {one middle value: the middle of an odd index, the lower middle of an even one} -body {
    list [bulic::tables::middle {1 2 3}] [bulic::tables::middle {1 2 3 4}] [bulic::tables::middle {7}] \
        [failure {bulic::tables::middle {}}]
} -result {2 2 7 {BULIC {an empty index has no middle value}}}

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

test report-write-1 {a report is written into a folder that does not exist yet} -setup {
    set folder [file join [temporaryDirectory] report_write new]
    file delete -force [file dirname $folder]
} -body {
    bulic::write [file join $folder out.md] "text\n"
    list [file isfile [file join $folder out.md]] [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    file delete -force [file dirname $folder]
} -result {1 out.md}

test report-write-2 {a file that cannot be written fails and leaves nothing} -setup {
    set plain [makeFile "" report_plain_file]
} -body {
    list [failure {bulic::write [file join $plain out.md] text}] [file exists [file join $plain out.md.tmp]]
} -cleanup {
    removeFile report_plain_file
} -match glob -result {{BULIC {*out.md not written: *}} 0}

test report-read-1 {a file is read whole, and one that is missing fails naming what it is} -setup {
    set present [makeFile "line one\nline two" report_read_present]
} -body {
    list [bulic::read $present "test file"] \
        [failure {bulic::read [file join [temporaryDirectory] report_read_missing] "test file"}]
} -cleanup {
    removeFile report_read_present
} -match glob -result [list "line one\nline two\n" {BULIC {test file */report_read_missing not read: *}}]

# ---------------------------------------------------------------------------
# CI sample budget
# ---------------------------------------------------------------------------

test report-budget-1 {the children's CPU of the shell's times, user plus system} -body {
    format %.4f [bulic::report::times_minutes "0m0.010s 0m0.002s\n65m30.000s 1m15.000s"]
} -result 66.7500

test report-budget-2 {the last line counts, whatever the commands printed before} -body {
    format %.4f [bulic::report::times_minutes "done\n0m0.010s 0m0.002s\n0m30.000s 0m0.000s\n"]
} -result 0.5000

test report-budget-3 {a missing or garbled times line fails} -body {
    list [failure {bulic::report::times_minutes ""}] \
         [failure {bulic::report::times_minutes "0m0.010s 0m0.002s"}] \
         [failure {bulic::report::times_minutes "0m0.010s 0m0.002s\n65m30.000s"}] \
         [failure {bulic::report::times_minutes "0m0.010s 0m0.002s\nsixty 1m1s"}]
} -match glob -result {{BULIC {budget:*}} {BULIC {budget:*}} {BULIC {budget:*}} {BULIC {budget:*}}}

test report-budget-4 {the budget is met at 70.0 CPU-minutes and missed just past it} -body {
    list [bulic::report::budget_text ci 2 70.0 600 70.0] [bulic::report::budget_text ci 2 70.06 600 70.0]
} -result {{set ci, 2 workers: 70.0 CPU-minutes (budget 70, met), 10.0 minutes wall} {set ci, 2 workers: 70.1 CPU-minutes (budget 70, missed), 10.0 minutes wall}}

# ---------------------------------------------------------------------------
# CPU by arc
# ---------------------------------------------------------------------------

# Two sessions of one cell: sizing with 10 other points, a grid of 100
# points of A_X and 300 of SLEEP_X
set arc_usage [list [session one.sizing 12.0 2.0 10] [session one.grid 400.0 300.0 400]]
set arc_shares [dict create one.sizing {{one other} 10} one.grid {{one A_X} 100 {one SLEEP_X} 300}]

proc arc_rows {usage shares corner} {
    lrange [split [bulic::report::arc_table $usage $shares $corner] \n] 1 end
}

test report-arc-1 {each session's CPU is shared out by its points, arc by arc} -body {
    arc_rows $arc_usage $arc_shares tt_025C_1v80
} -result [list \
    [format "%-44s %6d %9.1f %9.2f  %s" "one A_X" 100 100.0 1.67 "6 CPU min, met"] \
    [format "%-44s %6d %9.1f %9.2f  %s" "one SLEEP_X" 300 300.0 5.00 "6 CPU min, met"] \
    [format "%-44s %6d %9.1f %9.2f  %s" "one other" 10 12.0 0.20 "not an arc"]]

test report-arc-2 {an arc just past its budget is missed, just inside it is met} -body {
    set past [list [session one.grid 481.0 300.0 400]]
    set inside [list [session one.grid 479.0 300.0 400]]
    set shares [dict create one.grid {{one A_X} 100 {one SLEEP_X} 300}]
    list [lindex [split [lindex [arc_rows $past $shares tt_025C_1v80] 1] ,] end] \
        [lindex [split [lindex [arc_rows $inside $shares tt_025C_1v80] 1] ,] end]
} -result {{ missed} { met}}

test report-arc-3 {the budget at ss is 12 CPU-minutes, and a corner without one says so} -body {
    list [string match "*12 CPU min, met" [lindex [arc_rows $arc_usage $arc_shares ss_100C_1v60] 1]] \
        [string match "*none at this corner" [lindex [arc_rows $arc_usage $arc_shares ff_n40C_1v95] 1]]
} -result {1 1}

test report-arc-4 {a session without points by arc fails} -body {
    failure {bulic::report::arc_table $arc_usage [dict remove $arc_shares one.grid] tt_025C_1v80}
} -result {BULIC {session one.grid has no points by arc}}

test report-arc-5 {a session whose groups hold other than its points fails} -body {
    failure {bulic::report::arc_table $arc_usage [dict set arc_shares one.grid {{one A_X} 100}] tt_025C_1v80}
} -result {BULIC {session one.grid ran 400 points, and its groups hold 100}}

cleanupTests
