# ---------------------------------------------------------------------------
# all.tcl : runs every tcltest file and prints the totals
# ---------------------------------------------------------------------------

# Each file runs in its own tclsh, so a file that dies counts as a failure
# instead of ending the run.
set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

# scratch files of the tests go under build/, never into the work tree
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
cd $scratch

set passed 0
set failed 0
set skipped 0
foreach path [lsort [glob -directory $here $pattern]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path -tmpdir $scratch 2>@1} output]
    puts $output
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed file_skipped file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
        incr skipped $file_skipped
        if {$status && $file_failed == 0} {
            puts "$name: exited with an error after its tests"
            incr failed
        }
    } else {
        puts "$name: no tcltest totals, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
