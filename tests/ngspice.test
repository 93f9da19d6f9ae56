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

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Change of each count of bulic::ngspice::counts
proc count_change {before after} {
    dict map {name value} $after {
        expr {$value - [dict get $before $name]}
    }
}

# Lines that SCRIPT writes on stderr, kept off the terminal
namespace eval capture {
    variable text ""
    namespace export initialize finalize write
    namespace ensemble create
}

proc capture::initialize {handle mode} {
    return {initialize finalize write}
}

proc capture::finalize {handle} {}

proc capture::write {handle buffer} {
    variable text
    append text $buffer
    return ""
}

proc stderr_lines {script} {
    set capture::text ""
    chan push stderr capture
    set code [catch {uplevel 1 $script} message options]
    chan pop stderr
    if {$code} {
        return -options $options $message
    }
    return [split [string trimright $capture::text \n] \n]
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
    set result [bulic::ngspice::parse $clean 0 2]
    list [dict get $result status] [dict get $result errors] \
        [dict get [point_of $result 0] status] [dict get [point_of $result 0] figures] \
        [dict get [point_of $result 1] status] [dict get [point_of $result 1] figures]
} -result {ok {} pass {delay_rise 1.523000000e-10 slew_rise 3.140000000e-11}\
    pass {delay_rise 2.750000000e-10 slew_rise 8.800000000e-11}}

test ngspice-parse-2 {an error line inside a point fails that point only} -body {
    set log [string map {"delay_rise = 2.750000000e-10"
        "Error: measure  delay_rise  trig(TARG) : out of interval"} $clean]
    set result [bulic::ngspice::parse $log 0 2]
    list [dict get $result status] \
        [dict get [point_of $result 0] status] \
        [dict get [point_of $result 1] status] [dict get [point_of $result 1] errors]
} -result {ok pass fail {{Error: measure  delay_rise  trig(TARG) : out of interval}}}

test ngspice-parse-3 {an error line before the first point makes the run an error} -body {
    set line {doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node "x"}
    set result [bulic::ngspice::parse [log_text $line $clean] 0 2]
    list [dict get $result status] [dict get $result errors]
} -result [list error [list {doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node "x"}]]

test ngspice-parse-4 {a .control command ngspice does not know makes the run an error} -body {
    set result [bulic::ngspice::parse [log_text "altr: no such command available in ngspice" $clean] 0 2]
    dict get $result status
} -result error

