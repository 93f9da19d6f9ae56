# ---------------------------------------------------------------------------
# histograms.test : error histograms of signoff's reference files
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set cases [file join [file dirname [file normalize [info script]]] cases]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

proc case {name} {
    return [file join $::cases histogram_$name.csv]
}

proc read_case {name} {
    return [bulic::histograms::points [case $name] bulic::cells::load]
}

# Rows reduced to kind, table, points, median, worst error, bins and the
# near-zero count and worst, with errors rounded to 0.01
proc brief_rows {rows} {
    lmap row $rows {
        set worst none
        set median none
        set near_worst none
        if {[dict get $row worst] ne {}} {
            set worst [Round [dict get $row worst error]]
            set median [Round [dict get $row median]]
        }
        if {[dict get $row near_worst] ne {}} {
            set near_worst [Round [dict get $row near_worst error]]
        }
        list [dict get $row kind] [dict get $row table] [dict get $row points] $median $worst \
            [dict get $row bins] [dict get $row near] $near_worst
    }
}

proc Round {value} {
    return [format %.2f $value]
}

# A point of the data class with an own value against a kit value of 100 ps
proc point {line own {kit 100.0} {table cell_rise}} {
    return [dict create cell lpflow_isobufsrc_1 arc A-X@!SLEEP table $table index "0 $line" \
        own $own kit $kit kind data line $line]
}

# Descriptions in the shape of cells/, reduced to what classes need
set shifter_lh {
    name lpflow_lsbuf_lh_isowell_4 inputs {A {}} outputs {X {}}
    level_shifter {type LH data A input_rail LOWLVPWR}
}
set shifter_tap {
    name lpflow_lsbuf_lh_hl_isowell_tap_1 inputs {A {}} outputs {X {}}
    level_shifter {type HL_LH data A input_rail VPWRIN}
}
set always_on {
    name lpflow_clkbufkapwr_2 inputs {A {}} outputs {X {}} always_on KAPWR
}
set isolation {
    name lpflow_inputiso1n_1 inputs {A {} SLEEP_B {}} outputs {X {}}
    isolation {enable SLEEP_B data A clamp 1}
}

# ---------------------------------------------------------------------------
# Arc classes
# ---------------------------------------------------------------------------

test histograms-1 {every kind of arc is told from its cell description} -body {
    list [bulic::histograms::kind $shifter_lh A] [bulic::histograms::kind $shifter_tap A] \
        [bulic::histograms::kind $always_on A] [bulic::histograms::kind $isolation SLEEP_B] \
        [bulic::histograms::kind $isolation A]
} -result {{level-shifted LH} {level-shifted HL_LH} always-on enable data}

test histograms-2 {the cells of the CI sample are classed from their files} -body {
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    list [bulic::histograms::kind $cell A] [bulic::histograms::kind $cell SLEEP] \
        [bulic::histograms::kind [bulic::cells::load lpflow_lsbuf_lh_isowell_4] A]
} -result {data enable {level-shifted LH}}

test histograms-3 {a FROM pin that the cell lacks, or a shifter type with no class, fails} -body {
    list [failure {bulic::histograms::kind $isolation SLEEP}] \
        [failure {bulic::histograms::kind [dict replace $shifter_lh level_shifter {type HL}] A}]
} -result {{BULIC {cell lpflow_inputiso1n_1 has no input pin SLEEP}}\
    {BULIC {cell lpflow_lsbuf_lh_isowell_4 is a level shifter of type HL, which has no histogram class}}}

# ---------------------------------------------------------------------------
# Errors and bins
# ---------------------------------------------------------------------------

test histograms-4 {a value on an edge belongs to the bin above it} -body {
    lmap value {-50.001 -50 -49.999 -40 -10.001 -10 -0.001 0 9.999 10 49.999 50 50.001} {
        bulic::histograms::bin $value
    }
} -result {0 1 1 2 4 5 5 6 6 7 10 11 11}

