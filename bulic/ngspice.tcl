# ---------------------------------------------------------------------------
# ngspice.tcl : worker pool, result cache and log parser
# ---------------------------------------------------------------------------

namespace eval bulic::ngspice {
    variable version   ""
    variable running   0
    variable queue     {}
    variable pending   {}
    variable results   {}
    variable decks     {}
    variable simulated 0
    variable usage     {}
    variable cache_folder ""
    variable digests
    array set digests {}

    # ngspice lines that void the point or run they fall in. An unknown
    # .control command is only reported, so it must count as an error.
    variable error_pattern {(?i)(\merror\M|timestep too small|aborted|fatal|singular matrix|no convergence|no such command)}

    # Tcl takes nan, inf and hex for doubles, so figures must match this
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ---------------------------------------------------------------------------
# Tool, workers and cache
# ---------------------------------------------------------------------------

proc bulic::ngspice::version {} {
    variable version
    if {$version ne ""} {
        return $version
    }
    if {[auto_execok ngspice] eq ""} {
        bulic::fail "ngspice is not on PATH"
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

proc bulic::ngspice::jobs {} {
    if {[info exists ::env(BULIC_JOBS)] && $::env(BULIC_JOBS) ne ""} {
        set count $::env(BULIC_JOBS)
    } elseif {[catch {exec nproc} count]} {
        bulic::fail "nproc failed and BULIC_JOBS is not set"
    }
    if {![string is integer -strict $count] || $count < 1} {
        bulic::fail "worker count '$count' is not a positive integer"
    }
    return $count
}

# The cache holds parsed results, so the parser's own text is part of the
# key, and a change to it cannot leave results parsed the old way behind.
# The model files a deck reads are hashed too, because the deck names them
# only by path and a kit updated in place would otherwise reuse old results.
proc bulic::ngspice::key {deck} {
    variable error_pattern
    variable number_pattern
    set parser [list [info body [namespace current]::parse] $error_pattern $number_pattern]
    return [sha256 "$deck\n[version]\n$parser\n[model_digest $deck]"]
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

# SHA-256 of every file that the deck's .lib and .include lines reach
proc bulic::ngspice::model_digest {deck} {
    variable digests
    set files {}
    set queue {}
    foreach line [split $deck \n] {
        set path [included_file $line]
        if {$path ne ""} {
            lappend queue [file normalize $path]
        }
    }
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
    set unread {}
    foreach path $files {
        if {![info exists digests($path)]} {
            lappend unread $path
        }
    }
    if {$unread ne {}} {
        foreach line [split [exec sha256sum -- {*}$unread] \n] {
            if {![regexp {^([0-9a-f]{64})  (.+)$} $line -> sum path]} {
                bulic::fail "sha256sum printed a line not understood: $line"
            }
            set digests($path) $sum
        }
    }
    set sums {}
    foreach path [lsort $files] {
        lappend sums $digests($path)
    }
    return [join $sums " "]
}

# SHA-256 of a text, from coreutils, which is many times faster than Tcl
proc bulic::ngspice::sha256 {text} {
    set sum [exec sha256sum << $text]
    if {![regexp {^([0-9a-f]{64})\s} $sum -> hex]} {
        bulic::fail "sha256sum printed no sum"
    }
    return $hex
}

proc bulic::ngspice::build_dir {args} {
    return [file join [bulic::root] build {*}$args]
}

# The cache folder can be moved, so make bench measures runs from scratch
proc bulic::ngspice::cache_path {key} {
    variable cache_folder
    if {$cache_folder eq ""} {
        set cache_folder [build_dir cache]
    }
    return [file join $cache_folder [string range $key 0 1] $key.tcl]
}

proc bulic::ngspice::cache_read {key} {
    set path [cache_path $key]
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]
            || ![dict exists $text status] || ![dict exists $text errors] || ![dict exists $text points]
            || [dict get $text status] ni {ok error}} {
        bulic::fail "cache entry $path is garbled"
    }
    return $text
}

proc bulic::ngspice::cache_write {key result} {
    set path [cache_path $key]
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $result
    close $channel
    file rename -force $path.tmp $path
}

# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------

# A point is the text between its begin and end lines. It passes when the
# session said so, no error line fell inside it and every printed figure is
# a number. An error line outside every point, or a point that never ended,
# makes the whole run an error.
proc bulic::ngspice::parse {log exit_code} {
    variable error_pattern
    variable number_pattern
    set points {}
    set errors {}
    set current ""
    set ended {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^bulic point ([0-9]+) begin$} $line -> index]} {
            if {$current ne ""} {
                lappend errors "point $current has no end line"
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
    if {[dict size $points] == 0} {
        lappend errors "no point was reported"
    }
    dict for {index point} $points {
        if {[dict get $point said] eq "pass" && [dict get $point errors] eq {}
                && $index in $ended} {
            dict set points $index status pass
        }
    }
    set status [expr {$errors eq {} ? "ok" : "error"}]
    return [dict create status $status errors $errors points $points]
}

# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

# DECKS is a dict name -> deck text. Returns name -> parsed result. Decks
# already in the cache start no process.
proc bulic::ngspice::run_all {decks_in} {
    variable queue
    variable pending
    variable results
    variable decks
    variable running

    set decks $decks_in
    set results {}
    set queue {}
    dict for {name deck} $decks {
        set cached [cache_read [key $deck]]
        if {$cached ne {}} {
            dict set results $name $cached
        } else {
            lappend queue $name
        }
    }
    set pending [llength $queue]
    set workers [expr {min([jobs], max(1, [llength $queue]))}]
    for {set worker 0} {$worker < $workers} {incr worker} {
        start $worker
    }
    while {$pending > 0} {
        vwait [namespace current]::pending
    }
    return $results
}

proc bulic::ngspice::start {worker} {
    variable queue
    variable decks
    if {$queue eq {}} {
        return
    }
    set queue [lassign $queue name]
    set folder [build_dir runs w$worker]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [dict get $decks $name]
    close $channel

    set ::env(OMP_NUM_THREADS) 1
    # the shell reports its child's CPU seconds, which make bench adds up
    file delete [file join $folder cpu.txt]
    set command [list /bin/sh -c {cd "$1" && ngspice -b deck.sp; code=$?; times > cpu.txt; exit $code} sh $folder]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0 -translation auto
    set state [dict create name $name log "" worker $worker folder $folder \
        start [clock milliseconds]]
    fileevent $pipe readable [list [namespace current]::collect $pipe $state]
}

proc bulic::ngspice::collect {pipe state} {
    variable pending
    variable results
    variable decks
    variable simulated

    dict append state log [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list [namespace current]::collect $pipe $state]
        return
    }
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set details [dict get $options -errorcode]
        if {[lindex $details 0] eq "CHILDSTATUS"} {
            set code [lindex $details 2]
        } else {
            set code 1
            dict append state log "\nerror: $message"
        }
    }
    set name [dict get $state name]
    set log [dict get $state log]
    set folder [dict get $state folder]
    set channel [open [file join $folder ngspice.log] w]
    puts -nonewline $channel $log
    close $channel

    set result [parse $log $code]
    record_usage $name $folder [dict size [dict get $result points]]
    set deck [dict get $decks $name]
    if {[dict get $result status] eq "ok"} {
        cache_write [key $deck] $result
    } else {
        file mkdir [build_dir failed]
        file copy -force [file join $folder ngspice.log] [build_dir failed $name.log]
        file copy -force [file join $folder deck.sp] [build_dir failed $name.sp]
    }
    incr simulated
    dict set results $name $result
    start [dict get $state worker]
    incr pending -1
}

# Number of ngspice processes this bench has started
proc bulic::ngspice::simulated {} {
    variable simulated
    return $simulated
}

# CPU seconds of one finished run, from the second line of the shell's times
proc bulic::ngspice::record_usage {name folder points} {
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
    lappend usage [dict create name $name cpu $seconds points $points]
}

# Runs started by this process: name, CPU seconds and point count
proc bulic::ngspice::usage {} {
    variable usage
    return $usage
}