# ngspice prints nan, -nan and inf for a figure it could not compute, and Tcl
# takes each of them for a double.
test ngspice-parse-5 {a figure that is not a finite number fails its point} -body {
    lmap value {nan -nan inf -inf 1.2e-1x 0x1f} {
        set log [string map [list "delay_rise = 1.523000000e-10" "delay_rise = $value"] $clean]
        set result [bulic::ngspice::parse $log 0 2]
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
    set result [bulic::ngspice::parse $log 0 2]
    list [dict get $result status] [dict get $result errors] [dict get [point_of $result 1] status]
} -result {error {{point 1 has no end line}} fail}

test ngspice-parse-7 {a point cut off by the next begin makes the run an error} -body {
    set log [string map {"bulic point 0 end" ""} $clean]
    set result [bulic::ngspice::parse $log 0 2]
    list [dict get $result status] [dict get $result errors] [dict get [point_of $result 0] status]
} -result {error {{point 0 has no end line}} fail}

test ngspice-parse-8 {the end line of another point makes the run an error} -body {
    set log [string map {"bulic point 1 end" "bulic point 0 end"} $clean]
    set result [bulic::ngspice::parse $log 0 2]
    list [dict get $result status] [dict get $result errors] [dict get [point_of $result 1] status]
} -result {error {{end of point 0 outside it}} fail}

test ngspice-parse-9 {a session that said fail fails the point with every figure present} -body {
    set log [string map {"bulic point 1 pass" "bulic point 1 fail"} $clean]
    set result [bulic::ngspice::parse $log 0 2]
    list [dict get $result status] [dict get [point_of $result 1] status] \
        [dict get [point_of $result 1] figures]
} -result {ok fail {delay_rise 2.750000000e-10 slew_rise 8.800000000e-11}}

test ngspice-parse-10 {a point that gave no verdict fails} -body {
    set log [string map {"bulic point 1 pass" ""} $clean]
    dict get [point_of [bulic::ngspice::parse $log 0 2] 1] status
} -result fail

test ngspice-parse-11 {a non-zero exit code makes the run an error with every point passed} -body {
    set result [bulic::ngspice::parse $clean 1 2]
    list [dict get $result status] [dict get $result errors] \
        [dict get [point_of $result 0] status] [dict get [point_of $result 1] status]
} -result {error {{ngspice exited with code 1}} pass pass}

test ngspice-parse-12 {an empty log is an error} -body {
    set result [bulic::ngspice::parse "" 0 2]
    list [dict get $result status] [dict get $result errors] [dict get $result points]
} -result {error {{no point was reported}} {}}

# rusage trantime prints the total of every tran run so far
test ngspice-parse-13 {the transient time is the last one printed, whichever is greater} -body {
    lmap order {{0.053 0.118} {0.118 0.053}} {
        lassign $order first last
        set log [log_text $clean "Transient analysis time = $first" "Transient analysis time = $last"]
        set result [bulic::ngspice::parse $log 0 2]
        list [dict get $result status] [dict get $result transient]
    }
} -result {{ok 0.118} {ok 0.053}}

test ngspice-parse-14 {a log without a transient time gives an empty one and no error} -body {
    set result [bulic::ngspice::parse $clean 0 2]
    list [dict get $result status] [dict get $result transient]
} -result {ok {}}

test ngspice-parse-15 {a transient time that is not a number makes the run an error} -body {
    lmap value {abc nan {} 0.1s} {
        set result [bulic::ngspice::parse [log_text $clean "Transient analysis time = $value"] 0 2]
        list [dict get $result status] [dict get $result errors]
    }
} -result [list \
    {error {{transient analysis time is not a number: abc}}} \
    {error {{transient analysis time is not a number: nan}}} \
    {error {{transient analysis time is not a number: }}} \
    {error {{transient analysis time is not a number: 0.1s}}}]

# A session can stop early and still exit 0, so the deck's count decides
test ngspice-parse-16 {a log that stops after a point's end with exit 0 is an error} -body {
    set log [string range $clean 0 [expr {[string first "bulic point 0 end" $clean] + 16}]]
    set result [bulic::ngspice::parse $log 0 2]
    list [dict get $result status] [dict get $result errors] [dict keys [dict get $result points]]
} -result {error {{1 of the deck's 2 points were not reported, the first being point 1}} 0}

test ngspice-parse-17 {a deck of one point fewer or one more than the log reports is an error} -body {
    lmap count {1 3} {
        set result [bulic::ngspice::parse $clean 0 $count]
        list [dict get $result status] [dict get $result errors]
    }
} -result {{error {{point 1 is not one of the deck's 1}}}\
    {error {{1 of the deck's 3 points were not reported, the first being point 2}}}}

test ngspice-parse-18 {a point begun twice or numbered with a leading zero is an error} -body {
    lmap number {0 01} {
        set result [bulic::ngspice::parse [string map [list "point 1 " "point $number "] $clean] 0 2]
        dict get $result errors
    }
} -result {{{point 0 begun twice} {1 of the deck's 2 points were not reported, the first being point 1}}\
    {{point 01 is not one of the deck's 2} {1 of the deck's 2 points were not reported, the first being point 1}}}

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

# Tcl reads 010 as octal, and takes signs, spaces and hex for integers
test ngspice-jobs-2 {BULIC_JOBS takes decimal digits only} -body {
    set ::env(BULIC_JOBS) 010
    bulic::ngspice::jobs
} -cleanup {
    unset -nocomplain ::env(BULIC_JOBS)
    array set ::env $saved_jobs
} -result 10

test ngspice-jobs-3 {BULIC_JOBS of 0, with a sign, a space, hex or a word fails} -body {
    lmap value {0 -2 +2 0x4 " 2" "2 " two} {
        set ::env(BULIC_JOBS) $value
        failure {bulic::ngspice::jobs}
    }
} -cleanup {
    unset -nocomplain ::env(BULIC_JOBS)
    array set ::env $saved_jobs
} -result [list \
    {BULIC {BULIC_JOBS '0' is not a positive decimal worker count}} \
    {BULIC {BULIC_JOBS '-2' is not a positive decimal worker count}} \
    {BULIC {BULIC_JOBS '+2' is not a positive decimal worker count}} \
    {BULIC {BULIC_JOBS '0x4' is not a positive decimal worker count}} \
    {BULIC {BULIC_JOBS ' 2' is not a positive decimal worker count}} \
    {BULIC {BULIC_JOBS '2 ' is not a positive decimal worker count}} \
    {BULIC {BULIC_JOBS 'two' is not a positive decimal worker count}}]

# ---------------------------------------------------------------------------
# Cache
# ---------------------------------------------------------------------------

# Small deck that reports one passing point from an operating point
proc probe_deck {title {volts 1}} {
    return [log_text \
        "* $title" \
        "* bulic points 1" \
        "r1 a 0 1k" \
        "v1 a 0 $volts" \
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

# forget_models stands for the start of a new command
test ngspice-cache-4 {the key changes when a model file the deck reads changes} -setup {
    set models [makeFile ".lib tt\n.include ngspice_digest_inner.spice\n.endl tt\n" ngspice_digest.lib]
    set inner [makeFile "* first\n" ngspice_digest_inner.spice]
} -body {
    set deck "* digest\n.lib \"$models\" tt\n.end\n"
    set before [bulic::ngspice::key $deck]
    bulic::ngspice::forget_models
    makeFile "* second\n" ngspice_digest_inner.spice
    expr {[bulic::ngspice::key $deck] ne $before}
} -cleanup {
    removeFile ngspice_digest.lib
    removeFile ngspice_digest_inner.spice
} -result 1

test ngspice-cache-6 {the model files are hashed once per command} -setup {
    set models [makeFile ".lib tt\n.include ngspice_once_inner.spice\n.endl tt\n" ngspice_once.lib]
    set inner [makeFile "* first\n" ngspice_once_inner.spice]
} -body {
    set deck "* digest once\n.lib \"$models\" tt\n.end\n"
    set other "* another deck on the same library\n.lib \"$models\" tt\n.end\n"
    set before [bulic::ngspice::model_digest $deck]
    makeFile "* second\n" ngspice_once_inner.spice
    set unchanged [list [bulic::ngspice::model_digest $deck] [bulic::ngspice::model_digest $other]]
    bulic::ngspice::forget_models
    list [expr {$unchanged eq [list $before $before]}] \
        [expr {[bulic::ngspice::model_digest $deck] ne $before}]
} -cleanup {
    removeFile ngspice_once.lib
    removeFile ngspice_once_inner.spice
} -result {1 1}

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

test ngspice-cache-2 {a deck run twice starts ngspice once and counts one hit} -setup {
    set deck [probe_deck "ngspice.test cache"]
    file delete [bulic::ngspice::cache_path [bulic::ngspice::key $deck]]
} -body {
    set before [bulic::ngspice::counts]
    set first [dict get [bulic::ngspice::run_all [dict create probe $deck]] probe]
    set between [bulic::ngspice::counts]
    set second [dict get [bulic::ngspice::run_all [dict create probe $deck]] probe]
    set after [bulic::ngspice::counts]
    list [count_change $before $between] [count_change $between $after] \
        [dict get $first status] [dict get [point_of $first 0] figures] \
        [expr {$first eq $second}]
} -result {{run 1 cache 0} {run 0 cache 1} ok {level 1.000000e+00} 1}

# The count line is a SPICE comment, so ngspice itself ignores it
test ngspice-count-1 {a deck states its point count once, and at least 1} -body {
    list [bulic::ngspice::point_count count_probe "* deck\n* bulic points 3\n.end\n"] \
        [failure {bulic::ngspice::point_count count_probe "* deck\n.end\n"}] \
        [failure {bulic::ngspice::point_count count_probe "* deck\n* bulic points 2\n* bulic points 3\n"}] \
        [failure {bulic::ngspice::point_count count_probe "* deck\n* bulic points 0\n"}]
} -result {3 {BULIC {deck count_probe states no point count in a line "* bulic points N"}}\
    {BULIC {deck count_probe states its point count 2 times: 2, 3}} {BULIC {deck count_probe states 0 points}}}

test ngspice-count-2 {a deck without its point count fails run_all before any session starts} -body {
    set uncounted [string map {"* bulic points 1\n" ""} [probe_deck "ngspice.test uncounted"]]
    set before [bulic::ngspice::simulated]
    list [failure {bulic::ngspice::run_all [dict create counted [probe_deck "ngspice.test counted [clock clicks]"] \
        uncounted $uncounted]}] [expr {[bulic::ngspice::simulated] - $before}]
} -result {{BULIC {deck uncounted states no point count in a line "* bulic points N"}} 0}

# ---------------------------------------------------------------------------
# Damaged cache entries
# ---------------------------------------------------------------------------

# Runs DECK into a fresh entry, replaces the entry's text by what EDIT gives
# for it and runs the deck twice more. Gives the sessions simulated by the
# first of these, its figures, the stderr lines naming the entry (as ENTRY)
# and whether the last run was served the same result from the cache.
proc damaged_rerun {deck edit} {
    set path [bulic::ngspice::cache_path [bulic::ngspice::key $deck]]
    file delete $path
    bulic::ngspice::run_all [dict create probe $deck]
    write_text $path [{*}$edit [read_text $path]]

    set before [bulic::ngspice::simulated]
    set lines [stderr_lines {
        set result [dict get [bulic::ngspice::run_all [dict create probe $deck]] probe]
    }]
    set simulated [expr {[bulic::ngspice::simulated] - $before}]
    set again [dict get [bulic::ngspice::run_all [dict create probe $deck]] probe]
    set named {}
    foreach line $lines {
        if {[string first $path $line] >= 0} {
            lappend named [string map [list $path ENTRY] $line]
        }
    }
    return [list $simulated [dict get [point_of $result 0] figures] $named \
        [expr {$again eq $result && [bulic::ngspice::simulated] - $before == 1}]]
}

proc changed_figure {text} {
    set changed [string map {1.000000e+00 1.100000e+00} $text]
    if {$changed eq $text} {
        return -code error "entry holds no figure 1.000000e+00"
    }
    return $changed
}

# Changes the result of the entry TEXT by SCRIPT, which gives the result
# changed, and makes the SHA-256 match. A release 1 entry, which is the
# result alone, is changed in the same way.
proc with_result {text script} {
    if {![dict exists $text result]} {
        return [apply [list result $script] $text]
    }
    set result [apply [list result $script] [dict get $text result]]
    dict set text result $result
    dict set text sha256 [bulic::ngspice::sha256 $result]
    return $text
}

proc word_figure {text} {
    with_result $text {dict set result points 0 figures level abc}
}

proc statusless_point {text} {
    with_result $text {dict unset result points 0 status}
}

proc cut_short {text} {
    return [string range $text 0 end-20]
}

# The entry of another deck, written fresh, in place of the own one
proc entry_of {deck text} {
    set path [bulic::ngspice::cache_path [bulic::ngspice::key $deck]]
    file delete $path
    bulic::ngspice::run_all [dict create other $deck]
    return [read_text $path]
}

proc constant {value text} {
    return $value
}

test ngspice-damage-1 {an entry with a changed figure is removed, named and simulated again} -body {
    damaged_rerun [probe_deck "ngspice.test changed figure"] changed_figure
} -result {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: result does not match its SHA-256}} 1}

test ngspice-damage-2 {an entry with abc for a figure and a matching SHA-256 is simulated again} -body {
    damaged_rerun [probe_deck "ngspice.test word figure"] word_figure
} -result {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: figure level of point 0 is not a number: abc}} 1}

test ngspice-damage-3 {an entry cut short is simulated again} -body {
    damaged_rerun [probe_deck "ngspice.test entry cut short"] cut_short
} -result {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: not a dict}} 1}

test ngspice-damage-4 {an entry that holds another deck's key is simulated again} -body {
    set other [probe_deck "ngspice.test other key, two volts" 2]
    damaged_rerun [probe_deck "ngspice.test own key"] [list entry_of $other]
} -result {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: key of another deck}} 1}

test ngspice-damage-5 {an entry with a point without a status is simulated again} -body {
    damaged_rerun [probe_deck "ngspice.test point without status"] statusless_point
} -result {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: point 0 has no status}} 1}