test histograms-5 {a kit value below 2 ps in magnitude gives an error in ps} -body {
    lmap kit {2.0 -2.0 1.999 -1.999 0.0} {
        lassign [bulic::histograms::point_error 3.0 $kit] unit value
        list $unit [Round $value]
    }
} -result {{percent 50.00} {percent 250.00} {ps 1.00} {ps 5.00} {ps 3.00}}

test histograms-6 {median of an odd and of an even count} -body {
    list [brief_rows [bulic::histograms::summary [list [point 1 130] [point 2 90] [point 3 110]]]] \
        [brief_rows [bulic::histograms::summary [list [point 1 130] [point 2 90] [point 3 110] [point 4 80]]]]
} -result {{{data cell_rise 3 10.00 30.00 {0 0 0 0 0 1 0 1 0 1 0 0} 0 none}}\
    {{data cell_rise 4 0.00 30.00 {0 0 0 0 1 1 0 1 0 1 0 0} 0 none}}}

test histograms-7 {the worst is the largest magnitude in either order, and the first of a tie} -body {
    set larger [point 1 70]
    set smaller [point 2 125]
    set tie_low [point 3 70]
    set tie_high [point 4 130]
    lmap points [list [list $larger $smaller] [list $smaller $larger] \
            [list $tie_low $tie_high] [list $tie_high $tie_low]] {
        set worst [dict get [lindex [bulic::histograms::summary $points] 0] worst]
        list [dict get $worst line] [Round [dict get $worst error]]
    }
} -result {{1 -30.00} {1 -30.00} {3 -30.00} {4 30.00}}

test histograms-8 {the worst near-zero point is the largest in ps in either order} -body {
    set larger [point 1 -1.0 1.5]
    set smaller [point 2 3.0 1.0]
    lmap points [list [list $larger $smaller] [list $smaller $larger]] {
        set row [lindex [bulic::histograms::summary $points] 0]
        list [dict get $row near] [dict get $row near_worst line] [dict get $row worst] [dict get $row median]
    }
} -result {{2 1 {} {}} {2 1 {} {}}}

# ---------------------------------------------------------------------------
# Reference files
# ---------------------------------------------------------------------------

test histograms-9 {the small case gives its expected bins, medians and worst points} -body {
    brief_rows [bulic::histograms::summary [read_case small]]
} -result {{{level-shifted LH} cell_rise 3 -10.00 -10.10 {0 0 0 0 1 1 0 1 0 0 0 0} 0 none}\
    {{level-shifted LH} rise_transition 1 -20.00 -20.00 {0 0 0 0 1 0 0 0 0 0 0 0} 0 none}\
    {enable cell_fall 4 75.00 125.00 {0 0 0 0 0 0 0 0 1 0 0 1} 2 -1.50}\
    {data cell_rise 7 -20.00 -60.00 {1 1 1 0 0 0 1 0 0 0 1 1} 1 2.00}}

test histograms-10 {every point is counted once, in a bin or as near zero} -body {
    set rows [bulic::histograms::summary [read_case small]]
    list [llength [read_case small]] \
        [tcl::mathop::+ {*}[lmap row $rows {dict get $row points}]] \
        [tcl::mathop::+ {*}[lmap row $rows {tcl::mathop::+ [dict get $row near] {*}[dict get $row bins]}]]
} -result {15 15 15}

test histograms-11 {the worst point keeps its cell, arc, table and index} -body {
    set worst [dict get [lindex [bulic::histograms::summary [read_case small]] 2] worst]
    bulic::histograms::Place $worst
} -result {lpflow_isobufsrc_1 SLEEP-X@A cell_fall index 0 0}

test histograms-12 {a garbled line fails, naming file and line} -body {
    lmap name {fields word index duplicate} {failure {read_case $name}}
} -result [list \
    [list BULIC "[case fields] line 4: 6 fields, not 7"] \
    [list BULIC "[case word] line 4: own_ps 'sixty' is not a number"] \
    [list BULIC "[case index] line 4: index '0 x' is not two grid positions"] \
    [list BULIC "[case duplicate] line 4: cell_rise of sky130_fd_sc_hd__lpflow_isobufsrc_1 A-X@!SLEEP\
        at index 0 1 is given twice, first on line 3"]]

