# ---------------------------------------------------------------------------
# study.test : model-set study decks, figures and reasons
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require bulic
source [file join $root studies models study.tcl]
source [file join $root studies models runner.tcl]

set cases [file join $root tests cases study]
set kit sky130_fd_sc_hd

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Summary entry of a cell at a corner on one netlist and model set
proc entry {ratio error} {
    return [dict create ratio $ratio error $error points 49 near_zero 0]
}

# Summary of one extracted cell at tt and ss on both model sets
proc figures {tt_ratio tt_error ss_ratio ss_error micro_shift} {
    set cell lpflow_isobufsrc_1
    return [dict create \
        [list $cell tt_025C_1v80 extracted combined]     [entry $tt_ratio $tt_error] \
        [list $cell ss_100C_1v60 extracted combined]     [entry $ss_ratio $ss_error] \
        [list $cell tt_025C_1v80 extracted micro-binned] [entry 1.0 0.0] \
        [list $cell ss_100C_1v60 extracted micro-binned] [entry $micro_shift 0.0]]
}

proc reason_of {summary} {
    dict get [bulic::study::reason $summary lpflow_isobufsrc_1 ss_100C_1v60 extracted] reason
}

proc point {kit sim {table cell_rise} {corner tt_025C_1v80}} {
    return [dict create cell lpflow_isobufsrc_1 corner $corner variant extracted \
        models combined arc A_X table $table slew_ps 10 load_ff 0.5 kit_ps $kit sim_ps $sim]
}

# ---------------------------------------------------------------------------
# Medians and the summary
# ---------------------------------------------------------------------------

test study-1.1 {median of unequal values in either order} -body {
    list [bulic::study::median {3 1 2}] [bulic::study::median {1 2 3}] \
        [bulic::study::median {4 1 3 2}] [bulic::study::median {1 2 3 4}]
} -result {2 2 2.5 2.5}

test study-1.2 {median of nothing fails} -body {
    failure {bulic::study::median {}}
} -result {BULIC {median of no value}}

test study-1.3 {ratio is kit over simulation, error against the kit} -body {
    set summary [bulic::study::summary [list [point 110.0 100.0] [point 90.0 100.0 cell_fall]]]
    set found [dict get $summary {lpflow_isobufsrc_1 tt_025C_1v80 extracted combined}]
    list [format %.4f [dict get $found ratio]] [format %.4f [dict get $found error]] \
        [dict get $found points]
} -result {1.0000 0.1010 2}

test study-1.4 {points below 2 ps in kit or simulation are counted apart} -body {
    set summary [bulic::study::summary [list [point 110.0 100.0] [point 1.99 100.0 cell_fall] \
        [point 100.0 -1.99 rise_transition] [point 2.0 2.2 fall_transition]]]
    set found [dict get $summary {lpflow_isobufsrc_1 tt_025C_1v80 extracted combined}]
    list [dict get $found points] [dict get $found near_zero] [format %.4f [dict get $found ratio]]
} -result {2 2 1.0045}

test study-1.5 {a cell with every point near zero fails} -body {
    failure {bulic::study::summary [list [point 1.0 100.0]]}
} -match glob -result {BULIC {lpflow_isobufsrc_1, tt_025C_1v80, extracted, combined: every point lies below the floor}}

test study-1.6 {shift is the corner's ratio over the tt ratio} -body {
    format %.4f [bulic::study::shift [figures 0.95 0.05 1.14 0.12 1.0] \
        lpflow_isobufsrc_1 ss_100C_1v60 extracted combined]
} -result 1.2000

test study-1.7 {shift without a tt figure fails} -body {
    set summary [figures 0.95 0.05 1.14 0.12 1.0]
    dict unset summary {lpflow_isobufsrc_1 tt_025C_1v80 extracted combined}
    failure {bulic::study::shift $summary lpflow_isobufsrc_1 ss_100C_1v60 extracted combined}
} -result {BULIC {no figures for lpflow_isobufsrc_1, tt_025C_1v80, extracted, combined}}

# ---------------------------------------------------------------------------
# Reasons
# ---------------------------------------------------------------------------

test study-2.1 {a cell within the bound at the corner holds} -body {
    reason_of [figures 1.0 0.05 1.05 0.0999 1.0]
} -result holds

test study-2.2 {a cell just past the bound at the corner is judged} -body {
    reason_of [figures 1.0 0.05 1.15 0.1001 1.0]
} -result {model set}

test study-2.3 {a cell just past the bound at tt is unexplained} -body {
    reason_of [figures 1.0 0.1001 1.15 0.13 1.0]
} -result {unexplained, misses at tt}

test study-2.4 {a cell just within the bound at tt carries the model set} -body {
    reason_of [figures 1.0 0.0999 1.15 0.13 1.0]
} -result {model set}

test study-2.5 {moved tt ratio just above the band is unexplained} -body {
    reason_of [figures 1.0 0.05 1.25 0.2 1.1121]
} -result {unexplained, outside the micro-binned band}

test study-2.6 {moved tt ratio just inside the top of the band} -body {
    reason_of [figures 1.0 0.05 1.25 0.2 1.1101]
} -result {model set}

