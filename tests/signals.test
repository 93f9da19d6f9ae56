# ---------------------------------------------------------------------------
# signals.test : bin/bulic stopped by SIGTERM and SIGINT
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set bench [bulic::root]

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

# The command runs in a copy of the project, so its runs, cache and
# libraries are never the work tree's own
proc project_copy {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {bin bulic cells decks} {
        file copy [file join $::bench $part] $folder
    }
    return $folder
}

# ---------------------------------------------------------------------------
# Processes
# ---------------------------------------------------------------------------

# Every process below PID, from one ps listing
proc process_tree {pid} {
    set children {}
    foreach {child parent} [exec ps -e -o pid= -o ppid=] {
        dict lappend children $parent $child
    }
    set found {}
    set queue [list $pid]
    while {$queue ne {}} {
        set queue [lassign $queue parent]
        if {[dict exists $children $parent]} {
            lappend found {*}[dict get $children $parent]
            lappend queue {*}[dict get $children $parent]
        }
    }
    return $found
}

# A zombie has ended and only waits for its parent
proc alive {pid} {
    if {[catch {read_text /proc/$pid/stat} stat]} {
        return 0
    }
    return [expr {![regexp {^\d+ \(.*\) Z } $stat]}]
}

proc named {pid} {
    if {[catch {read_text /proc/$pid/comm} name]} {
        return ""
    }
    return [string trim $name]
}

# Processes whose working folder lies under ROOT, as a session's does
proc processes_under {root} {
    set found {}
    foreach link [glob -nocomplain /proc/\[0-9\]*/cwd] {
        if {![catch {file readlink $link} folder] && [string match $root/* $folder]} {
            set pid [file tail [file dirname $link]]
            if {[alive $pid]} {
                lappend found $pid
            }
        }
    }
    return $found
}

# Lines the channel holds so far
proc lines_now {channel} {
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
    }
    return $lines
}

# ---------------------------------------------------------------------------
# A lib command stopped in its session
# ---------------------------------------------------------------------------

# Starts bin/bulic lib of one cell in PROJECT, waits until the ngspice of
# the session named SESSION runs and sends SIGNAL to bulic itself. Each wait
# is a bounded count of polls. Gives a dict of what was seen.
proc stopped_lib {project session signal} {
    set command [list env -u BULIC_CACHE BULIC_JOBS=1 [info nameofexecutable] \
        [file join $project bin bulic] lib --set ci --group kit --corner tt_025C_1v80 \
        --variant plain --cells lpflow_isobufsrc_1 2>@1]
    set channel [open |$command r]
    set bulic [pid $channel]
    fconfigure $channel -blocking 0

    # ngspice of the session
    set before {}
    set ngspice {}
    for {set poll 0} {$poll < 1200 && $ngspice eq {}} {incr poll} {
        after 50
        lappend before {*}[lines_now $channel]
        if {[lsearch -glob $before "start  lpflow_isobufsrc_1, $session,*"] < 0} {
            continue
        }
        foreach process [process_tree $bulic] {
            if {[named $process] eq "ngspice"} {
                lappend ngspice $process
            }
        }
    }
    set below [process_tree $bulic]
    exec kill -$signal $bulic

    # output to the end, bulic killed if it never ends
    set after {}
    for {set poll 0} {$poll < 600 && ![eof $channel]} {incr poll} {
        after 50
        lappend after {*}[lines_now $channel]
    }
    set ended [eof $channel]
    if {!$ended} {
        catch {exec kill -KILL $bulic}
    }
    fconfigure $channel -blocking 1
    lappend after {*}[lines_now $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set details [dict get $options -errorcode]
        switch -- [lindex $details 0] {
            CHILDSTATUS { set code [lindex $details 2] }
            CHILDKILLED { set code "killed by [lindex $details 2]" }
            default     { set code $message }
        }
    }

    set left {}
    foreach process $below {
        if {[alive $process]} {
            lappend left $process
        }
    }
    lappend left {*}[processes_under $project]
    return [dict create \
        running  [expr {$ngspice ne {}}] \
        ended    $ended \
        code     $code \
        lines    $after \
        left     [lsort -unique $left] \
        runs     [file exists [file join $project build runs $bulic]] \
        library  [glob -nocomplain -tails -directory [file join $project build lib plain tt_025C_1v80] *] \
        cache    [glob -nocomplain -tails -directory [file join $project build cache] */*.tmp]]
}

proc stop_test {name session signal} {
    set project [project_copy $name]
    try {
        set seen [stopped_lib $project $session $signal]
    } finally {
        foreach process [processes_under $project] {
            catch {exec kill -KILL $process}
        }
        file delete -force $project
    }
    return [dict values $seen]
}

# Each result: ngspice seen running, bulic ended, exit code, lines after
# the signal, processes left, run folder left, library folder and cache
# temporary files
test signals-1 {SIGTERM in the grid session ends every ngspice and the run folder, with one line} -body {
    stop_test signals_term grid TERM
} -result {1 1 143 {{bulic: stopped by SIGTERM}} {} 0 {} {}}

test signals-2 {SIGINT in the sizing session ends every ngspice and the run folder, with one line} -body {
    stop_test signals_int sizing INT
} -result {1 1 130 {{bulic: stopped by SIGINT}} {} 0 {} {}}

# ---------------------------------------------------------------------------
# Files being written and a missing TclX
# ---------------------------------------------------------------------------

# Runs BODY in a child tclsh that has installed the trap, with the bench
# writing under ROOT/build. A bare child finds no package outside the
# bench and Tcl's own library. Gives its exit code and stderr lines.
proc child_run {root body {bare 0}} {
    set script [string map [list @BENCH@ [list $::bench] @ROOT@ [list $root] @BODY@ $body] {
        set auto_path [list @BENCH@ {*}$auto_path]
        package require bulic
        set bulic::root @ROOT@
        bulic::signals::install
        @BODY@
    }]
    if {$bare} {
        set script "set auto_path \[list \[info library\]\]\n$script"
    }
    set path [file join $root child.tcl]
    set errors [file join $root child.err]
    write_text $path $script
    set code 0
    if {[catch {exec timeout 60 [info nameofexecutable] $path 2> $errors} message options]} {
        set details [dict get $options -errorcode]
        set code [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : $message}]
    }
    return [list $code [split [string trimright [read_text $errors] \n] \n]]
}

