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

# Power drawn from RAIL and its bias pin BIAS at VOLTS, in W, at the
# operating point of the plain netlist of CELL with its inputs at LEVELS
# (pin -> volts), in a folder that holds the kit's start-up file
proc kit_mode_leakage {cell section temperature rails levels rail bias} {
    set folder [file join [temporaryDirectory] kit_mode]
    file delete -force $folder
    file mkdir $folder
    file copy -- [kit_startup] [file join $folder .spiceinit]
    set subckt [bulic::cells::subckt $cell]
    set ports [bulic::cells::kit_ports $cell]
    set lines [list "* kit_mode.test: leakage of $cell" \
        ".lib \"[bulic::kit::path $::kit models]\" $section" \
        ".temp $temperature" \
        ".option gmin=1e-15" \
        [bulic::netlist::plain [bulic::cells::load $cell]]]
    dict for {pin volts} [dict merge $rails $levels] {
        lappend lines "v$pin $pin 0 $volts"
    }
    lappend lines "xdut $ports $subckt" ".control" "op" \
        "print -(i(v$rail)+i(v$bias))*[dict get $rails $rail]" ".endc" ".end"
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set log [exec /bin/sh -c {cd "$1" && ngspice -b deck.sp 2>&1 </dev/null} sh $folder]
    set name [string tolower "-(i(v$rail)+i(v$bias))*[dict get $rails $rail]"]
    if {![regexp -line "^\\s*[regsub -all {[][()*+.\\$^|?{}]} $name {\\&}]\\s*=\\s*(\\S+)\\s*$" $log -> value]
            || ![string is double -strict $value]} {
        return -code error "no power of $rail in the ngspice log:\n$log"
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
test kit-mode-1 {the written leakage of lpflow_isobufsrc_1 at ff_100C_1v95, !A&!SLEEP on VPWR, holds 15 % or 5 pW against ngspice in the kit's mode} -body {
    set library [written_leakage [file join $root samples plain bulic_ff_100C_1v95.lib] \
        lpflow_isobufsrc_1 "!A&!SLEEP" VPWR]
    set direct [kit_mode_leakage lpflow_isobufsrc_1 ff 100 \
        {VPWR 1.95 VPB 1.95 VGND 0 VNB 0} {A 0 SLEEP 0} VPWR VPB]
    leakage_error $library $direct
} -cleanup {
    file delete -force [file join [temporaryDirectory] kit_mode]
} -match glob -result {pass *}

cleanupTests
