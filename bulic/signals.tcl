# ---------------------------------------------------------------------------
# signals.tcl : clean stop on SIGINT and SIGTERM
# ---------------------------------------------------------------------------

namespace eval bulic::signals {
    variable numbers    {SIGINT 2 SIGTERM 15}
    variable unfinished {}
    variable stopping   0
}

# Tcl has no signal handling of its own, so the trap comes from TclX. Its
# handler runs between two Tcl commands, which means a stop waits for a
# blocking exec, such as the Magic run, to end first.
proc bulic::signals::install {} {
    variable numbers
    if {[catch {package require Tclx} message]} {
        puts stderr "bulic: TclX (Debian package tclx8.4) is needed to stop cleanly on SIGINT and SIGTERM: $message"
        exit 1
    }
    signal trap [dict keys $numbers] [list [namespace current]::stop %S]
}

# PATH is removed by a stop until it is named finished
proc bulic::signals::unfinished {path} {
    variable unfinished
    lappend unfinished $path
}

proc bulic::signals::finished {path} {
    variable unfinished
    set unfinished [lsearch -all -inline -not -exact $unfinished $path]
}

# Every process below PID, children before their own children
proc bulic::signals::descendants {pid} {
    set found {}
    set queue [list $pid]
    while {$queue ne {}} {
        set queue [lassign $queue parent]
        if {[catch {exec pgrep -P $parent} children]} {
            continue
        }
        lappend found {*}$children
        lappend queue {*}$children
    }
    return $found
}

# Each step runs even when the one before it failed, so the exit always
# comes. Sessions end through stop_all. Any other child, such as a shell
# started just before the signal and not yet recorded, is held and killed.
proc bulic::signals::stop {name} {
    variable numbers
    variable unfinished
    variable stopping
    if {$stopping} {
        return
    }
    set stopping 1
    catch {signal ignore [dict keys $numbers]}

    catch {bulic::ngspice::stop_all}
    set left [descendants [pid]]
    if {$left ne {}} {
        catch {exec kill -STOP {*}$left}
        catch {exec kill -KILL {*}$left}
    }

    # run folder and files not yet complete
    catch {file delete -force -- [bulic::ngspice::run_folder]}
    foreach path $unfinished {
        catch {file delete -force -- $path}
    }

    puts stderr "bulic: stopped by $name"
    exit [expr {128 + [dict get $numbers $name]}]
}