test study-2.7 {moved tt ratio just below the band is unexplained} -body {
    reason_of [figures 1.0 0.05 0.8 0.25 0.9081]
} -result {unexplained, outside the micro-binned band}

test study-2.8 {moved tt ratio just inside the bottom of the band} -body {
    reason_of [figures 1.0 0.05 0.8 0.25 0.9101]
} -result {model set}

test study-2.9 {the tt ratio is moved by the micro-binned shift, not the combined one} -body {
    set found [bulic::study::reason [figures 1.05 0.05 1.3 0.23 1.02] \
        lpflow_isobufsrc_1 ss_100C_1v60 extracted]
    list [format %.3f [dict get $found moved]] [format %.3f [dict get $found combined_shift]] \
        [format %.3f [dict get $found micro_shift]]
} -result {1.071 1.238 1.020}

# ---------------------------------------------------------------------------
# Points file
# ---------------------------------------------------------------------------

test study-3.1 {points file reads} -body {
    set points [bulic::study::read_points [file join $cases small.csv]]
    list [llength $points] [dict get [lindex $points 1] table] [dict get [lindex $points 1] sim_ps]
} -result {2 cell_fall 70.216}

foreach {number name pattern} {
    2 missing.csv {points file * does not exist}
    3 header.csv  {*header.csv line 1: the header is not cell,*}
    4 fields.csv  {*fields.csv line 2: 9 fields, not 10}
    5 word.csv    {*word.csv line 2: sim_ps 'fast' is not a number}
    6 table.csv   {*table.csv line 2: table cell_delay is not one of *}
    7 twice.csv   {*twice.csv line 4: the point of line 2 is given again}
    8 empty.csv   {*empty.csv holds no point}
} {
    test study-3.$number "points file fails: $name" -body {
        bulic::study::read_points [file join $cases $name]
    } -returnCodes error -errorCode BULIC -match glob -result $pattern
}

test study-3.9 {run record missing beside the points file fails} -body {
    failure {bulic::study::read_run [file join $cases small.csv]}
} -match glob -result {BULIC {run record *run.txt does not exist}}

test study-3.10 {run record without its worker count fails} -body {
    failure {bulic::study::read_run [file join $cases run_short points.csv]}
} -match glob -result {BULIC {*run_short/run.txt gives no jobs}}

test study-3.11 {run record with a key and no value fails} -body {
    failure {bulic::study::read_run [file join $cases run_garbled points.csv]}
} -match glob -result {BULIC {*run_garbled/run.txt: line 'sessions' is not a key and a value}}

test study-3.12 {CPU seconds of the children from the shell's times} -body {
    bulic::study::Cpu s "0m0.004s 0m0.001s\n1m2.500s 0m0.250s"
} -result 62.75

test study-3.13 {a CPU line that is not understood fails} -body {
    failure {bulic::study::Cpu s "0m0.004s 0m0.001s\n1m2.500s"}
} -result {BULIC {s: CPU figure not understood: 1m2.500s}}

# ---------------------------------------------------------------------------
# Netlists, kit points and decks
# ---------------------------------------------------------------------------

test study-4.1 {stress terms come off every device} -body {
    set text [bulic::study::unstressed [bulic::netlist::plain [bulic::cells::load lpflow_isobufsrc_1]]]
    list [regexp {s[abd]=} $text] [regexp -all -line {^XM} $text] [regexp -all {w=} $text]
} -result {0 6 6}

test study-4.2 {a netlist with no stress term fails} -body {
    failure {bulic::study::unstressed [bulic::netlist::plain [bulic::cells::load lpflow_lsbuf_lh_hl_isowell_tap_1]]}
} -result {BULIC {the netlist carries no stress terms to take off}}

test study-4.3 {a template with swapped variables fails} -body {
    failure {bulic::study::CheckTemplate [file join $cases swapped.lib] del_1_7_7}
} -match glob -result {BULIC {*swapped.lib: variable_1 of template del_1_7_7 is not input_net_transition}}

test study-4.4 {kit points run slew then load, with the kit's four figures} -body {
    set corner [bulic::tables::corner tt_025C_1v80]
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    set kit_cell [bulic::kit::cell [dict get $corner libfile] [bulic::cells::subckt lpflow_isobufsrc_1]]
    set points [bulic::study::kit_points $corner $kit_cell [lindex [dict get $cell arcs] 0]]
    set second [lindex $points 1]
    list [llength $points] [format %.4g [dict get $second slew]] [format %.4g [dict get $second load]] \
        [format %.4g [dict get $second kit cell_rise]] [format %.4g [dict get $second kit cell_fall]]
} -result {49 1e-11 1.171e-15 8.356e-11 1.011e-10}

test study-4.5 {a point off the kit grid fails} -body {
    failure {bulic::study::session lpflow_isobufsrc_1 tt_025C_1v80 plain combined {{0 7}}}
} -result {BULIC {kit grid of A_X has no point 0 7}}

test study-4.6 {an unknown model set fails} -body {
    failure {bulic::study::models [bulic::tables::corner tt_025C_1v80] nokit}
} -result {BULIC {unknown model set nokit (known sets: combined, micro-binned)}}

