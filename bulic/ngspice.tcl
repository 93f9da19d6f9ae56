# ---------------------------------------------------------------------------
# ngspice.tcl : worker pool, result cache and log parser
# ---------------------------------------------------------------------------

namespace eval bulic::ngspice {
    variable version   ""
    variable queue     {}
    variable pending   0
    variable wake      0
    variable fault     ""
    variable active    {}
    variable results   {}
    variable decks     {}
    variable expected  {}
    variable keys      {}
    variable labels    {}
    variable simulated 0
    variable served    0
    variable usage     {}
    variable cache_folder ""
    variable digests
    array set digests {}

    # ngspice lines that void the point or run they fall in. An unknown
    # .control command is only reported, so it must count as an error.
    variable error_pattern {(?i)(\merror\M|timestep too small|aborted|fatal|singular matrix|no convergence|no such command)}

    # Tcl takes nan, inf and hex for doubles, so figures must match this
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # printed by rusage trantime, summed over every tran of the session
    variable transient_pattern {^Transient analysis time\s*=\s*(.*)$}

    # Comment line by which a deck states how many points it runs. ngspice
    # can exit 0 after a part of them, so the log is held to this count.
    variable count_pattern {^\* bulic points ([0-9]+)$}

    # Shell line of one run. ngspice writes errors to stderr at once but
    # buffers stdout in a file, so stdout is made line-buffered to keep each
    # error inside its point. The shell then reports its child's CPU seconds.
    # The line decides how the log reads, so it is part of the cache key.
    variable script {cd "$1" || exit 125; stdbuf -oL ngspice -b deck.sp > ngspice.log 2>&1; code=$?; times > cpu.txt; exit $code}

    # Kit whose ngspice start-up file every run folder holds as .spiceinit
    variable kit sky130_fd_sc_hd
}

# ---------------------------------------------------------------------------
# Tool, workers and folders
# ---------------------------------------------------------------------------

proc bulic::ngspice::version {} {
    variable version
    if {$version ne ""} {
        return $version
    }
    foreach tool {ngspice stdbuf} {
        if {[auto_execok $tool] eq ""} {
            bulic::fail "$tool is not on PATH"
        }
    }
    catch {exec ngspice -v 2>@1} text
    foreach line [split $text \n] {
        if {[regexp {ngspice-[0-9]+} $line]} {
            set version [string trim [string trimleft $line "* "]]
            return $version
        }
    }
    bulic::fail "ngspice -v printed no version line"
}

# Worker count from BULIC_JOBS, else from nproc
proc bulic::ngspice::jobs {} {
    if {[info exists ::env(BULIC_JOBS)] && $::env(BULIC_JOBS) ne ""} {
        set text $::env(BULIC_JOBS)
        set source BULIC_JOBS
    } elseif {[catch {exec nproc} text]} {
        bulic::fail "nproc failed and BULIC_JOBS is not set"
    } else {
        set source "nproc"
    }
    return [bulic::inputs::workers $text $source]
}

proc bulic::ngspice::build_dir {args} {
    return [file join [bulic::root] build {*}$args]
}

# The cache folder can be moved, so make bench measures runs from scratch.
# BULIC_CACHE moves it for a whole command and the commands it starts.
proc bulic::ngspice::cache_root {} {
    variable cache_folder
    if {$cache_folder eq ""} {
        if {[info exists ::env(BULIC_CACHE)] && $::env(BULIC_CACHE) ne ""} {
            set cache_folder [file normalize $::env(BULIC_CACHE)]
        } else {
            set cache_folder [build_dir cache]
        }
    }
    return $cache_folder
}

# Creates FOLDER and writes and deletes a probe file in it. The probe is
# real, because file writable is true for root whatever the mode bits say.
proc bulic::ngspice::writable {folder} {
    set probe [file join $folder .bulic-probe-[pid]]
    if {[catch {
        file mkdir $folder
        set channel [open $probe w]
        close $channel
        file delete $probe
    }]} {
        bulic::fail "build folder $folder is not writable"
    }
}

