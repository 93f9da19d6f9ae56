# ---------------------------------------------------------------------------
# command.test : bin/bulic on bad inputs, broken kits and unwritable folders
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

# The model section is copied before any session starts, so the run fails
# on the section that the empty file does not hold
test command-1 {an empty model file fails the run, names the section and leaves no library} -setup {
    set project [project_copy command_models]
    set stale [stale_library $project]
    set kit [broken_kit command_kit]
} -body {
    lassign [run_lib $project $kit] exit lines
    list [expr {$exit != 0}] \
        [llength [lsearch -all -glob $lines "bulic: *sky130.lib.spice has no section tt"]] \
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
    return [run_with {} $project {*}$args]
}

# The same with the environment changed by SETTINGS, as env takes them
# (NAME=VALUE or -u NAME)
proc run_with {settings project args} {
    set command [list timeout 120 env {*}$settings [info nameofexecutable] \
        [file join $project bin bulic] {*}$args]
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
} -result {1 {bulic: unknown corner ff_n40C_1v95: cell set small holds ss_100C_1v60, tt_025C_1v80, tt_025C_1v80_lh} 1}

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

# ---------------------------------------------------------------------------
# Inputs checked before anything is removed
# ---------------------------------------------------------------------------

# ngspice runs as a stand-in that prints the real version and fails any
# session, so that an input that slips past the checks starts no simulation
set standin [file join [tcltest::temporaryDirectory] command_standin]
write_text [file join $standin ngspice] [format {#!/bin/sh
# Stand-in ngspice of the input tests: the real version, and no session
if [ "$1" = "-v" ]; then exec %s -v; fi
echo "stand-in ngspice: an input test started a session" >&2
exit 1
} [lindex [auto_execok ngspice] 0]]
file attributes [file join $standin ngspice] -permissions 0755

# Options of lib1 in the issue, a build of one cell at one corner
set lib1 {--set ci --group kit --corner tt_025C_1v80 --variant plain --cells lpflow_isobufsrc_1}

# Runs bin/bulic with ARGUMENTS in PROJECT, which holds a stale library at
# tt_025C_1v80, through the stand-in with one worker and SETTINGS (NAME=VALUE,
# or -NAME to unset). Returns the exit code, the stderr lines with the
# project's path as PROJECT, and whether the library is still there.
proc run_input {project settings args} {
    global standin
    set stale [stale_library $project]
    set first {}
    set last [list PATH=$standin:$::env(PATH) BULIC_JOBS=1]
    foreach setting $settings {
        if {[string match -* $setting]} {
            lappend first -u [string range $setting 1 end]
        } else {
            lappend last $setting
        }
    }
    set command [list timeout 120 env {*}$first {*}$last [info nameofexecutable] \
        [file join $project bin bulic] {*}$args]
    if {[exec id -u] == 0} {
        set command [list setpriv --bounding-set=-dac_override {*}$command]
    }
    set errors [makeFile "" command_stderr.txt]
    set code [catch {exec {*}$command 2> $errors} output options]
    set exit 0
    if {$code} {
        set details [dict get $options -errorcode]
        set exit [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : "error: $output"}]
    }
    set lines [split [string map [list $project PROJECT] [string trim [read_text $errors]]] \n]
    removeFile command_stderr.txt
    return [list $exit $lines [file exists $stale]]
}

test command-10.1 {a garbled list in an option fails in one line and leaves the library} -setup {
    set project [project_copy command_garbled]
} -body {
    run_input $project {} lib {*}[dict replace $lib1 --cells "\{lpflow_isobufsrc_1"]
} -cleanup {
    file delete -force $project
} -result [list 1 [list "bulic: lib --cells '\{lpflow_isobufsrc_1' is not a well-formed list"] 1]

test command-10.2 {an empty value of any option fails, and never widens the build to every name} -setup {
    set project [project_copy command_empty]
} -body {
    lmap option {--set --group --corner --variant --cells} {
        run_input $project {} lib {*}[dict replace $lib1 $option ""]
    }
} -cleanup {
    file delete -force $project
} -result {{1 {{bulic: lib needs a value of --set}} 1} {1 {{bulic: lib needs at least one value of --group}} 1}\
    {1 {{bulic: lib needs at least one value of --corner}} 1} {1 {{bulic: lib needs at least one value of --variant}} 1}\
    {1 {{bulic: lib needs at least one value of --cells}} 1}}