# Probe deck with a second point that prints the same level
proc two_point_deck {title} {
    return [string map [list "* bulic points 1" "* bulic points 2" \
        "echo \"bulic point 0 end\"\n" \
        "echo \"bulic point 0 end\"\necho \"bulic point 1 begin\"\nprint level\necho \"bulic point 1 pass\"\necho \"bulic point 1 end\"\n"] \
        [probe_deck $title]]
}

proc missing_point {text} {
    with_result $text {dict unset result points 1}
}

proc extra_point {text} {
    with_result $text {dict set result points 2 [dict get $result points 1]}
}

proc renumbered_point {text} {
    with_result $text {
        dict set result points 2 [dict get $result points 1]
        dict unset result points 1
    }
}

test ngspice-damage-6 {an entry holding fewer points than its deck is removed, named and simulated again} -body {
    damaged_rerun [two_point_deck "ngspice.test missing point"] missing_point
} -result {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: holds 1 of the deck's 2 points}} 1}

test ngspice-damage-7 {an entry with a point more than its deck, or a point renumbered, is simulated again} -body {
    list [damaged_rerun [two_point_deck "ngspice.test extra point"] extra_point] \
        [damaged_rerun [two_point_deck "ngspice.test renumbered point"] renumbered_point]
} -result {{1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: holds 3 of the deck's 2 points}} 1}\
    {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: has no point 1 of the deck's 2}} 1}}