proc bulic::ngspice::say {line} {
    puts stderr $line
}

# ---------------------------------------------------------------------------
# Cache
# ---------------------------------------------------------------------------

# The cache holds parsed results, so the parser's own text is part of the
# key, and a change to it cannot leave results parsed the old way behind.
# The model files a deck reads are hashed too, because the deck names them
# only by path and a kit updated in place would otherwise reuse old results.
proc bulic::ngspice::key {deck} {
    variable error_pattern
    variable number_pattern
    variable transient_pattern
    variable count_pattern
    variable script
    set parser [list [info body [namespace current]::parse] [info body [namespace current]::point_count] \
        $error_pattern $number_pattern $transient_pattern $count_pattern $script]
    return [sha256 "$deck\n[version]\n$parser\n[model_digest $deck]\n[startup]"]
}

# Text of the kit's ngspice start-up file. It sets the compatibility mode
# (ngbehavior) that the kit's models are written for, and the mode decides
# which model bin a device whose width lies on a bin edge takes. ngspice
# reads .spiceinit from the folder it starts in, and one in HOME only when
# there is none, so every run folder holds a copy of this text and a user's
# own start-up file is never read. It is read once per command, as the
# model files are.
proc bulic::ngspice::startup {} {
    variable kit
    variable startup_text
    if {![info exists startup_text]} {
        set path [bulic::kit::path $kit startup]
        set startup_text [bulic::read $path "ngspice start-up file"]
    }
    return $startup_text
}

# Writes the start-up file into FOLDER, where ngspice will start
proc bulic::ngspice::write_startup {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [startup]
    close $channel
}

# File named by an .include line or a two-word .lib line. A one-word .lib
# line opens a section and names no file.
proc bulic::ngspice::included_file {line} {
    if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
        return $path
    }
    if {[regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+\S+} $line -> path]} {
        return $path
    }
    return ""
}

# SHA-256 of every file that the deck's .lib and .include lines reach, in
# the order they are reached. A deck names its model section relative to
# the run folder, where ngspice runs, so such a path is resolved from there
# and the digest holds no path of the checkout. The result is kept by the
# files the deck itself names, in its order, so the model files are read
# and hashed once per command. Kept by their set instead, a deck would get
# the order of another deck that named the same files first.
proc bulic::ngspice::model_digest {deck} {
    variable digests
    set queue {}
    foreach line [split $deck \n] {
        set path [included_file $line]
        if {$path ne ""} {
            lappend queue [file normalize [file join [run_folder w0] $path]]
        }
    }
    set named $queue
    if {[info exists digests($named)]} {
        return $digests($named)
    }

    # every file reached
    set files {}
    while {$queue ne {}} {
        set queue [lassign $queue path]
        if {$path in $files} {
            continue
        }
        if {![file isfile $path]} {
            bulic::fail "model file $path named by a deck does not exist"
        }
        lappend files $path
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            set included [included_file $line]
            if {$included ne ""} {
                lappend queue [file normalize [file join [file dirname $path] $included]]
            }
        }
    }

    # one sum per file, in path order
    set sums {}
    if {$files ne {}} {
        foreach line [split [exec sha256sum -- {*}$files] \n] {
            if {![regexp {^([0-9a-f]{64})  (.+)$} $line -> sum path]} {
                bulic::fail "sha256sum printed a line not understood: $line"
            }
            dict set sums $path $sum
        }
    }
    set digest {}
    foreach path $files {
        lappend digest [dict get $sums $path]
    }
    set digests($named) [join $digest " "]
    return $digests($named)
}

# Drops the model digests and the start-up text, so files changed since
# are read again
proc bulic::ngspice::forget_models {} {
    variable digests
    variable startup_text
    array unset digests
    unset -nocomplain startup_text
}

# SHA-256 of a text, from coreutils, which is many times faster than Tcl
proc bulic::ngspice::sha256 {text} {
    set sum [exec sha256sum << $text]
    if {![regexp {^([0-9a-f]{64})\s} $sum -> hex]} {
        bulic::fail "sha256sum printed no sum"
    }
    return $hex
}

