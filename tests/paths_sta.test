# ---------------------------------------------------------------------------
# paths_sta.test : OpenSTA arrivals of the crossing path
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set cases   [file join [bulic::root] tests cases]
set scratch [file join [bulic::root] build tests paths_sta]
set sample  [file join [bulic::root] samples plain bulic_tt_025C_1v80.lib]
set description [bulic::paths::description]
set pins [bulic::paths::pins $description]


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

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The captured output of sta/crossing.tcl on the sample with MAP applied.
# A map that finds nothing to change fails, so no test runs on the
# unchanged output.
proc output {{map {}}} {
    set text [read_text [file join $::cases paths_sta_good.out]]
    set changed [string map $map $text]
    if {$map ne {} && $changed eq $text} {
        error "map $map changes nothing in the output"
    }
    return $changed
}

# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

test paths_sta-1.1 {pins of the crossing path} -body {
    set pins
} -result {IN u1/A u1/X u2/A u2/X u3/A u3/X u4/A u4/X OUT}

test paths_sta-1.2 {captured output gives both sections and edges in seconds} -body {
    set arrivals [bulic::paths::arrivals [output] $pins]
    list [dict keys $arrivals] [dict keys [dict get $arrivals sdf]] \
        [dict keys [dict get $arrivals spef rise]] \
        [format %.6e [dict get $arrivals spef rise u2/A]] \
        [format %.6e [dict get $arrivals sdf fall OUT]]
} -result {{spef sdf} {rise fall} {IN u1/A u1/X u2/A u2/X u3/A u3/X u4/A u4/X OUT} 1.911840e-10 7.238500e-10}

test paths_sta-1.3 {a missing sdf section fails} -body {
    failure {bulic::paths::arrivals [output {"section sdf" "" "end sdf" ""}] $pins}
} -result {BULIC {sta output has no section sdf}}

test paths_sta-1.4 {a missing spef section fails} -body {
    failure {bulic::paths::arrivals [output {"section spef" "" "end spef" ""}] $pins}
} -result {BULIC {sta output has no section spef}}

test paths_sta-1.5 {a garbled number fails} -body {
    failure {bulic::paths::arrivals [output {"arrival rise u2/A 0.191184" "arrival rise u2/A 0.19x184"}] $pins}
} -result {BULIC {sta output, section spef: unparsed line 'arrival rise u2/A 0.19x184'}}

test paths_sta-1.6 {a warning line fails} -body {
    failure {bulic::paths::arrivals [output {"Path Group: unconstrained\n" "Path Group: unconstrained\nWarning: crossing.spef line 3, unknown field.\n"}] $pins}
} -result {BULIC {sta reported: Warning: crossing.spef line 3, unknown field.}}

test paths_sta-1.7 {an error line fails} -body {
    failure {bulic::paths::arrivals [output {"annotated 13 of 13" "Error: crossing.sdf line 4, syntax error\nannotated 13 of 13"}] $pins}
} -result {BULIC {sta reported: Error: crossing.sdf line 4, syntax error}}

test paths_sta-1.8 {a missing pin fails} -body {
    failure {bulic::paths::arrivals [output {"arrival fall u3/X 0.533523\n" ""}] $pins}
} -result {BULIC {sta output, section spef, fall: pins 'IN u1/A u1/X u2/A u2/X u3/A u4/A u4/X OUT' where 'IN u1/A u1/X u2/A u2/X u3/A u3/X u4/A u4/X OUT' is expected}}

test paths_sta-1.9 {a pin given twice fails} -body {
    failure {bulic::paths::arrivals [output {"arrival rise u3/X 0.592933\n" "arrival rise u3/X 0.592933\narrival rise u3/X 0.592933\n"}] $pins}
} -result {BULIC {sta output, section spef, rise: pins 'IN u1/A u1/X u2/A u2/X u3/A u3/X u4/A u4/X OUT' where 'IN u1/A u1/X u2/A u2/X u3/A u3/X u4/A u4/X OUT' is expected}}

test paths_sta-1.10 {a delay left unannotated by the SDF fails} -body {
    failure {bulic::paths::arrivals [output {"annotated 13 of 13" "annotated 12 of 13"}] $pins}
} -result {BULIC {sta annotated 12 of 13 delays from the SDF}}