# A release 1 entry is the parsed result alone, without key and sum. The
# junk is text that is not a dict and a dict without points and errors.
set release_1_entry {status ok errors {} points {0 {status pass figures {level 1.100000e+00} errors {} said pass}}}

test ngspice-cache-3 {entries without key and sum and junk entries are simulated again} -body {
    lmap edit [list [list constant $release_1_entry] {constant "status ok points \{0"} {constant "status ok"}] {
        damaged_rerun [probe_deck "ngspice.test release 1 entry"] $edit
    }
} -result [list \
    {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: no key, SHA-256 and result}} 1} \
    {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: not a dict}} 1} \
    {1 {level 1.000000e+00} {{removed damaged cache entry ENTRY: no key, SHA-256 and result}} 1}]

# ---------------------------------------------------------------------------
# Runs that fail outside every point
# ---------------------------------------------------------------------------

proc failed_copies {name} {
    return [list [bulic::ngspice::build_dir failed $name.log] \
                 [bulic::ngspice::build_dir failed $name.sp]]
}

# A stale entry from a run parsed before would be read instead of the run
proc outside_error_run {name deck} {
    file delete {*}[failed_copies $name] [bulic::ngspice::cache_path [bulic::ngspice::key $deck]]
    set result [dict get [bulic::ngspice::run_all [dict create $name $deck]] $name]
    lassign [failed_copies $name] log saved
    set copied [expr {[file exists $log] && [file exists $saved] && [read_text $saved] eq $deck}]
    return [list [dict get $result status] $copied \
        [expr {[bulic::ngspice::cache_read [bulic::ngspice::key $deck] 1] eq {}}]]
}