proc bulic::ngspice::cache_path {key} {
    return [file join [cache_root] [string range $key 0 1] $key.tcl]
}

# Result of the entry for KEY, whose deck has COUNT points, or an empty
# string when there is none. A damaged entry is removed and named, and the
# deck is then simulated again.
proc bulic::ngspice::cache_read {key count} {
    set path [cache_path $key]
    if {![file exists $path]} {
        return {}
    }
    set text [bulic::read $path "cache entry"]
    set reason [cache_damage $key $text $count]
    if {$reason eq ""} {
        return [dict get $text result]
    }
    if {[catch {file delete $path} message]} {
        bulic::fail "damaged cache entry $path can't be removed: $message"
    }
    say "removed damaged cache entry $path: $reason"
    return {}
}

# Why the entry TEXT can't be served for KEY, whose deck has COUNT points,
# or an empty string
proc bulic::ngspice::cache_damage {key text count} {
    variable number_pattern
    if {[catch {dict size $text}]} {
        return "not a dict"
    }
    if {![dict exists $text key] || ![dict exists $text sha256] || ![dict exists $text result]} {
        return "no key, SHA-256 and result"
    }
    if {[dict get $text key] ne $key} {
        return "key of another deck"
    }
    set result [dict get $text result]
    if {[sha256 $result] ne [dict get $text sha256]} {
        return "result does not match its SHA-256"
    }

    # the result as parse gives it
    if {[catch {dict size $result}]
            || [lsort [dict keys $result]] ne {errors points status transient}
            || [dict get $result status] ne "ok" || [dict get $result errors] ne {}
            || [catch {dict size [dict get $result points]}]} {
        return "result is not a parsed session"
    }
    set points [dict get $result points]
    if {[dict size $points] != $count} {
        return "holds [dict size $points] of the deck's $count points"
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $points $index]} {
            return "has no point $index of the deck's $count"
        }
    }
    set transient [dict get $result transient]
    if {$transient ne "" && ![regexp $number_pattern $transient]} {
        return "transient time is not a number: [shorten $transient]"
    }
    dict for {index point} $points {
        if {[catch {dict size $point}] || ![dict exists $point status]} {
            return "point [shorten $index] has no status"
        }
        if {[dict get $point status] ni {pass fail}} {
            return "point [shorten $index] has status [shorten [dict get $point status]]"
        }
        if {![dict exists $point figures] || [catch {dict size [dict get $point figures]}]} {
            return "point [shorten $index] has no figures"
        }
        dict for {name value} [dict get $point figures] {
            if {![regexp $number_pattern $value]} {
                return "figure [shorten $name] of point [shorten $index] is not a number: [shorten $value]"
            }
        }
    }
    return ""
}

# Garbled text cut to one short line for a message
proc bulic::ngspice::shorten {text} {
    set text [string map {\n " " \r " "} $text]
    if {[string length $text] > 40} {
        set text "[string range $text 0 39]..."
    }
    return $text
}

proc bulic::ngspice::cache_write {key result} {
    set path [cache_path $key]
    file mkdir [file dirname $path]
    bulic::signals::unfinished $path.[pid].tmp
    set channel [open $path.[pid].tmp w]
    puts -nonewline $channel [dict create key $key sha256 [sha256 $result] result $result]
    close $channel
    file rename -force $path.[pid].tmp $path
    bulic::signals::finished $path.[pid].tmp
}

# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------

# Points the deck states it runs, from its bulic points line
proc bulic::ngspice::point_count {name deck} {
    variable count_pattern
    set counts {}
    foreach {line count} [regexp -all -inline -line $count_pattern $deck] {
        lappend counts [scan $count %d]
    }
    if {$counts eq {}} {
        bulic::fail "deck [label $name] states no point count in a line \"* bulic points N\""
    }
    if {[llength $counts] > 1} {
        bulic::fail "deck [label $name] states its point count [llength $counts] times: [join $counts {, }]"
    }
    if {$counts == 0} {
        bulic::fail "deck [label $name] states 0 points"
    }
    return $counts
}