test histograms-13 {other garbled fields fail, naming the field} -setup {
    set good "sky130_fd_sc_hd__lpflow_isobufsrc_1,A-X@!SLEEP,combinational,cell_rise"
    set lines [list \
        "$good,0,40,100" "$good,0 1 2,40,100" "$good,-1 0,40,100" \
        "$good,0 0,40,NaN" "$good,0 0,Inf,100" "$good,0 0,0x40,100" "$good,0 0,,100" \
        "sky130_fd_sc_hd__lpflow_isobufsrc_1,A,combinational,cell_rise,0 0,40,100" \
        "sky130_fd_sc_hd__lpflow_isobufsrc_1,A-X@!SLEEP,combinational,rise_power,0 0,40,100" \
        "sky130_fd_sc_hd__lpflow_isobufsrc_1,A-X@!SLEEP,,cell_rise,0 0,40,100" \
        "nokit__lpflow_isobufsrc_1,A-X@!SLEEP,combinational,cell_rise,0 0,40,100" \
        "\n$good,0 0,40,100" ]
} -body {
    lmap line $lines {
        set path [makeFile "cell,arc,timing_type,table,index,own_ps,kit_ps\n$line" histogram_garbled.csv]
        lindex [failure {bulic::histograms::points $path bulic::cells::load}] 1
    }
} -cleanup {
    removeFile histogram_garbled.csv
} -match glob -result [list \
    {*line 2: index '0' is not two grid positions} \
    {*line 2: index '0 1 2' is not two grid positions} \
    {*line 2: index '-1 0' is not two grid positions} \
    {*line 2: kit_ps 'NaN' is not a number} \
    {*line 2: own_ps 'Inf' is not a number} \
    {*line 2: own_ps '0x40' is not a number} \
    {*line 2: own_ps '' is not a number} \
    {*line 2: arc 'A' is not FROM-TO or FROM-TO@WHEN} \
    {*line 2: table 'rise_power' is none of cell_rise, cell_fall, rise_transition, fall_transition} \
    {*line 2: timing_type '' is not a Liberty timing type} \
    {*line 2: cell 'nokit__lpflow_isobufsrc_1' is not a sky130_fd_sc_hd__ cell} \
    {*line 2: 0 fields, not 7}]

test histograms-14 {a wrong header, an empty file, a header alone and a missing file fail} -body {
    list [failure {read_case header}] [failure {read_case empty}] [failure {read_case no_point}] \
        [failure {read_case missing}]
} -result [list \
    [list BULIC "[case header] line 1: header is 'cell,arc,timing_type,table,index,kit_ps,own_ps',\
        not 'cell,arc,timing_type,table,index,own_ps,kit_ps'"] \
    [list BULIC "[case empty] line 1: the file is empty, with no header"] \
    [list BULIC "[case no_point] line 2: the file holds a header and no point"] \
    [list BULIC "reference file [case missing] does not exist"]]

test histograms-15 {a cell with no description, or a pin the cell lacks, fails} -body {
    lmap name {unknown_cell unknown_pin unknown_output} {failure {read_case $name}}
} -match glob -result [list \
    [list BULIC "[case unknown_cell] line 4: cell inv_1 has no description (*inv_1.tcl)"] \
    [list BULIC "[case unknown_pin] line 4: cell lpflow_isobufsrc_1 has no input pin B"] \
    [list BULIC "[case unknown_output] line 4: cell lpflow_isobufsrc_1 has no output pin Y"]]