# ---------------------------------------------------------------------------
# The kit's start-up file
# ---------------------------------------------------------------------------

# Compatibility mode that the kit's start-up file sets, read from it here
proc kit_behavior {} {
    set path [bulic::kit::path sky130_fd_sc_hd startup]
    if {![regexp -line {^\s*set\s+ngbehavior\s*=\s*(\S+)\s*$} [read_text $path] -> mode]} {
        return -code error "$path sets no ngbehavior"
    }
    return $mode
}

# Deck of one point whose figure same is 1 when the session runs in MODE
proc behavior_deck {title mode} {
    return [log_text \
        "* $title" \
        "* bulic points 1" \
        "r1 a 0 1k" \
        "v1 a 0 1" \
        ".control" \
        "op" \
        "echo \"bulic point 0 begin\"" \
        "strcmp differs \"\$ngbehavior\" $mode" \
        "let same = 0" \
        "if \$differs = 0" \
        "let same = 1" \
        "end" \
        "print same" \
        "echo \"bulic point 0 pass\"" \
        "echo \"bulic point 0 end\"" \
        "quit" \
        ".endc" \
        ".end" ""]
}

proc behavior_run {title mode} {
    set deck [behavior_deck $title $mode]
    file delete [bulic::ngspice::cache_path [bulic::ngspice::key $deck]]
    set result [dict get [bulic::ngspice::run_all [dict create behavior $deck]] behavior]
    return [dict get [point_of $result 0] figures]
}

# A start-up file in HOME that sets another mode must not be read, and the
# same deck asking for that other mode must give 0, so the figure is not 1
# whatever the mode
test ngspice-startup-1 {every session runs in the compatibility mode of the kit's start-up file, whatever HOME holds} -setup {
    set saved_home $::env(HOME)
    set ::env(HOME) [makeDirectory ngspice_home]
    makeFile "set ngbehavior=ps\n" .spiceinit $::env(HOME)
} -body {
    list [kit_behavior] [behavior_run "ngspice.test kit mode" [kit_behavior]] \
        [behavior_run "ngspice.test home mode" ps]
} -cleanup {
    set ::env(HOME) $saved_home
    removeDirectory ngspice_home
} -result {hsa {same 1.000000e+00} {same 0.000000e+00}}

test ngspice-startup-2 {the key changes when the kit's start-up file changes} -setup {
    bulic::ngspice::forget_models
    set deck [probe_deck "ngspice.test start-up key"]
    set before [bulic::ngspice::key $deck]
} -body {
    set bulic::ngspice::startup_text "[bulic::ngspice::startup]* nokit\n"
    list [expr {[bulic::ngspice::key $deck] ne $before}] \
        [expr {[string first $bulic::ngspice::startup_text [read_text [bulic::kit::path sky130_fd_sc_hd startup]]] < 0}]
} -cleanup {
    bulic::ngspice::forget_models
} -result {1 1}

test ngspice-startup-3 {a kit without its start-up file fails the key, naming the file} -setup {
    bulic::ngspice::forget_models
    set saved_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory ngspice_nokit]
} -body {
    failure {bulic::ngspice::key [probe_deck "ngspice.test no start-up file"]}
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
    removeDirectory ngspice_nokit
    bulic::ngspice::forget_models
} -match glob -result {BULIC {kit sky130_fd_sc_hd has no startup at */ngspice_nokit/sky130A/libs.tech/ngspice/spinit}}

test ngspice-startup-4 {the folder of failed decks holds the kit's start-up file} -setup {
    file delete [bulic::ngspice::build_dir failed .spiceinit]
} -body {
    set deck [string map {".control" ".bogus 1 2\n.control"} [probe_deck "ngspice.test failed start-up"]]
    lindex [outside_error_run ngspice_test_failed_startup $deck] 0
    expr {[read_text [bulic::ngspice::build_dir failed .spiceinit]]
          eq [read_text [bulic::kit::path sky130_fd_sc_hd startup]]}
} -cleanup {
    file delete {*}[failed_copies ngspice_test_failed_startup]
} -result 1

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

# ---------------------------------------------------------------------------
# Folders and handler faults
# ---------------------------------------------------------------------------

set bench [file dirname [file dirname [file normalize [info script]]]]

# Fresh build root for a child under the scratch folder
proc child_root {name} {
    set root [file join [temporaryDirectory] ngspice_child_$name]
    if {[file exists $root]} {
        exec chmod -R u+w $root
        file delete -force $root
    }
    file mkdir $root
    return $root
}

