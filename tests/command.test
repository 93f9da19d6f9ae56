# ---------------------------------------------------------------------------
# command.test : bin/bulic lib on a broken kit and unwritable folders
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

# ---------------------------------------------------------------------------
# Project and kit copies
# ---------------------------------------------------------------------------

# The command runs in a copy of the project, so that the libraries, cache
# and folders it removes or cannot write are never the work tree's own.
proc project_copy {name} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    if {[file exists $folder]} {
        exec chmod -R u+w $folder
        file delete -force $folder
    }
    file mkdir $folder
    foreach part {bin bulic cells decks} {
        file copy [file join [bulic::root] $part] $folder
    }
    return $folder
}

# A kit tree whose combined model library is an empty file. The rest of the
# kit is linked, so the headers and netlists are the real ones.
proc broken_kit {name} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file delete -force $folder
    set real [file join $::env(PDK_ROOT) sky130A]
    file mkdir [file join $folder sky130A libs.tech combined]
    file link -symbolic [file join $folder sky130A libs.ref] [file join $real libs.ref]
    close [open [file join $folder sky130A libs.tech combined sky130.lib.spice] w]
    return $folder
}

proc stale_library {project} {
    set path [file join $project build lib plain tt_025C_1v80 bulic_tt_025C_1v80.lib]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "library (stale) { }"
    close $channel
    return $path
}

# Runs bin/bulic lib in PROJECT and returns exit code and stderr lines. Root
# ignores mode bits, so a root run drops the capability that lets it.
proc run_lib {project {pdk ""}} {
    if {$pdk eq ""} {
        set pdk $::env(PDK_ROOT)
    }
    set command [list timeout 120 env PDK_ROOT=$pdk BULIC_JOBS=1 [info nameofexecutable] \
        [file join $project bin bulic] lib --cells lpflow_isobufsrc_1 --variant plain --corner tt_025C_1v80]
    if {[exec id -u] == 0} {
        set command [list setpriv --bounding-set=-dac_override {*}$command]
    }
    set errors [makeFile "" command_stderr.txt]
    set code [catch {exec {*}$command 2> $errors >@ stdout} message options]
    set exit 0
    if {$code} {
        set details [dict get $options -errorcode]
        set exit [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : "error: $message"}]
    }
    set channel [open $errors r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    removeFile command_stderr.txt
    return [list $exit $lines]
}

# ---------------------------------------------------------------------------
# A session that fails as a whole
# ---------------------------------------------------------------------------

test command-1 {an empty model file fails the run, names the session and leaves no library} -setup {
    set project [project_copy command_models]
    set stale [stale_library $project]
    set kit [broken_kit command_kit]
} -body {
    lassign [run_lib $project $kit] exit lines
    list [expr {$exit != 0}] \
        [llength [lsearch -all -glob $lines "bulic: session lpflow_isobufsrc_1, sizing, *failed: *"]] \
        [file exists $stale] [glob -nocomplain -directory [file dirname $stale] *]
} -cleanup {
    file delete -force $project $kit
} -result {1 1 0 {}}

# ---------------------------------------------------------------------------
# Folders that cannot be written
# ---------------------------------------------------------------------------

test command-2 {a read-only cache folder gives one line naming it} -setup {
    set project [project_copy command_cache]
    set cache [file join $project build cache]
    file mkdir $cache
    exec chmod 555 $cache
} -body {
    lassign [run_lib $project] exit lines
    list [expr {$exit != 0}] [llength $lines] [string match "*$cache*" [lindex $lines 0]]
} -cleanup {
    exec chmod -R u+w $project
    file delete -force $project
} -result {1 1 1}

test command-3 {a read-only build folder gives one line naming a folder in it} -setup {
    set project [project_copy command_build]
    set build [file join $project build]
    file mkdir $build
    exec chmod 555 $build
} -body {
    lassign [run_lib $project] exit lines
    list [expr {$exit != 0}] [llength $lines] [string match "*$build*" [lindex $lines 0]]
} -cleanup {
    exec chmod -R u+w $project
    file delete -force $project
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Set files and signoff runs
# ---------------------------------------------------------------------------

set casesFolder [file join [file dirname [file normalize [info script]]] cases sets]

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
}

# A project copy whose sets are those of tests/cases/sets
proc sets_project {name} {
    global casesFolder
    set project [project_copy $name]
    file copy [file join [bulic::root] signoff] $project
    file delete -force [file join $project signoff sets]
    file copy -force [file join $casesFolder sets.tcl] [file join $project cells sets.tcl]
    return $project
}

