# ---------------------------------------------------------------------------
# ngspice.test : log parser, result cache, pool and point retry
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

proc log_text {args} {
    return [join $args \n]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

proc point_of {result index} {
    return [dict get $result points $index]
}

# Values of one compose column line of a deck, the unused leading 0 dropped
proc deck_column {deck column} {
    if {![regexp -line "^compose $column\\s+values\\s+0\\s+(.*)\$" $deck -> values]} {
        return -code error "deck has no compose line for $column"
    }
    return $values
}

# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------

# The meas lines are there to show that only the print lines carry figures.
set clean [log_text \
    "Circuit: * BULIC arc hand_rc A to X at hand, plain netlist" \
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000" \
    "bulic point 0 begin" \
    "No. of Data Rows : 412" \
    "delay_rise          =  1.523000e-10 targ=  2.000000e-10 trig=  4.770000e-11" \
    "delay_rise = 1.523000000e-10" \
    "slew_rise = 3.140000000e-11" \
    "bulic point 0 pass" \
    "bulic point 0 end" \
    "bulic point 1 begin" \
    "delay_rise = 2.750000000e-10" \
    "slew_rise = 8.800000000e-11" \
    "bulic point 1 pass" \
    "bulic point 1 end" \
    "ngspice-45 done"]

test ngspice-parse-1 {a clean two-point log passes both points with their figures} -body {
    set result [bulic::ngspice::parse $clean 0]
    list [dict get $result status] [dict get $result errors] \
        [dict get [point_of $result 0] status] [dict get [point_of $result 0] figures] \
        [dict get [point_of $result 1] status] [dict get [point_of $result 1] figures]
} -result {ok {} pass {delay_rise 1.523000000e-10 slew_rise 3.140000000e-11}\
    pass {delay_rise 2.750000000e-10 slew_rise 8.800000000e-11}}

test ngspice-parse-2 {an error line inside a point fails that point only} -body {
    set log [string map {"delay_rise = 2.750000000e-10"
        "Error: measure  delay_rise  trig(TARG) : out of interval"} $clean]
    set result [bulic::ngspice::parse $log 0]
    list [dict get $result status] \
        [dict get [point_of $result 0] status] \
        [dict get [point_of $result 1] status] [dict get [point_of $result 1] errors]
} -result {ok pass fail {{Error: measure  delay_rise  trig(TARG) : out of interval}}}

test ngspice-parse-3 {an error line before the first point makes the run an error} -body {
    set line {doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node "x"}
    set result [bulic::ngspice::parse [log_text $line $clean] 0]
    list [dict get $result status] [dict get $result errors]
} -result [list error [list {doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node "x"}]]

test ngspice-parse-4 {a .control command ngspice does not know makes the run an error} -body {
    set result [bulic::ngspice::parse [log_text "altr: no such command available in ngspice" $clean] 0]
    dict get $result status
} -result error

# ngspice prints nan, -nan and inf for a figure it could not compute, and Tcl
# takes each of them for a double.
test ngspice-parse-5 {a figure that is not a finite number fails its point} -body {
    lmap value {nan -nan inf -inf 1.2e-1x 0x1f} {
        set log [string map [list "delay_rise = 1.523000000e-10" "delay_rise = $value"] $clean]
        set result [bulic::ngspice::parse $log 0]
        list [dict get $result status] [dict get [point_of $result 0] status] \
            [dict get [point_of $result 0] errors] [dict get [point_of $result 1] status]
    }
} -result [list \
    {ok fail {{figure delay_rise is not a number: nan}} pass} \
    {ok fail {{figure delay_rise is not a number: -nan}} pass} \
    {ok fail {{figure delay_rise is not a number: inf}} pass} \
    {ok fail {{figure delay_rise is not a number: -inf}} pass} \
    {ok fail {{figure delay_rise is not a number: 1.2e-1x}} pass} \
    {ok fail {{figure delay_rise is not a number: 0x1f}} pass}]

test ngspice-parse-6 {a point with no end line at the end of the log makes the run an error} -body {
    set log [string map {"bulic point 1 end" ""} $clean]
    set result [bulic::ngspice::parse $log 0]
    list [dict get $result status] [dict get $result errors] [dict get [point_of $result 1] status]
} -result {error {{point 1 has no end line}} fail}

test ngspice-parse-7 {a point cut off by the next begin makes the run an error} -body {
    set log [string map {"bulic point 0 end" ""} $clean]
    set result [bulic::ngspice::parse $log 0]
    list [dict get $result status] [dict get $result errors] [dict get [point_of $result 0] status]
} -result {error {{point 0 has no end line}} fail}

test ngspice-parse-8 {the end line of another point makes the run an error} -body {
    set log [string map {"bulic point 1 end" "bulic point 0 end"} $clean]
    set result [bulic::ngspice::parse $log 0]
    list [dict get $result status] [dict get $result errors] [dict get [point_of $result 1] status]
} -result {error {{end of point 0 outside it}} fail}

test ngspice-parse-9 {a session that said fail fails the point with every figure present} -body {
    set log [string map {"bulic point 1 pass" "bulic point 1 fail"} $clean]
    set result [bulic::ngspice::parse $log 0]
    list [dict get $result status] [dict get [point_of $result 1] status] \
        [dict get [point_of $result 1] figures]
} -result {ok fail {delay_rise 2.750000000e-10 slew_rise 8.800000000e-11}}

test ngspice-parse-10 {a point that gave no verdict fails} -body {
    set log [string map {"bulic point 1 pass" ""} $clean]
    dict get [point_of [bulic::ngspice::parse $log 0] 1] status
} -result fail

test ngspice-parse-11 {a non-zero exit code makes the run an error with every point passed} -body {
    set result [bulic::ngspice::parse $clean 1]
    list [dict get $result status] [dict get $result errors] \
        [dict get [point_of $result 0] status] [dict get [point_of $result 1] status]
} -result {error {{ngspice exited with code 1}} pass pass}

test ngspice-parse-12 {an empty log is an error} -body {
    set result [bulic::ngspice::parse "" 0]
    list [dict get $result status] [dict get $result errors] [dict get $result points]
} -result {error {{no point was reported}} {}}

# ---------------------------------------------------------------------------
# Worker count
# ---------------------------------------------------------------------------

set saved_jobs [array get ::env BULIC_JOBS]

test ngspice-jobs-1 {BULIC_JOBS sets the worker count} -body {
    set ::env(BULIC_JOBS) 3
    bulic::ngspice::jobs
} -cleanup {
    unset -nocomplain ::env(BULIC_JOBS)
    array set ::env $saved_jobs
} -result 3

test ngspice-jobs-2 {BULIC_JOBS of 0 or of a word fails} -body {
    lmap value {0 two} {
        set ::env(BULIC_JOBS) $value
        failure {bulic::ngspice::jobs}
    }
} -cleanup {
    unset -nocomplain ::env(BULIC_JOBS)
    array set ::env $saved_jobs
} -result {{BULIC {worker count '0' is not a positive integer}}\
    {BULIC {worker count 'two' is not a positive integer}}}

# ---------------------------------------------------------------------------
# Cache
# ---------------------------------------------------------------------------

# Small deck that reports one passing point from an operating point
proc probe_deck {title} {
    return [log_text \
        "* $title" \
        "r1 a 0 1k" \
        "v1 a 0 1" \
        ".control" \
        "op" \
        "echo \"bulic point 0 begin\"" \
        "let level = v(a)" \
        "print level" \
        "echo \"bulic point 0 pass\"" \
        "echo \"bulic point 0 end\"" \
        "quit" \
        ".endc" \
        ".end" ""]
}

test ngspice-cache-0 {the key changes when the parser changes} -setup {
    set saved $bulic::ngspice::error_pattern
} -body {
    set deck [probe_deck "ngspice.test parser key"]
    set before [bulic::ngspice::key $deck]
    append bulic::ngspice::error_pattern "|nokit"
    expr {[bulic::ngspice::key $deck] ne $before}
} -cleanup {
    set bulic::ngspice::error_pattern $saved
} -result 1

test ngspice-cache-4 {the key changes when a model file the deck reads changes} -setup {
    set models [makeFile ".lib tt\n.include ngspice_digest_inner.spice\n.endl tt\n" ngspice_digest.lib]
    set inner [makeFile "* first\n" ngspice_digest_inner.spice]
} -body {
    set deck "* digest\n.lib \"$models\" tt\n.end\n"
    set before [bulic::ngspice::key $deck]
    array unset bulic::ngspice::digests
    makeFile "* second\n" ngspice_digest_inner.spice
    expr {[bulic::ngspice::key $deck] ne $before}
} -cleanup {
    removeFile ngspice_digest.lib
    removeFile ngspice_digest_inner.spice
} -result 1

test ngspice-cache-5 {a model file that does not exist fails the key} -body {
    bulic::ngspice::key "* digest\n.include \"/nonexistent/nokit.spice\"\n.end\n"
} -returnCodes error -match glob -result {*does not exist*}

test ngspice-cache-1 {the key changes when the deck changes by one character} -body {
    set deck [probe_deck "ngspice.test key"]
    set other [string map {"r1 a 0 1k" "r1 a 0 2k"} $deck]
    list [expr {[bulic::ngspice::key $deck] eq [bulic::ngspice::key $deck]}] \
         [expr {[bulic::ngspice::key $deck] eq [bulic::ngspice::key $other]}] \
         [expr {[string length $deck] == [string length $other]}]
} -result {1 0 1}

test ngspice-cache-2 {a deck run twice starts ngspice once} -setup {
    set deck [probe_deck "ngspice.test cache"]
    file delete [bulic::ngspice::cache_path [bulic::ngspice::key $deck]]
} -body {
    set before [bulic::ngspice::simulated]
    set first [dict get [bulic::ngspice::run_all [dict create probe $deck]] probe]
    set between [bulic::ngspice::simulated]
    set second [dict get [bulic::ngspice::run_all [dict create probe $deck]] probe]
    list [expr {$between - $before}] [expr {[bulic::ngspice::simulated] - $between}] \
        [dict get $first status] [dict get [point_of $first 0] figures] \
        [expr {$first eq $second}]
} -result {1 0 ok {level 1.000000e+00} 1}

# Junk of both kinds: text that is not a dict, and a dict without the
# parser's points and errors, as an entry of an older format would be.
test ngspice-cache-3 {a garbled cache entry fails instead of giving a result} -setup {
    set deck [probe_deck "ngspice.test garbled cache entry"]
    set path [bulic::ngspice::cache_path [bulic::ngspice::key $deck]]
    file mkdir [file dirname $path]
} -body {
    lmap junk {"status ok points \{0" "status ok"} {
        set channel [open $path w]
        puts -nonewline $channel $junk
        close $channel
        set before [bulic::ngspice::simulated]
        set outcome [failure {bulic::ngspice::run_all [dict create probe $deck]}]
        list [lindex $outcome 0] [string match "*garbled*" [lindex $outcome 1]] \
            [expr {[bulic::ngspice::simulated] - $before}]
    }
} -cleanup {
    file delete $path
} -result {{BULIC 1 0} {BULIC 1 0}}

# ---------------------------------------------------------------------------
# Runs that fail outside every point
# ---------------------------------------------------------------------------

proc failed_copies {name} {
    return [list [bulic::ngspice::build_dir failed $name.log] \
                 [bulic::ngspice::build_dir failed $name.sp]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A stale entry from a run parsed before would be read instead of the run
proc outside_error_run {name deck} {
    file delete {*}[failed_copies $name] [bulic::ngspice::cache_path [bulic::ngspice::key $deck]]
    set result [dict get [bulic::ngspice::run_all [dict create $name $deck]] $name]
    lassign [failed_copies $name] log saved
    set copied [expr {[file exists $log] && [file exists $saved] && [read_text $saved] eq $deck}]
    return [list [dict get $result status] $copied \
        [expr {[bulic::ngspice::cache_read [bulic::ngspice::key $deck]] eq {}}]]
}

test ngspice-outside-1 {an unknown dot command gives an error run and a saved copy} -body {
    set deck [string map {".control" ".bogus 1 2\n.control"} [probe_deck "ngspice.test unknown dot command"]]
    outside_error_run ngspice_test_dot_command $deck
} -cleanup {
    file delete {*}[failed_copies ngspice_test_dot_command]
} -result {error 1 1}

test ngspice-outside-2 {a syntax error in .control before the point gives an error run} -body {
    set deck [string map {"\nop\n" "\nlet x = (1 +\nop\n"} [probe_deck "ngspice.test control syntax error"]]
    outside_error_run ngspice_test_control_syntax $deck
} -cleanup {
    file delete {*}[failed_copies ngspice_test_control_syntax]
} -result {error 1 1}

# A misspelt command is skipped with a message only, so a template typo
# would otherwise leave every point running without its effect.
test ngspice-outside-3 {an unknown .control command before the point gives an error run} -body {
    set deck [string map {"\nop\n" "\nfrobnicate 3\nop\n"} [probe_deck "ngspice.test unknown control command"]]
    outside_error_run ngspice_test_control_command $deck
} -cleanup {
    file delete {*}[failed_copies ngspice_test_control_command]
} -result {error 1 1}

cleanupTests
