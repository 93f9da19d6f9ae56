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
        [file join $project bin bulic] lib --cells lpflow_isobufsrc_1]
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

cleanupTests