test command-10.3 {an unknown option, one given twice and one without a value each fail in one line} -setup {
    set project [project_copy command_options]
} -body {
    list [run_input $project {} lib --set ci --cell lpflow_isobufsrc_1] \
        [run_input $project {} lib {*}$lib1 --cells lpflow_isobufsrc_1] \
        [run_input $project {} lib --set ci --cells] \
        [run_input $project {} lib --cells --corner tt_025C_1v80] \
        [run_input $project {} lib --set ci tt_025C_1v80]
} -cleanup {
    file delete -force $project
} -result {{1 {{bulic: lib takes --set, --group, --corner, --variant and --cells, not --cell}} 1}\
    {1 {{bulic: lib is given --cells twice}} 1}\
    {1 {{bulic: lib takes --set, --group, --corner, --variant and --cells, each with a value}} 1}\
    {1 {{bulic: lib takes --set, --group, --corner, --variant and --cells, each with a value}} 1}\
    {1 {{bulic: lib takes --set, --group, --corner, --variant and --cells, not tt_025C_1v80}} 1}}

test command-10.4 {a folder left where a library's or its record's .tmp goes fails before the library is removed} -setup {
    set project [project_copy command_leftover]
    set folder [file join $project build lib plain tt_025C_1v80]
} -body {
    set results {}
    foreach tail {bulic_tt_025C_1v80.lib.tmp bulic_tt_025C_1v80.record.tmp} {
        file mkdir [file join $folder $tail]
        write_text [file join $folder $tail part] "left from an earlier run\n"
        lappend results [run_input $project {} lib {*}$lib1] [file exists [file join $folder $tail part]]
        file delete -force [file join $folder $tail]
    }
    set results
} -cleanup {
    file delete -force $project
} -result {{1 {{bulic: PROJECT/build/lib/plain/tt_025C_1v80/bulic_tt_025C_1v80.lib.tmp is no file, where bulic lib writes one; remove it and run again}} 1} 1\
    {1 {{bulic: PROJECT/build/lib/plain/tt_025C_1v80/bulic_tt_025C_1v80.record.tmp is no file, where bulic lib writes one; remove it and run again}} 1} 1}

test command-10.5 {an unknown cell, corner, variant or group is named as such} -setup {
    set project [sets_project command_unknown]
} -body {
    list [run_input $project {} lib --set small --cells lpflow_nocell] \
        [run_input $project {} lib --set small --corner nokit_corner] \
        [run_input $project {} lib --set small --variant nokit_variant] \
        [run_input $project {} lib --set small --group nokit]
} -cleanup {
    file delete -force $project
} -result {{1 {{bulic: unknown cell lpflow_nocell: cell set small holds lpflow_isobufsrc_1, lpflow_lsbuf_lh_isowell_4}} 1}\
    {1 {{bulic: unknown corner nokit_corner: cell set small holds ss_100C_1v60, tt_025C_1v80, tt_025C_1v80_lh}} 1}\
    {1 {{bulic: unknown variant nokit_variant: cell set small holds extracted, plain}} 1}\
    {1 {{bulic: unknown group nokit: cell set small holds kit, lh}} 1}}

test command-10.6 {a worker count of 0 or 2x fails before the library is removed} -setup {
    set project [project_copy command_jobs]
} -body {
    list [run_input $project BULIC_JOBS=0 lib {*}$lib1] [run_input $project BULIC_JOBS=2x lib {*}$lib1]
} -cleanup {
    file delete -force $project
} -result {{1 {{bulic: BULIC_JOBS '0' is not a positive decimal worker count}} 1}\
    {1 {{bulic: BULIC_JOBS '2x' is not a positive decimal worker count}} 1}}

test command-10.7 {PDK_ROOT unset, missing or without the kit fails before the library is removed} -setup {
    set project [project_copy command_pdk]
    file mkdir [file join $project empty]
} -body {
    list [run_input $project -PDK_ROOT lib {*}$lib1] \
        [run_input $project PDK_ROOT=[file join $project empty] lib {*}$lib1] \
        [run_input $project PDK_ROOT=[file join $project missing] lib {*}$lib1]
} -cleanup {
    file delete -force $project
} -result {{1 {{bulic: PDK_ROOT is not set, so kit sky130_fd_sc_hd cannot be found}} 1}\
    {1 {{bulic: PDK_ROOT PROJECT/empty holds no sky130A, so kit sky130_fd_sc_hd cannot be found}} 1}\
    {1 {{bulic: PDK_ROOT PROJECT/missing is no folder, so kit sky130_fd_sc_hd cannot be found}} 1}}