# A point is the text between its begin and end lines. It passes when the
# session said so, no error line fell inside it and every printed figure is
# a number. The run is an error when an error line falls outside every
# point, or any of the COUNT points of the deck, numbered from 0, was not
# both begun and ended, or a point outside them was begun. The transient
# time is the last one that rusage printed, and stays empty when it
# printed none.
proc bulic::ngspice::parse {log exit_code count} {
    variable error_pattern
    variable number_pattern
    variable transient_pattern
    set points {}
    set errors {}
    set current ""
    set ended {}
    set transient ""
    set timed 0
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp $transient_pattern $line -> seconds]} {
            set transient $seconds
            set timed 1
            continue
        }
        if {[regexp {^bulic point ([0-9]+) begin$} $line -> index]} {
            if {$current ne ""} {
                lappend errors "point $current has no end line"
            }
            if {[dict exists $points $index]} {
                lappend errors "point $index begun twice"
            } elseif {![regexp {^(0|[1-9][0-9]*)$} $index] || $index >= $count} {
                lappend errors "point $index is not one of the deck's $count"
            }
            set current $index
            dict set points $index [dict create status fail figures {} errors {} said ""]
            continue
        }
        if {[regexp {^bulic point ([0-9]+) end$} $line -> index]} {
            if {$index ne $current} {
                lappend errors "end of point $index outside it"
            } else {
                lappend ended $index
            }
            set current ""
            continue
        }
        if {[regexp {^bulic point ([0-9]+) (pass|fail)$} $line -> index verdict]} {
            if {$index ne $current} {
                lappend errors "verdict of point $index outside it"
            } else {
                dict set points $index said $verdict
            }
            continue
        }
        if {$current ne "" && [regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            if {![regexp $number_pattern $value]} {
                dict update points $current point {
                    dict lappend point errors "figure $name is not a number: $value"
                }
            } else {
                dict set points $current figures $name $value
            }
            continue
        }
        if {[regexp $error_pattern $line]} {
            if {$current ne ""} {
                dict update points $current point {
                    dict lappend point errors $line
                }
            } else {
                lappend errors $line
            }
        }
    }
    if {$current ne ""} {
        lappend errors "point $current has no end line"
    }
    if {$exit_code != 0} {
        lappend errors "ngspice exited with code $exit_code"
    }
    set missing {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $points $index]} {
            lappend missing $index
        }
    }
    if {[dict size $points] == 0} {
        lappend errors "no point was reported"
    } elseif {$missing ne {}} {
        lappend errors "[llength $missing] of the deck's $count points were not reported,\
            the first being point [lindex $missing 0]"
    }
    dict for {index point} $points {
        if {[dict get $point said] eq "pass" && [dict get $point errors] eq {}
                && $index in $ended} {
            dict set points $index status pass
        }
    }
    if {$timed && ![regexp $number_pattern $transient]} {
        lappend errors "transient analysis time is not a number: $transient"
    }
    set status [expr {$errors eq {} ? "ok" : "error"}]
    return [dict create status $status errors $errors points $points transient $transient]
}

# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

