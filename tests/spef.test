# ---------------------------------------------------------------------------
# spef.test : SPEF of the path wires
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set cases [file join [bulic::root] tests cases]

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

# one buffer between two ports, with a held side input
set single {
    input_port  DIN
    output_port DOUT
    input_slew  100e-12
    output_load 5e-15
    stages {
        {instance b1 cell lpflow_clkbufkapwr_2 from A to X sides {EN 1}}
    }
    wires {
        din  {resistance 1234.5 capacitance 3.3e-15}
        dout {resistance 20     capacitance 0.7e-15}
    }
}

# Totals and end capacitances of every net of TEXT, as name {total sum}
proc totals {text} {
    set totals {}
    set name ""
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^\*D_NET (\S+) (\S+)$} $line -> name total]} {
            dict set totals $name [list $total 0.0]
        } elseif {[regexp {^\*(CONN|CAP|RES|END)$} $line -> section]} {
        } elseif {$section eq "CAP" && [regexp {^\d+ \S+ (\S+)$} $line -> value]} {
            lassign [dict get $totals $name] total sum
            dict set totals $name [list $total [expr {$sum + $value}]]
        }
    }
    return $totals
}

# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

# expected text computed from the formula: half of 3.3 fF and of 0.7 fF
# at each end, the resistance between driver and load
test spef-1.1 {one stage gives the expected SPEF exactly} -body {
    string equal [bulic::spef::text $single single] [read_text [file join $cases spef_one_stage.txt]]
} -result 1

test spef-1.2 {wire n2 of the crossing path is one pi section} -body {
    set text [bulic::spef::text [bulic::paths::description] crossing]
    regexp {\*D_NET n2 [^\n]*\n(?:[^\n]+\n)*?\*END} $text block
    set block
} -result {*D_NET n2 10
*CONN
*I u2:X O
*I u3:A I
*CAP
1 u2:X 5
2 u3:A 5
*RES
1 u2:X u3:A 15000
*END}

test spef-1.3 {every net's total is the sum of its end capacitances and the wire's} -body {
    set description [bulic::paths::description]
    set totals [totals [bulic::spef::text $description crossing]]
    set wrong {}
    foreach net [bulic::spef::nets $description] {
        lassign [dict get $totals [dict get $net name]] total sum
        set wire [expr {[dict get $net capacitance] * 1e15}]
        if {abs($total - $sum) > 1e-9 * $total || abs($total - $wire) > 1e-9 * $wire} {
            lappend wrong [dict get $net name] $total $sum $wire
        }
    }
    list [dict keys $totals] $wrong
} -result {{IN n1 n2 n3 OUT} {}}

test spef-1.4 {written by rename with nothing left beside it} -body {
    set path [file join [bulic::root] build tests spef single.spef]
    file delete -- $path
    bulic::spef::write $single single $path
    list [string equal [read_text $path] [bulic::spef::text $single single]] \
        [glob -nocomplain -tails -directory [file dirname $path] *.tmp]
} -result {1 {}}

# ---------------------------------------------------------------------------
# Bad descriptions
# ---------------------------------------------------------------------------

test spef-2.1 {a wire that no stage drives or loads fails} -body {
    set bad $single
    dict set bad wires spare {resistance 10 capacitance 1e-15}
    failure {bulic::spef::text $bad single}
} -result {BULIC {wire spare is driven and loaded by no stage}}

test spef-2.2 {a stage whose output drives no wire fails} -body {
    set bad $single
    dict unset bad wires dout
    failure {bulic::spef::text $bad single}
} -result {BULIC {path description has 1 stages and 1 wires, where it needs one more wire than stages}}

test spef-2.3 {a wire with no resistance fails} -body {
    set bad $single
    dict set bad wires din {capacitance 3.3e-15}
    failure {bulic::spef::text $bad single}
} -result {BULIC {wire din has no resistance}}

test spef-2.4 {a capacitance that is no number fails} -body {
    set bad $single
    dict set bad wires dout {resistance 20 capacitance 0.7f}
    failure {bulic::spef::text $bad single}
} -result {BULIC {wire dout: capacitance '0.7f' is not a positive number}}

test spef-2.5 {a resistance of zero fails} -body {
    set bad $single
    dict set bad wires din {resistance 0 capacitance 3.3e-15}
    failure {bulic::spef::text $bad single}
} -result {BULIC {wire din: resistance '0' is not a positive number}}

test spef-2.6 {a wire values list that is no dict fails} -body {
    set bad $single
    dict set bad wires din {resistance 20 capacitance}
    failure {bulic::spef::text $bad single}
} -result {BULIC {wire din: 'resistance 20 capacitance' is not a list of names and values}}

test spef-2.7 {a description without stages fails} -body {
    set bad $single
    dict unset bad stages
    failure {bulic::spef::text $bad single}
} -result {BULIC {path description has no stages}}

test spef-2.8 {a wire named twice fails} -body {
    set bad $single
    dict set bad wires [list {*}[dict get $bad wires] din {resistance 5 capacitance 1e-15}]
    failure {bulic::spef::text $bad single}
} -result {BULIC {wire din is named twice}}

test spef-2.9 {a side pin named as the output port fails} -body {
    set bad $single
    dict set bad stages {{instance b1 cell lpflow_clkbufkapwr_2 from A to X sides {DOUT 1}}}
    failure {bulic::spef::text $bad single}
} -result {BULIC {side pin DOUT of b1 names a port twice}}

cleanupTests
