# ---------------------------------------------------------------------------
# report.test : session table of make bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

proc session {name cpu transient points} {
    return [dict create name $name label $name cpu $cpu transient $transient points $points]
}

proc last_line {text} {
    return [lindex [split $text \n] end]
}

test report-1 {the total ratio is total CPU over total transient time, at the bound met} -body {
    set text [bulic::report::table [list [session one.sizing 12.0 2.0 10] [session one.grid 6.0 10.0 169]]]
    list [lindex [split $text \n] end-1] [last_line $text]
} -result {{total                                           179      18.0      12.0   1.50}\
    {ratio of ngspice CPU to transient analysis: 1.50 (bound 1.5, met)}}

test report-2 {a total just past the bound is missed, whichever session comes first} -body {
    lmap order {0 1} {
        set sessions [list [session one.sizing 12.2 2.0 10] [session one.grid 6.0 10.0 169]]
        if {$order} {
            set sessions [lreverse $sessions]
        }
        last_line [bulic::report::table $sessions]
    }
} -result [lrepeat 2 {ratio of ngspice CPU to transient analysis: 1.52 (bound 1.5, missed)}]

test report-3 {each session row carries its own ratio} -body {
    set text [bulic::report::table [list [session one.sizing 12.0 2.0 10] [session one.grid 6.0 10.0 169]]]
    lrange [split $text \n] 1 2
} -result {{one.sizing                                       10      12.0       2.0   6.00}\
    {one.grid                                        169       6.0      10.0   0.60}}

test report-4 {a session without a transient figure fails, naming it} -body {
    failure {bulic::report::table [list [session one.sizing 12.0 2.0 10] [session one.grid 6.0 {} 169]]}
} -result {BULIC {session one.grid reported no transient-analysis time}}

test report-5 {a garbled or zero transient figure fails} -body {
    list [failure {bulic::report::table [list [session one.grid 6.0 abc 169]]}] \
        [failure {bulic::report::table [list [session one.grid 6.0 0 169]]}]
} -result {{BULIC {session one.grid reported no transient-analysis time}}\
    {BULIC {session one.grid reported no transient-analysis time}}}

test report-6 {no session at all fails} -body {
    failure {bulic::report::table {}}
} -result {BULIC {no ngspice session ran}}

cleanupTests