# DECKS is a dict name -> deck text, LABELS an optional dict name -> label
# for the progress lines. Returns name -> parsed result. Decks already in
# the cache start no process. A fault that is no session's own stops every
# running session and fails the run.
proc bulic::ngspice::run_all {decks_in {labels_in {}}} {
    variable queue
    variable pending
    variable wake
    variable fault
    variable active
    variable results
    variable decks
    variable expected
    variable keys
    variable labels
    variable served

    set decks $decks_in
    set labels $labels_in
    set results {}
    set expected {}
    set keys {}
    set queue {}
    set active {}
    set fault ""
    if {[dict size $decks] == 0} {
        return {}
    }
    foreach folder [list [cache_root] [run_folder] [build_dir failed]] {
        writable $folder
    }

    # point counts, before any session starts
    dict for {name deck} $decks {
        dict set expected $name [point_count $name $deck]
    }

    # cache hits
    dict for {name deck} $decks {
        set key [key $deck]
        dict set keys $name $key
        set cached [cache_read $key [dict get $expected $name]]
        if {$cached ne {}} {
            incr served
            dict set results $name $cached
            say "cache  [label $name]: [summary $cached]"
        } else {
            lappend queue $name
        }
    }

    # sessions
    set pending [llength $queue]
    set workers [expr {min([jobs], max(1, [llength $queue]))}]
    if {[catch {
        for {set worker 0} {$worker < $workers} {incr worker} {
            start $worker
        }
        while {$pending > 0 && $fault eq ""} {
            vwait [namespace current]::wake
        }
    } message]} {
        set fault $message
    }
    if {$fault ne ""} {
        set message $fault
        stop_all
        file delete -force [run_folder]
        bulic::fail $message
    }
    file delete -force [run_folder]
    return $results
}

# Printed figures of point INDEX of a parsed result as {pass FIGURES},
# {fail ERRORS} with the point's error lines, empty when the session only
# withheld its pass line, or {missing {}} when the point was not reported
proc bulic::ngspice::point {result index} {
    set points [dict get $result points]
    if {![dict exists $points $index]} {
        return {missing {}}
    }
    set point [dict get $points $index]
    if {[dict get $point status] ne "pass"} {
        return [list fail [dict get $point errors]]
    }
    return [list pass [dict get $point figures]]
}

