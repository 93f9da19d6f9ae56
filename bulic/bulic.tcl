# ---------------------------------------------------------------------------
# bulic.tcl : loads the bench's namespaces
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval bulic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc bulic::root {} {
    variable root
    return $root
}

# Every failure the bench reports is raised with this code, so callers and
# tests can tell a bench error from a Tcl bug.
proc bulic::fail {message} {
    return -code error -errorcode {BULIC} $message
}

foreach part {kit cells netlist decks ngspice measure tables liberty checks report} {
    set path [file join [file dirname [info script]] $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide bulic 0.1