# Runs BODY in a child tclsh whose bench writes under ROOT/build, and gives
# its exit code and stderr lines. The child ends on an error the way
# bin/bulic does, with one line for a bench error and a stack otherwise. As
# root it runs without CAP_DAC_OVERRIDE, so a folder's mode bits hold for
# it, and timeout turns a hang into exit code 124.
proc child_run {root body} {
    set script [string map [list @BENCH@ [list $::bench] @ROOT@ [list $root] @BODY@ $body] {
        lappend auto_path @BENCH@
        package require bulic
        set bulic::root @ROOT@
        set ::env(BULIC_JOBS) 2
        if {[catch {@BODY@} message options]} {
            if {[dict get $options -errorcode] eq "BULIC"} {
                puts stderr "bulic: $message"
            } else {
                puts stderr [dict get $options -errorinfo]
            }
            exit 1
        }
    }]
    set path [file join $root child.tcl]
    set errors [file join $root child.err]
    write_text $path $script
    set command [list timeout 60]
    if {[exec id -u] == 0} {
        lappend command setpriv --bounding-set=-dac_override
    }
    lappend command [info nameofexecutable] $path
    set code 0
    if {[catch {exec {*}$command 2> $errors} message options]} {
        set details [dict get $options -errorcode]
        set code [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : $message}]
    }
    return [list $code [split [string trimright [read_text $errors] \n] \n]]
}