proc child_root {name} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir $root
    return $root
}

# The trace sends the signal as the file is about to be closed, and the
# handler runs before the next command of the write
set stop_at_close {
    trace add execution close enter [list apply {args {
        exec kill -TERM [pid]
        after 2000
    }}]
}

test signals-3 {a stop while a file is written leaves neither the file nor its .tmp} -setup {
    set root [child_root signals_write]
} -body {
    set target [file join $root build lib plain hand bulic_hand.lib]
    lassign [child_run $root "$stop_at_close\nbulic::write [list $target] text\nputs stderr written"] code lines
    list $code $lines [glob -nocomplain -tails -directory [file dirname $target] *]
} -cleanup {
    file delete -force $root
} -result {143 {{bulic: stopped by SIGTERM}} {}}

test signals-4 {a stop while a cache entry is written leaves no entry and no .tmp} -setup {
    set root [child_root signals_cache]
} -body {
    set body [string map [list @STOP@ $stop_at_close] {
        set bulic::ngspice::cache_folder [file join [bulic::root] build cache]
        @STOP@
        bulic::ngspice::cache_write [string repeat ab 32] {status ok errors {} points {} transient {}}
        puts stderr written
    }]
    lassign [child_run $root $body] code lines
    list $code $lines [glob -nocomplain -tails -directory [file join $root build cache] */*]
} -cleanup {
    file delete -force $root
} -result {143 {{bulic: stopped by SIGTERM}} {}}

test signals-5 {without TclX the trap fails with one line naming it} -setup {
    set root [child_root signals_tclx]
} -body {
    child_run $root {puts stderr installed} 1
} -cleanup {
    file delete -force $root
} -result {1 {{bulic: TclX (Debian package tclx8.4) is needed to stop cleanly on SIGINT and SIGTERM: can't find package Tclx}}}

cleanupTests