# Each process runs its workers in folders of its own, because two commands
# started in one checkout (a build and the tests, say) would otherwise write
# each other's decks and logs.
# A failed deck is kept for a rerun by hand, so the model section it names
# relative to its run folder is named by its full path. The folder of failed
# decks holds the kit's start-up file, so a rerun started there runs in the
# kit's compatibility mode, as the session did.
proc bulic::ngspice::saved_deck {source target} {
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lmap line $lines {
        set path [included_file $line]
        if {$path ne "" && [file pathtype $path] eq "relative"} {
            set line ".include \"[file normalize [file join [run_folder w0] $path]]\""
        }
        set line
    }]
    set channel [open $target w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

proc bulic::ngspice::run_folder {args} {
    return [build_dir runs [pid] {*}$args]
}

proc bulic::ngspice::label {name} {
    variable labels
    if {[dict exists $labels $name]} {
        return [dict get $labels $name]
    }
    return $name
}

# Point count of a result, with the failed points if any
proc bulic::ngspice::summary {result} {
    set failed 0
    dict for {index point} [dict get $result points] {
        if {[dict get $point status] ne "pass"} {
            incr failed
        }
    }
    set count [dict size [dict get $result points]]
    set text [expr {$count == 1 ? "1 point" : "$count points"}]
    if {$failed > 0} {
        append text " ($failed failed)"
    }
    return $text
}

# ngspice writes its log into the run folder, so the pipe carries only what
# the shell itself prints and its end marks the end of the session
proc bulic::ngspice::start {worker} {
    variable queue
    variable decks
    variable active
    if {$queue eq {}} {
        return
    }
    set queue [lassign $queue name]
    set folder [run_folder w$worker]
    file mkdir $folder
    file delete [file join $folder cpu.txt] [file join $folder ngspice.log]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [dict get $decks $name]
    close $channel
    write_startup $folder

    set ::env(OMP_NUM_THREADS) 1
    variable script
    set pipe [open |[list /bin/sh -c $script sh $folder 2>@1] r]
    fconfigure $pipe -blocking 0 -translation auto
    dict set active $pipe [dict create name $name worker $worker folder $folder said ""]
    fileevent $pipe readable [list [namespace current]::event $pipe]
    say "start  [label $name]"
}

# An error in a handler would only reach bgerror and leave vwait waiting,
# so it is kept and run_all raises it
proc bulic::ngspice::event {pipe} {
    variable fault
    variable wake
    if {[catch {collect $pipe} message] && $fault eq ""} {
        set fault $message
        incr wake
    }
}

proc bulic::ngspice::collect {pipe} {
    variable pending
    variable wake
    variable active
    variable results
    variable expected
    variable keys
    variable simulated

    set said [read $pipe]
    dict set active $pipe said "[dict get $active $pipe said]$said"
    if {![eof $pipe]} {
        return
    }
    set session [dict get $active $pipe]
    set active [dict remove $active $pipe]
    fconfigure $pipe -blocking 1
    set said [dict get $session said]
    set code 0
    if {[catch {close $pipe} message options]} {
        set details [dict get $options -errorcode]
        if {[lindex $details 0] eq "CHILDSTATUS"} {
            set code [lindex $details 2]
        } else {
            set code 1
            append said "\nerror: $message"
        }
    }

    # log, with anything the shell printed added at its end
    set name [dict get $session name]
    set folder [dict get $session folder]
    set path [file join $folder ngspice.log]
    set log ""
    if {[file exists $path]} {
        set channel [open $path r]
        set log [read $channel]
        close $channel
    }
    if {$said ne ""} {
        set channel [open $path a]
        puts -nonewline $channel $said
        close $channel
        append log $said
    }

    set result [parse $log $code [dict get $expected $name]]
    set cpu [record_usage $name $folder $result]
    if {[dict get $result status] eq "ok"} {
        cache_write [dict get $keys $name] $result
        say "end    [label $name]: [summary $result], [format %.1f $cpu] CPU s"
    } else {
        file copy -force $path [build_dir failed $name.log]
        saved_deck [file join $folder deck.sp] [build_dir failed $name.sp]
        write_startup [build_dir failed]
        say "failed [label $name]: [lindex [dict get $result errors] 0]"
    }
    incr simulated
    dict set results $name $result
    start [dict get $session worker]
    incr pending -1
    incr wake
}

# Stops every running session, the shell and its ngspice alike
proc bulic::ngspice::stop_all {} {
    variable active
    variable queue
    foreach pipe [dict keys $active] {
        stop $pipe
    }
    set active {}
    set queue {}
}

# The shell is held first, so it can't start ngspice while its children are
# looked up. With ngspice killed it is let go, so it reaps ngspice and ends.
proc bulic::ngspice::stop {pipe} {
    set shell [lindex [pid $pipe] 0]
    catch {exec kill -STOP $shell}
    if {[catch {exec pgrep -P $shell} children]} {
        set children {}
    }
    if {$children ne {}} {
        catch {exec kill -KILL {*}$children}
        catch {exec kill -CONT $shell}
    } else {
        catch {exec kill -KILL $shell}
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
}

# Number of ngspice processes this bench has started
proc bulic::ngspice::simulated {} {
    variable simulated
    return $simulated
}

# Sessions simulated and sessions served from the cache by this process
proc bulic::ngspice::counts {} {
    variable simulated
    variable served
    return [dict create run $simulated cache $served]
}

# CPU seconds of one finished run, from the second line of the shell's
# times, kept with its label, transient time and point count
proc bulic::ngspice::record_usage {name folder result} {
    variable usage
    set path [file join $folder cpu.txt]
    if {![file readable $path]} {
        bulic::fail "run $name left no CPU figure"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^([0-9]+)m([0-9.]+)s\s+([0-9]+)m([0-9.]+)s$} [lindex $lines end] \
            -> user_minutes user_seconds system_minutes system_seconds]} {
        bulic::fail "run $name: CPU figure not understood: [lindex $lines end]"
    }
    set seconds [expr {60 * $user_minutes + $user_seconds + 60 * $system_minutes + $system_seconds}]
    lappend usage [dict create name $name label [label $name] cpu $seconds \
        transient [dict get $result transient] points [dict size [dict get $result points]]]
    return $seconds
}

# Sessions started by this process: name, label, CPU seconds, transient
# seconds and point count
proc bulic::ngspice::usage {} {
    variable usage
    return $usage
}