# Processes whose working folder lies under ROOT, as a running session's does
proc processes_under {root} {
    set found {}
    foreach link [glob -nocomplain /proc/\[0-9\]*/cwd] {
        if {![catch {file readlink $link} folder] && [string match $root/* $folder]} {
            lappend found [file tail [file dirname $link]]
        }
    }
    return $found
}

proc read_only {folder} {
    file mkdir $folder
    file attributes $folder -permissions 0555
}

set read_only_body [list bulic::ngspice::run_all [dict create probe [probe_deck "ngspice.test read-only folder"]]]

test ngspice-folder-1 {a read-only cache folder gives one line naming it and exit 1} -setup {
    set root [child_root cache]
    read_only [file join $root build cache]
} -body {
    child_run $root $read_only_body
} -cleanup {
    file attributes [file join $root build cache] -permissions 0755
    file delete -force $root
} -result [list 1 [list "bulic: build folder [file join [temporaryDirectory] ngspice_child_cache build cache] is not writable"]]

test ngspice-folder-2 {a read-only runs folder gives one line naming it and exit 1} -setup {
    set root [child_root runs]
    read_only [file join $root build runs]
} -body {
    lassign [child_run $root $read_only_body] code lines
    list $code [llength $lines] [string match \
        "bulic: build folder [file join [temporaryDirectory] ngspice_child_runs build runs]/\[0-9\]* is not writable" \
        [lindex $lines 0]]
} -cleanup {
    file attributes [file join $root build runs] -permissions 0755
    file delete -force $root
} -result {1 1 1}

test ngspice-folder-3 {a read-only folder for failed runs gives one line naming it and exit 1} -setup {
    set root [child_root failed]
    read_only [file join $root build failed]
} -body {
    child_run $root $read_only_body
} -cleanup {
    file attributes [file join $root build failed] -permissions 0755
    file delete -force $root
} -result [list 1 [list "bulic: build folder [file join [temporaryDirectory] ngspice_child_failed build failed] is not writable"]]

test ngspice-folder-4 {a read-only build folder gives one line naming the cache folder} -setup {
    set root [child_root build]
    read_only [file join $root build]
} -body {
    child_run $root $read_only_body
} -cleanup {
    file attributes [file join $root build] -permissions 0755
    file delete -force $root
} -result [list 1 [list "bulic: build folder [file join [temporaryDirectory] ngspice_child_build build cache] is not writable"]]

test ngspice-folder-5 {a folder under a regular file is not writable} -setup {
    set plain [makeFile "" ngspice_plain_file]
} -body {
    failure {bulic::ngspice::writable [file join $plain cache]}
} -cleanup {
    removeFile ngspice_plain_file
} -result [list BULIC "build folder [file join [temporaryDirectory] ngspice_plain_file cache] is not writable"]

test ngspice-folder-6 {a writable folder is created and left without the probe file} -setup {
    set folder [file join [temporaryDirectory] ngspice_writable new]
    file delete -force [file dirname $folder]
} -body {
    bulic::ngspice::writable $folder
    list [file isdirectory $folder] [glob -nocomplain -tails -directory $folder *] \
        [glob -nocomplain -tails -types {hidden f} -directory $folder *]
} -cleanup {
    file delete -force [file dirname $folder]
} -result {1 {} {}}

test ngspice-folder-7 {a process runs in a folder named by its pid and removes it} -body {
    set before [file exists [bulic::ngspice::run_folder]]
    set result [bulic::ngspice::run_all [dict create own [probe_deck "ngspice.test own folder [clock clicks]"]]]
    list $before [dict get $result own status] [file exists [bulic::ngspice::run_folder]] \
        [expr {[bulic::ngspice::run_folder w0] eq [file join [bulic::root] build runs [pid] w0]}]
} -result {0 ok 0 1}

# Two children in one build folder, each with sessions that print their own
# level. Sharing worker folders, one would read the other's log.
test ngspice-folder-8 {two processes in one checkout keep their own logs} -setup {
    set root [child_root two]
} -body {
    set channels {}
    foreach volts {1 2} {
        set body [string map [list @VOLTS@ $volts] {
            set decks {}
            for {set index 0} {$index < 6} {incr index} {
                dict set decks run$index [string map {"op" "tran 1n 20u\nop"} \
                    [probe_deck "ngspice.test two processes @VOLTS@ $index" @VOLTS@]]
            }
            set levels {}
            dict for {name result} [bulic::ngspice::run_all $decks] {
                lappend levels [expr {[dict get $result points 0 figures level] + 0.0}]
            }
            puts stderr "levels [lsort -unique $levels]"
        }]
        set script [string map [list @BENCH@ [list $::bench] @ROOT@ [list $root] \
            @PROBE@ [list [info body probe_deck]] @BODY@ $body] {
            lappend auto_path @BENCH@
            package require bulic
            set bulic::root @ROOT@
            set ::env(BULIC_JOBS) 2
            proc log_text {args} { return [join $args \n] }
            proc probe_deck {title {volts 1}} @PROBE@
            @BODY@
        }]
        write_text [file join $root child$volts.tcl] $script
        lappend channels [open |[list timeout 120 [info nameofexecutable] \
            [file join $root child$volts.tcl] 2>@1] r]
    }
    set found {}
    foreach channel $channels {
        set lines [split [string trim [read $channel]] \n]
        catch {close $channel}
        lappend found [lsearch -inline -glob $lines "levels *"]
    }
    list $found [glob -nocomplain -tails -directory [file join $root build runs] *]
} -cleanup {
    file delete -force $root
} -result {{{levels 1.0} {levels 2.0}} {}}

# Transient of some minutes, which must still be running when the other
# session fails
set slow_deck [log_text \
    "* ngspice.test slow session" \
    "* bulic points 1" \
    "v1 a 0 sin(0 1 1g)" \
    "r1 a b 1k" \
    "c1 b 0 1p" \
    ".control" \
    "tran 1p 20u" \
    "echo \"bulic point 0 begin\"" \
    "echo \"bulic point 0 pass\"" \
    "echo \"bulic point 0 end\"" \
    "quit" \
    ".endc" \
    ".end" ""]

# The quick session's entry folder is taken by a regular file, so its
# cache_write fails in the handler after the folder checks have passed.
test ngspice-handler-1 {an error in a handler ends run_all with its message and stops every session} -setup {
    set root [child_root handler]
    set quick [probe_deck "ngspice.test handler fault"]
    set blocked [file join $root build cache [string range [bulic::ngspice::key $quick] 0 1]]
    file mkdir [file dirname $blocked]
    write_text $blocked ""
} -body {
    lassign [child_run $root [list bulic::ngspice::run_all [dict create slow $slow_deck quick $quick]]] code lines
    set left [processes_under $root]
    list $code [lrange $lines 0 end-1] [lindex $lines end] $left
} -cleanup {
    foreach process [processes_under $root] {
        catch {exec kill -KILL $process}
    }
    file delete -force $root
} -result [list 1 {{start  slow} {start  quick}} \
    "bulic: can't create directory \"[file join [temporaryDirectory] ngspice_child_handler build cache [string range [bulic::ngspice::key [probe_deck "ngspice.test handler fault"]] 0 1]]\": file already exists" {}]

# ---------------------------------------------------------------------------
# Progress lines and usage
# ---------------------------------------------------------------------------

# Deck with two transients, which rusage adds up
set timed_deck [log_text \
    "* ngspice.test transient time" \
    "* bulic points 1" \
    "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)" \
    "r1 a b 1k" \
    "c1 b 0 1p" \
    ".control" \
    "tran 1p 20n" \
    "tran 1p 20n" \
    "op" \
    "echo \"bulic point 0 begin\"" \
    "let level = v(a)" \
    "print level" \
    "echo \"bulic point 0 pass\"" \
    "echo \"bulic point 0 end\"" \
    "rusage trantime" \
    "quit" \
    ".endc" \
    ".end" ""]

test ngspice-usage-1 {a session's usage holds its label, CPU and transient seconds and points} -setup {
    file delete [bulic::ngspice::cache_path [bulic::ngspice::key $timed_deck]]
} -body {
    set result [dict get [bulic::ngspice::run_all [dict create timed $timed_deck] \
        [dict create timed "timed deck, tt"]] timed]
    set usage [lindex [bulic::ngspice::usage] end]
    set transient [dict get $result transient]
    list [dict get $usage name] [dict get $usage label] [dict get $usage points] \
        [expr {[dict get $usage transient] eq $transient}] \
        [regexp $bulic::ngspice::number_pattern $transient] [expr {$transient > 0}] \
        [expr {[dict get $usage cpu] > 0}]
} -result {timed {timed deck, tt} 1 1 1 1 1}

test ngspice-usage-2 {a session without rusage has an empty transient time} -setup {
    set deck [probe_deck "ngspice.test no transient time"]
    file delete [bulic::ngspice::cache_path [bulic::ngspice::key $deck]]
} -body {
    set result [dict get [bulic::ngspice::run_all [dict create plain $deck]] plain]
    list [dict get $result transient] [dict get [lindex [bulic::ngspice::usage] end] transient]
} -result {{} {}}

# One worker, so the lines come in the order of the decks
test ngspice-progress-1 {a line as each session starts and ends, and one for a cache hit} -setup {
    set fresh [probe_deck "ngspice.test progress fresh"]
    set cached [probe_deck "ngspice.test progress cached"]
    set broken [string map {".control" ".bogus 1 2\n.control"} [probe_deck "ngspice.test progress failed"]]
    file delete [bulic::ngspice::cache_path [bulic::ngspice::key $fresh]]
    bulic::ngspice::run_all [dict create cached $cached]
    set ::env(BULIC_JOBS) 1
} -body {
    set lines [stderr_lines {
        bulic::ngspice::run_all [dict create fresh $fresh cached $cached ngspice_test_progress $broken] \
            [dict create fresh "probe fresh, tt" cached "probe cached, tt"]
    }]
    lmap line $lines {
        regsub {[0-9]+\.[0-9] CPU s$} $line {N CPU s}
    }
} -cleanup {
    unset -nocomplain ::env(BULIC_JOBS)
    array set ::env $saved_jobs
    file delete {*}[failed_copies ngspice_test_progress]
} -result [list \
    "cache  probe cached, tt: 1 point" \
    "start  probe fresh, tt" \
    "end    probe fresh, tt: 1 point, N CPU s" \
    "start  ngspice_test_progress" \
    "failed ngspice_test_progress: Error on line 5 or its substitute:"]

# ---------------------------------------------------------------------------
# A session cut short with exit 0
# ---------------------------------------------------------------------------

# The command runs in a copy of the project, so its cache and libraries are
# never the work tree's own
proc project_copy {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {bin bulic cells decks} {
        file copy [file join $::bench $part] $folder
    }
    return $folder
}

# Folder holding an ngspice that runs the real one, but passes on the log
# of a sizing session only up to the end of point 20 and then exits 0
proc cut_ngspice {folder} {
    file mkdir $folder
    set path [file join $folder ngspice]
    write_text $path [string map [list @REAL@ [auto_execok ngspice]] {#!/bin/sh
# Deliberate test fault: a sizing session reports points 0 to 20 and exits 0
if [ "$1" = -b ] && grep -q '^\* BULIC sizing ' "$2"; then
    @REAL@ "$@" 2>&1 | sed '/^bulic point 20 end$/q'
    exit 0
fi
exec @REAL@ "$@"
}]
    file attributes $path -permissions 0755
    return $folder
}

# bin/bulic lib of one cell at one corner in PROJECT, with FOLDER first on
# PATH when given. Gives the exit code and the stderr lines.
proc cell_lib {project {folder ""}} {
    set path $::env(PATH)
    if {$folder ne ""} {
        set path $folder:$path
    }
    set errors [file join $project lib.err]
    set command [list timeout 600 env -u BULIC_CACHE PATH=$path BULIC_JOBS=1 [info nameofexecutable] \
        [file join $project bin bulic] lib --set ci --group kit --corner tt_025C_1v80 --variant plain \
        --cells lpflow_isobufsrc_1]
    set code 0
    if {[catch {exec {*}$command 2> $errors} message options]} {
        set details [dict get $options -errorcode]
        set code [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : $message}]
    }
    return [list $code [split [string trimright [read_text $errors] \n] \n]]
}

proc cache_entries {project} {
    return [glob -nocomplain -tails -directory [file join $project build cache] */*]
}

# The sizing session has 40 points, and the stand-in stops after 21. The
# real run that follows must simulate every session afresh.
test ngspice-cut-1 {a session cut short with exit 0 ends the command naming it and is never served} -setup {
    set project [project_copy ngspice_cut]
    set standin [cut_ngspice [file join $project standin]]
} -body {
    lassign [cell_lib $project $standin] cut_code cut_lines
    set cut [list $cut_code [lindex $cut_lines end] [cache_entries $project] \
        [glob -nocomplain -tails -directory [file join $project build lib plain tt_025C_1v80] *]]
    lassign [cell_lib $project] code lines
    set real [list $code [lsearch -all -inline -glob $lines "cache *"] \
        [regsub {, [0-9.]+ CPU s$} [lsearch -inline -glob $lines "end    lpflow_isobufsrc_1, sizing,*"] ""] \
        [lindex $lines end]]
    list $cut $real
} -cleanup {
    file delete -force $project
} -result [list \
    [list 1 "bulic: session lpflow_isobufsrc_1, sizing, A_X SLEEP_X, pins A SLEEP, 4 leakage states,\
        tt_025C_1v80 plain failed: 19 of the deck's 40 points were not reported, the first being point 21" {} {}] \
    [list 0 {} "end    lpflow_isobufsrc_1, sizing, A_X SLEEP_X, pins A SLEEP, 4 leakage states,\
        tt_025C_1v80 plain: 40 points" "bulic lib: 4 sessions run, 0 from the cache, 0 tables left out"]]

cleanupTests