test paths_sta-1.11 {a missing annotation count fails} -body {
    failure {bulic::paths::arrivals [output {"annotated 13 of 13" ""}] $pins}
} -result {BULIC {sta output gives no count of the delays annotated from the SDF}}

test paths_sta-1.12 {a section without its end line fails} -body {
    failure {bulic::paths::arrivals [output {"end sdf" ""}] $pins}
} -result {BULIC {sta output: section sdf has no end line}}

test paths_sta-1.13 {a report line inside a section fails} -body {
    failure {bulic::paths::arrivals [output {"arrival fall OUT 0.723850\n" "arrival fall OUT 0.723850\n(Path is unconstrained)\n"}] $pins}
} -result {BULIC {sta output, section sdf: unparsed line '(Path is unconstrained)'}}

test paths_sta-1.14 {a section given twice fails} -body {
    failure {bulic::paths::arrivals [output {"section sdf" "section spef"}] $pins}
} -result {BULIC {sta output has an unexpected section 'spef'}}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

test paths_sta-2.1 {sta on the sample reads every file without a word and finds the SDF arrivals again} -body {
    set run [file join $scratch good]
    set spef [bulic::spef::write $description crossing [file join $run crossing.spef]]
    set arrivals [bulic::paths::timing $description $sample $spef $run]
    set apart {}
    set falling {}
    foreach edge {rise fall} {
        set last 0.0
        foreach pin $pins {
            set value [dict get $arrivals spef $edge $pin]
            if {abs([dict get $arrivals sdf $edge $pin] - $value) > 5e-15} {
                lappend apart $edge $pin
            }
            if {$value < $last} {
                lappend falling $edge $pin
            }
            set last $value
        }
    }
    list [dict keys $arrivals] [dict get $arrivals spef rise IN] $apart $falling \
        [expr {[dict get $arrivals spef rise OUT] > 1e-10}] [file isfile [file join $run crossing.sdf]]
} -result {{spef sdf} 0.0 {} {} 1 1}

test paths_sta-2.2 {a SPEF with a broken net fails} -body {
    set run [file join $scratch garbled]
    set spef [bulic::spef::write $description crossing [file join $run crossing.spef]]
    set text [read_text $spef]
    set broken [string map {"*D_NET n2 10\n" "*D_NET n2 ten\n"} $text]
    if {$broken eq $text} {
        error "no net n2 to break"
    }
    write_text $spef $broken
    set message [lindex [failure {bulic::paths::timing $description $sample $spef $run}] 1]
    list [string match "sta on * failed, see *: *crossing.spef line *, syntax error*" $message] \
        [file exists [file join $run crossing.sdf]]
} -result {1 0}

test paths_sta-2.3 {a missing library fails} -body {
    set run [file join $scratch nolibrary]
    set spef [bulic::spef::write $description crossing [file join $run crossing.spef]]
    set library [file join $scratch nokit.lib]
    file delete -- $library
    failure {bulic::paths::timing $description $library $spef $run}
} -result [list BULIC "no library [file join $scratch nokit.lib]"]

test paths_sta-2.4 {a missing sta fails} -body {
    set run [file join $scratch nosta]
    set spef [bulic::spef::write $description crossing [file join $run crossing.spef]]
    set empty [file join $scratch empty]
    file mkdir $empty
    set saved $::env(PATH)
    set ::env(PATH) $empty
    array unset ::auto_execs
    set result [failure {bulic::paths::timing $description $sample $spef $run}]
    set ::env(PATH) $saved
    array unset ::auto_execs
    set result
} -result {BULIC {sta is not on PATH, so the path cannot be timed}}

test paths_sta-2.5 {an input slew that is no number fails} -body {
    set run [file join $scratch noslew]
    set spef [bulic::spef::write $description crossing [file join $run crossing.spef]]
    failure {bulic::paths::timing [dict replace $description input_slew 100ps] $sample $spef $run}
} -result {BULIC {path description: input_slew '100ps' is not a positive number}}

test paths_sta-2.6 {a side input held at no logic level fails} -body {
    set stages [dict get $description stages]
    lset stages 1 [dict replace [lindex $stages 1] sides {SLEEP z}]
    failure {bulic::paths::cases [dict replace $description stages $stages]}
} -result {BULIC {side pin SLEEP of u2 is held at 'z', not 0 or 1}}

cleanupTests
