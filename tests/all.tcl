# ---------------------------------------------------------------------------
# all.tcl : runs every tcltest file and prints the totals
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]

configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1 {*}$argv
file mkdir [configuration -tmpdir]

# totals over all files
set passed 0
set failed 0
set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed  [expr {$::passed  + $numTests(Passed)}]
    set ::failed  [expr {$::failed  + $numTests(Failed)}]
    set ::skipped [expr {$::skipped + $numTests(Skipped)}]
}
runAllTests

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