test histograms-16 {descriptions come from the command given, so any class can be read} -setup {
    set path [makeFile [join {
        cell,arc,timing_type,table,index,own_ps,kit_ps
        {sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1,A-X,combinational,cell_fall,1 2,55,50}
        {sky130_fd_sc_hd__lpflow_clkbufkapwr_2,A-X,combinational,fall_transition,0 0,30,40}
    } \n] histogram_described.csv]
    proc describe {name} {
        return [dict get [dict create lpflow_lsbuf_lh_hl_isowell_tap_1 $::shifter_tap \
            lpflow_clkbufkapwr_2 $::always_on] $name]
    }
} -body {
    brief_rows [bulic::histograms::summary [bulic::histograms::points $path describe]]
} -cleanup {
    removeFile histogram_described.csv
    rename describe {}
} -result {{{level-shifted HL_LH} cell_fall 1 10.00 10.00 {0 0 0 0 0 0 0 1 0 0 0 0} 0 none}\
    {always-on fall_transition 1 -25.00 -25.00 {0 0 0 1 0 0 0 0 0 0 0 0} 0 none}}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# A runs folder holding the small case for plain at tt, and the command run
# on it with ARGUMENTS. Returns exit code, stdout and stderr.
proc runs_folder {} {
    set folder [file join [tcltest::temporaryDirectory] histogram_runs]
    file delete -force $folder
    file mkdir [file join $folder bulic-plain models]
    file copy [case small] [file join $folder bulic-plain models reference.tt_025C_1v80.csv]
    return $folder
}

proc run_histograms {arguments} {
    set command [list [info nameofexecutable] [file join [bulic::root] bin bulic] histograms {*}$arguments]
    set code [catch {exec {*}$command 2>@1} output options]
    set exit 0
    if {$code} {
        set exit [lindex [dict get $options -errorcode] 2]
        set output [string trimright [regsub {child process exited abnormally$} $output ""]]
    }
    return [list $exit $output]
}

test histograms-17 {the command writes its report by rename, naming itself and the commit} -setup {
    set runs [runs_folder]
    set out [file join $runs report.md]
} -body {
    lassign [run_histograms [list --runs $runs --variants plain --corners tt_025C_1v80 --out $out]] \
        exit output
    set channel [open $out r]
    set lines [split [read $channel] \n]
    close $channel
    list $exit [string equal $output "wrote $out"] [file exists $out.tmp] [lindex $lines 0] \
        [string equal [lindex $lines 2] "Generated by `bin/bulic histograms --runs $runs --variants plain\
            --corners tt_025C_1v80 --out $out` at commit [bulic::commit]. Do not edit."] \
        [lsearch -inline -all -glob $lines "## *"] [lsearch -inline -glob $lines "| data | cell_rise |*"]
} -cleanup {
    file delete -force $runs
} -result {0 1 0 {# Error histograms against the kit's tables} 1 {{## 1 tt_025C_1v80, plain netlist}}\
    {| data | cell_rise | 7 | -20.0 | -60.0 | lpflow_isobufsrc_1 A-X@!SLEEP cell_rise index 0 0 | 1 | 1 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 1 | 1 (worst +2.00 ps at lpflow_isobufsrc_1 A-X@!SLEEP cell_rise index 2 0) |}}

test histograms-18 {a missing file fails with its path, and leaves no report} -setup {
    set runs [runs_folder]
    set out [file join $runs report.md]
    close [open $out w]
} -body {
    lassign [run_histograms [list --runs $runs --variants plain --corners {tt_025C_1v80 nokit_corner} \
        --out $out]] exit output
    list $exit $output [file exists $out]
} -cleanup {
    file delete -force $runs
} -result [list 1 "bulic: reference file [file join [tcltest::temporaryDirectory] histogram_runs\
    bulic-plain models reference.nokit_corner.csv] does not exist, so plain at nokit_corner has no\
    histogram" 0]

test histograms-19 {an unknown option, an odd argument or an empty list fails} -body {
    list [run_histograms {--set ci}] [run_histograms {--corners}] [run_histograms {--corners {}}]
} -result {{1 {bulic: histograms takes --runs, --variants, --corners and --out, not --set}}\
    {1 {bulic: histograms takes --runs, --variants, --corners and --out, each with a value}}\
    {1 {bulic: histograms needs at least one value of --corners}}}

cleanupTests