# A kit whose only Liberty file, at tt_025C_1v80, has a garbled header. The
# rest of the kit is linked.
proc garbled_kit {project} {
    set real [file join $::env(PDK_ROOT) sky130A]
    set folder [file join $project kit]
    set library [file join $folder sky130A libs.ref sky130_fd_sc_hd]
    file mkdir [file join $library lib]
    file link -symbolic [file join $folder sky130A libs.tech] [file join $real libs.tech]
    foreach part {cdl spice mag} {
        file link -symbolic [file join $library $part] [file join $real libs.ref sky130_fd_sc_hd $part]
    }
    file copy [file join [file dirname $::casesFolder] kit_garbled_value.lib] \
        [file join $library lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    return $folder
}

test command-10.8 {a garbled kit header fails before the library is removed} -setup {
    set project [project_copy command_header]
    set kit [garbled_kit $project]
} -body {
    run_input $project PDK_ROOT=$kit lib {*}$lib1
} -cleanup {
    file delete -force $project
} -match glob -result {1 {{bulic: PROJECT/kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib line * slew_derate_from_library *}} 1}

test command-10.9 {a description with the wrong well fails before the library is removed} -setup {
    set project [project_copy command_description]
    set path [file join $project cells lpflow_isobufsrc_1.tcl]
    write_text $path [string map [list "VNB  \{pg_type pwell" "VNB  \{pg_type nwell"] [read_text $path]]
} -body {
    run_input $project {} lib {*}$lib1
} -cleanup {
    file delete -force $project
} -result {1 {{bulic: cell lpflow_isobufsrc_1: lpflow_isobufsrc_1.tcl pg_pin VNB has pg_type nwell, but as the related_bias_pin of ground VGND it must be pwell}} 1}

test command-10.10 {ngspice missing from PATH fails before the library is removed} -setup {
    set project [project_copy command_path]
    file mkdir [file join $project empty]
} -body {
    run_input $project PATH=[file join $project empty] lib {*}$lib1
} -cleanup {
    file delete -force $project
} -result {1 {{bulic: ngspice is not on PATH}} 1}

test command-10.11 {a read-only cache folder fails before the library is removed} -setup {
    set project [project_copy command_cache_first]
    set cache [file join $project build cache]
    file mkdir $cache
    exec chmod 555 $cache
} -body {
    run_input $project {} lib {*}$lib1
} -cleanup {
    exec chmod -R u+w $project
    file delete -force $project
} -result {1 {{bulic: build folder PROJECT/build/cache is not writable}} 1}

test command-10.12 {a set that names a variant twice fails lib before the library is removed} -setup {
    set project [project_copy command_twice]
    file copy -force [file join $casesFolder variant_twice.tcl] [file join $project cells sets.tcl]
} -body {
    run_input $project {} lib --set twice
} -cleanup {
    file delete -force $project
} -result {1 {{bulic: cell set twice group kit names variant plain twice}} 1}

test command-10.13 {magic missing from PATH fails an extracted build before its library is removed} -setup {
    set project [project_copy command_magic]
    set library [file join $project build lib extracted tt_025C_1v80 bulic_tt_025C_1v80.lib]
    write_text $library "library (stale) { }\n"
} -body {
    list {*}[lrange [run_input $project PATH=$standin \
        lib {*}[dict replace $lib1 --variant extracted]] 0 1] [file exists $library]
} -cleanup {
    file delete -force $project
} -result {1 {{bulic: magic is not on PATH, so no extracted netlist can be made}} 1}

test command-11.1 {point on an empty record fails in one line} -setup {
    set project [project_copy command_point]
    set record [file join $project build lib plain tt_025C_1v80 bulic_tt_025C_1v80.record]
    write_text $record ""
} -body {
    lassign [run_bulic $project point --corner tt_025C_1v80 --variant plain] exit output errors
    list $exit $output [string map [list $project PROJECT] $errors]
} -cleanup {
    file delete -force $project
} -result {1 {} {bulic: record PROJECT/build/lib/plain/tt_025C_1v80/bulic_tt_025C_1v80.record holds no cell, so it has no figures to show}}

test command-12.1 {budget fails on a bad option or set before it removes its cache or a library} -setup {
    set project [sets_project command_budget]
    set library [file join $project build lib plain tt_025C_1v80_lh bulic_tt_025C_1v80_lh.lib]
    write_text $library "library (stale) { }\n"
    set marker [file join $project build budget-cache marker]
    write_text $marker "cache of an earlier budget\n"
} -body {
    set results {}
    foreach arguments {{--jobs 0} {--jobs 2x} {--jobs 2 --jobs 3} {--set {}} {--sets ci} {--set nokit_set}} {
        lappend results [lrange [run_input $project {} budget {*}$arguments] 0 1] \
            [file exists $library] [file exists $marker]
    }
    set results
} -cleanup {
    file delete -force $project
} -result {{1 {{bulic: budget --jobs '0' is not a positive decimal worker count}}} 1 1\
    {1 {{bulic: budget --jobs '2x' is not a positive decimal worker count}}} 1 1\
    {1 {{bulic: budget is given --jobs twice}}} 1 1\
    {1 {{bulic: budget needs a value of --set}}} 1 1\
    {1 {{bulic: budget takes --set and --jobs, not --sets}}} 1 1\
    {1 {{bulic: no cell set named nokit_set}}} 1 1}

file delete -force $standin
cleanupTests
