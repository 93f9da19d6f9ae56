# ---------------------------------------------------------------------------
# kit_mode.test : a written leakage against ngspice in the kit's own mode
# ---------------------------------------------------------------------------
# The kit's ngspice start-up file sets a compatibility mode, which decides
# the model bin of a device whose width lies on a bin edge. This file runs
# its own deck, apart from the bench's runner and cache, in a folder that
# holds a copy of the kit's start-up file, and holds a written leakage of
# the committed sample to it within the leakage bound of release 1.

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set root [file dirname [file dirname [file normalize [info script]]]]
set kit sky130_fd_sc_hd

# The kit's ngspice start-up file, found beside its combined models
# (libs.tech/combined) and not by the bench's own lookup
proc kit_startup {} {
    set models [bulic::kit::path $::kit models]
    return [file join [file dirname [file dirname $models]] ngspice spinit]
}

# Written leakage of CELL in state WHEN on RAIL, in W
proc written_leakage {path cell when rail} {
    set library [bulic::report::library $path]
    set found {}
    foreach group [dict get $library facts $cell leakage] {
        if {[dict get $group when] eq $when && [dict get $group related_pg_pin] eq $rail} {
            lappend found [expr {[dict get $group value] * [dict get $library leakage]}]
        }
    }
    if {[llength $found] != 1} {
        return -code error "$path holds [llength $found] leakage_power groups of $cell for $when on $rail"
    }
    return [lindex $found 0]
}

# Deck of one operating point of the plain netlist of CELL with its inputs
# at LEVELS (pin -> volts), which prints as figure power the power drawn
# from RAIL and its bias pin BIAS, in W. It is written as the bench's pool
# takes a deck, and ngspice run by hand reads it the same way.
proc leakage_deck {cell section temperature rails levels rail bias} {
    set lines [list "* kit_mode.test: leakage of $cell" "* bulic points 1" \
        ".lib \"[bulic::kit::path $::kit models]\" $section" \
        ".temp $temperature" \
        ".option gmin=1e-15" \
        [bulic::netlist::plain [bulic::cells::load $cell]]]
    dict for {pin volts} [dict merge $rails $levels] {
        lappend lines "v$pin $pin 0 $volts"
    }
    lappend lines "xdut [bulic::cells::kit_ports $cell] [bulic::cells::subckt $cell]" \
        ".control" "op" "echo \"bulic point 0 begin\"" \
        "let power = -(i(v$rail)+i(v$bias))*[dict get $rails $rail]" "print power" \
        "echo \"bulic point 0 pass\"" "echo \"bulic point 0 end\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Figure power of DECK from ngspice started by hand in a folder that holds
# the kit's start-up file
proc kit_mode_power {deck} {
    set folder [file join [temporaryDirectory] kit_mode]
    file delete -force $folder
    file mkdir $folder
    file copy -- [kit_startup] [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set log [exec /bin/sh -c {cd "$1" && ngspice -b deck.sp 2>&1 </dev/null} sh $folder]
    if {![regexp -line {^power\s*=\s*(\S+)\s*$} $log -> value] || ![string is double -strict $value]} {
        return -code error "no figure power in the ngspice log:\n$log"
    }
    return $value
}

# The leakage bound of release 1: 15 % of the direct value or 5 pW
proc leakage_error {library direct} {
    set judged [bulic::checks::judge [dict create kind leakage corner ff_100C_1v95 variant plain \
        cell lpflow_isobufsrc_1 item "!A&!SLEEP VPWR" library $library direct $direct reason ""]]
    return [list [dict get $judged verdict] [format "%+.1f %%" [expr {100.0 * ($library - $direct) / $direct}]]]
}

# ff_100C_1v95: VPWR and VPB at 1.95 V, VGND and VNB at 0 V, A and SLEEP low
set ff_deck [leakage_deck lpflow_isobufsrc_1 ff 100 {VPWR 1.95 VPB 1.95 VGND 0 VNB 0} \
    {A 0 SLEEP 0} VPWR VPB]

test kit-mode-1 {the written leakage of lpflow_isobufsrc_1 at ff_100C_1v95, !A&!SLEEP on VPWR, holds 15 % or 5 pW against ngspice in the kit's mode} -body {
    set library [written_leakage [file join $root samples plain bulic_ff_100C_1v95.lib] \
        lpflow_isobufsrc_1 "!A&!SLEEP" VPWR]
    set direct [kit_mode_power $::ff_deck]
    leakage_error $library $direct
} -cleanup {
    file delete -force [file join [temporaryDirectory] kit_mode]
} -match glob -result {pass *}

# The bench's pool on the same deck, with its cache entry removed, against
# the run by hand: the two differ by 28 % when the pool runs ngspice in
# another mode
test kit-mode-2 {the bench's pool gives the figure of ngspice in the kit's mode} -body {
    file delete [bulic::ngspice::cache_path [bulic::ngspice::key $ff_deck]]
    set result [dict get [bulic::ngspice::run_all [dict create kit_mode $ff_deck]] kit_mode]
    set pool [dict get [lindex [bulic::ngspice::point $result 0] 1] power]
    set direct [kit_mode_power $ff_deck]
    expr {abs($pool - $direct) <= 1e-6 * abs($direct)}
} -cleanup {
    file delete -force [file join [temporaryDirectory] kit_mode]
} -result 1

cleanupTests
