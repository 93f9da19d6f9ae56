# ---------------------------------------------------------------------------
# shifted.test : the shifter timed from a low input rail
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

# lpflow_lsbuf_lh_isowell_4 at tt with LOWLVPWR at 1.2 V, the lower end of
# its input_voltage_range, and a 1.5 ns input slew. At the kit's own tt
# corner LOWLVPWR equals VPWR, so a threshold on the wrong rail would not
# show there.
set cell [bulic::cells::load lpflow_lsbuf_lh_isowell_4]
set corner [bulic::tables::corner tt_025C_1v80_lh lpflow_lsbuf_lh_isowell_4]
set header [dict get $corner header]
set arc [lindex [dict get $cell arcs] 0]
set netlist [bulic::netlist::plain $cell]

set slew 1.5e-9
set load 5e-15
set estimates [list 1e-9 1e-9 1e-9 1e-9]
set sizing [dict create slews {1e-11 1.5e-9} loads {5e-16 5e-13} \
    rise [dict create delay $estimates slew $estimates] \
    fall [dict create delay $estimates slew $estimates]]
set point [dict merge [bulic::decks::timing $header $sizing positive_unate $slew $load] \
    [dict create slew $slew load $load]]
set deck [bulic::decks::arc $cell $corner shifted $netlist $arc [list $point]]

proc rise_delay {name deck} {
    global cell corner arc
    set result [dict get [bulic::ngspice::run_all [dict create $name $deck]] $name]
    return [dict get [bulic::measure::arc_point $cell $corner $arc \
        [dict get $result points 0 figures]] cell_rise]
}

test shifted-1 {the input swings on LOWLVPWR and its threshold is half of it} -body {
    list [regexp {vLOWLVPWR\s+LOWLVPWR\s+0\s+1.2\M} $deck] \
         [regexp {trig v\(A\) val=0.6 rise=1} $deck] \
         [regexp {targ v\(X\) val=0.9 rise=1} $deck]
} -result {1 1 1}

test shifted-2 {the shifter switches from a 1.2 V input and its delay is positive} -body {
    set delay [rise_delay shifted_lh $deck]
    expr {$delay > 0 && $delay < 2e-9}
} -result 1

# The copy takes A's threshold on VPWR (0.9 V), as a bench reading the wrong
# rail would. A crosses 0.9 V a quarter of the ramp (625 ps) after 0.6 V.
test shifted-3 {a threshold on VPWR would move the delay by a quarter of the ramp} -body {
    set right [rise_delay shifted_lh $deck]
    set wrong [rise_delay shifted_lh_wrong_rail \
        [string map {"trig v(A) val=0.6 rise=1" "trig v(A) val=0.9 rise=1"} $deck]]
    set quarter [expr {[bulic::decks::ramp $header $slew rise] / 4.0}]
    list [format %.0f [expr {$quarter * 1e12}]] [expr {abs($right - $wrong - $quarter) < 1e-12}]
} -result {625 1}

cleanupTests