# Runs bin/bulic with ARGUMENTS in PROJECT: exit code, stdout and stderr
proc run_bulic {project args} {
    set command [list timeout 120 [info nameofexecutable] [file join $project bin bulic] {*}$args]
    set errors [makeFile "" command_stderr.txt]
    set code [catch {exec {*}$command 2> $errors} output options]
    set exit 0
    if {$code} {
        set details [dict get $options -errorcode]
        set exit [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : "error: $output"}]
    }
    regsub {\n?child process exited abnormally$} $output "" output
    set stderr [string trim [read_text $errors]]
    removeFile command_stderr.txt
    return [list $exit [string trim $output] $stderr]
}

test command-4 {corners writes one file a group and variant, as tests/cases/sets holds them, and removes stale ones} -setup {
    set project [sets_project command_corners]
    set out [file join $project out]
    write_text [file join $out small-old.toml] "stale\n"
    write_text [file join $out small-kit.toml] "stale, named as before variants had files\n"
    write_text [file join $out other-kit-plain.toml] "another set\n"
} -body {
    lassign [run_bulic $project corners --set small --folder out] exit output
    lassign [run_bulic $project corners --set ci --folder out] ci_exit
    set same {}
    foreach file {small-kit-plain.toml small-kit-extracted.toml small-lh-plain.toml ci-lh-plain.toml} {
        lappend same [expr {[read_text [file join $out $file]] eq [read_text [file join $casesFolder $file]]}]
    }
    list $exit $ci_exit [split $output \n] $same [lsort [glob -tails -directory $out *]]
} -cleanup {
    file delete -force $project
} -result {0 0 {{wrote out/small-kit-plain.toml} {wrote out/small-kit-extracted.toml} {wrote out/small-lh-plain.toml}\
    {removed out/small-kit.toml} {removed out/small-old.toml}} {1 1 1 1}\
    {ci-lh-plain.toml other-kit-plain.toml small-kit-extracted.toml small-kit-plain.toml small-lh-plain.toml}}

test command-5 {a set whose corner cannot be built writes no file and keeps the one before} -setup {
    set project [sets_project command_broken]
    set out [file join $project out]
    write_text [file join $out broken-kit.toml] "before\n"
} -body {
    lassign [run_bulic $project corners --set broken --folder out] exit output errors
    list $exit $output $errors [glob -tails -directory $out *] [read_text [file join $out broken-kit.toml]]
} -cleanup {
    file delete -force $project
} -result {1 {} {bulic: lpflow_isobufsrc_1 is no level shifter, so it has no place at corner tt_025C_1v80_lh}\
    broken-kit.toml {before
}}

test command-6 {configurations names each group's configuration once per variant} -setup {
    set project [sets_project command_configurations]
} -body {
    list [run_bulic $project configurations --set small] \
        [run_bulic $project configurations --set nokit_set]
} -cleanup {
    file delete -force $project
} -result {{0 {signoff/bulic.toml plain
signoff/bulic.toml extracted
signoff/bulic-lh.toml plain} {}} {1 {} {bulic: no cell set named nokit_set}}}

test command-7 {a group without its configuration fails} -setup {
    set project [sets_project command_no_configuration]
    file delete [file join $project signoff bulic-lh.toml]
} -body {
    run_bulic $project configurations --set small
} -cleanup {
    file delete -force $project
} -result {1 {} {bulic: group lh has no signoff configuration signoff/bulic-lh.toml}}

test command-8 {lib with a corner that no group holds fails before it removes or builds anything} -setup {
    set project [sets_project command_lib_corner]
    set stale [stale_library $project]
} -body {
    lassign [run_bulic $project lib --set small --corner ff_n40C_1v95] exit output errors
    list $exit $errors [file exists $stale]
} -cleanup {
    file delete -force $project
} -result {1 {bulic: no group of cell set small holds corner ff_n40C_1v95 with the other choices} 1}

test command-9 {a library that its group leaves out is not built, and one from before is removed} -setup {
    set project [sets_project command_left_out]
    set stale [file join $project build lib extracted ss_100C_1v60 bulic_ss_100C_1v60.lib]
    write_text $stale "library (stale) { }\n"
} -body {
    lassign [run_bulic $project lib --set small --corner ss_100C_1v60 --variant extracted] exit output errors
    list $exit [lrange [split $errors \n] 0 0] [file exists $stale]
} -cleanup {
    file delete -force $project
} -result {0 {{left out ss_100C_1v60 (extracted): a library left out for the test}} 0}

cleanupTests