# ---------------------------------------------------------------------------
# Session logs
# ---------------------------------------------------------------------------

lassign [bulic::study::session lpflow_isobufsrc_1 tt_025C_1v80 plain combined {{0 0}}] deck plan

# Log of the two points: A to X, positive unate, then SLEEP to X, negative
# unate. FIRST and SECOND replace figures of either point.
proc log {{first {}} {second {}}} {
    set figures [dict create delay_rise 5e-11 delay_fall 7e-11 slew_rise 3e-11 \
        slew_fall 1.5e-11 settle_first 1.8 settle_last 0.0]
    set lines {}
    foreach index {0 1} changes [list $first [dict merge {settle_first 0.0 settle_last 1.8} $second]] {
        lappend lines "study point $index"
        dict for {name value} [dict merge $figures $changes] {
            lappend lines "$name = $value"
        }
    }
    lappend lines "study end"
    return [join $lines \n]
}

test study-5.1 {two points of a log read as library values} -body {
    set figures [bulic::study::parse [log] lpflow_isobufsrc_1 tt_025C_1v80 $plan]
    list [llength $figures] [dict get [lindex $figures 0] cell_fall] [dict get [lindex $figures 0] fall_transition]
} -result {2 7e-11 1.5e-11}

test study-5.2 {a negative unate arc must settle low after the input rise} -body {
    failure {bulic::study::parse [log {} {settle_first 1.8 settle_last 0.0}] \
        lpflow_isobufsrc_1 tt_025C_1v80 $plan}
} -match glob -result {BULIC {study point 1 *SLEEP_X: output not settled: settle_first is 1.8 V, expected 0.0 V}}

test study-5.3 {an output that has not settled fails} -body {
    failure {bulic::study::parse [log {settle_last 0.05}] lpflow_isobufsrc_1 tt_025C_1v80 $plan}
} -match glob -result {BULIC {study point 0 of lpflow_isobufsrc_1 at tt_025C_1v80, A_X: output not settled: settle_last is 0.05 V*}}

test study-5.4 {a missing figure fails} -body {
    failure {bulic::study::parse [string map {"slew_rise = 3e-11\n" ""} [log]] lpflow_isobufsrc_1 tt_025C_1v80 $plan}
} -match glob -result {BULIC {study point 0 *: figure slew_rise missing}}

test study-5.9 {a slew that is not positive fails} -body {
    failure {bulic::study::parse [log {slew_fall 0}] lpflow_isobufsrc_1 tt_025C_1v80 $plan}
} -match glob -result {BULIC {study point 0 *: figure slew_fall is not positive}}

test study-5.5 {a missing point fails} -body {
    set text [log]
    set text [string range $text 0 [string first "study point 1" $text]-1]study\ end
    failure {bulic::study::parse $text lpflow_isobufsrc_1 tt_025C_1v80 $plan}
} -result {BULIC {study point 1 of lpflow_isobufsrc_1 at tt_025C_1v80 is missing}}

test study-5.6 {a session that did not reach its end fails} -body {
    failure {bulic::study::parse [string map {"study end" ""} [log]] lpflow_isobufsrc_1 tt_025C_1v80 $plan}
} -result {BULIC {the session of lpflow_isobufsrc_1 at tt_025C_1v80 did not reach its end}}

test study-5.7 {a value that is no number fails} -body {
    failure {bulic::study::parse [log {delay_rise 5e-1x}] lpflow_isobufsrc_1 tt_025C_1v80 $plan}
} -result {BULIC {study point 0: delay_rise value '5e-1x' is not a number}}

test study-5.8 {a point printed twice fails} -body {
    failure {bulic::study::parse "study point 0\n[log]" lpflow_isobufsrc_1 tt_025C_1v80 $plan}
} -result {BULIC {study point 0 is printed twice}}

# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

# The study's deck at the first kit point of A to X, run in the kit's
# compatibility mode as the study's runner runs it, against the committed
# plain sample at tt, which the bench's own sessions made with another step
# rule. Rise and fall differ by 40 %, so a swapped edge fails as well.
test study-6.1 {study figures at one point equal the bench's library} -body {
    lassign [bulic::study::session lpflow_isobufsrc_1 tt_025C_1v80 plain combined {{0 0}}] deck plan
    set folder [file join $root build tests study]
    bulic::write [file join $folder deck.sp] $deck
    bulic::ngspice::write_startup $folder
    catch {exec /bin/sh -c {cd "$1" && ngspice -b deck.sp 2>&1 </dev/null} sh $folder} text
    set figures [lindex [bulic::study::parse $text lpflow_isobufsrc_1 tt_025C_1v80 $plan] 0]
    set library [bulic::report::library [file join $root samples plain bulic_tt_025C_1v80.lib]]
    set result {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set written [expr {[lindex [dict get $library tables [list lpflow_isobufsrc_1 A_X $table] values] 0 0]
                           * [dict get $library time]}]
        set share [expr {abs([dict get $figures $table] - $written) / $written}]
        lappend result $table [expr {$share < 0.005}]
    }
    set result
} -result {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}

cleanupTests
