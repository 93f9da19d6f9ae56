# ---------------------------------------------------------------------------
# map.test : bulic check map on the committed samples
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set samples [file join [bulic::root] samples plain]
set work [file join [bulic::root] build check map]
set prefix [bulic::cells::subckt ""]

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

# The sample of CORNER without the cell groups of DROPPED
proc sample_text {corner {dropped {}}} {
    set text [read_text [file join $::samples bulic_$corner.lib]]
    foreach name $dropped {
        set start [string first "\n    cell (\"$::prefix$name\")" $text]
        if {$start < 0} {
            error "the $corner sample has no cell $name"
        }
        set end [string first "\n    \}\n" $text $start]
        set text [string replace $text $start [expr {$end + 5}]]
    }
    return $text
}

# The check reads its libraries from a folder of the test
set project [file join [temporaryDirectory] map_libraries]
rename bulic::liberty::path saved_path
proc bulic::liberty::path {corner variant} {
    return [file join $::project $variant $corner bulic_$corner.lib]
}

# The tt sample less DROPPED as the tt library of both variants
proc tt_libraries {{dropped {}}} {
    file delete -force $::project
    foreach variant {plain extracted} {
        write_text [bulic::liberty::path tt_025C_1v80 $variant] [sample_text tt_025C_1v80 $dropped]
    }
}

# Verdict and reasons of every library of a check at tt, and its exit value
proc check_tt {args} {
    set status [bulic::map::check --corner tt_025C_1v80 {*}$args]
    set results [lmap variant {plain extracted} {
        set job [lindex [bulic::map::jobs ci tt_025C_1v80] [expr {$variant eq "extracted"}]]
        set result [bulic::map::run $job [bulic::map::tools]]
        list $variant [bulic::map::Verdict $result] [dict get $result reasons]
    }]
    return [list $status $results]
}

# A job of the sample of CORNER, planned for the cells of GROUP_CELLS
proc sample_job {corner group_cells} {
    set path [file join $::samples bulic_$corner.lib]
    set facts [bulic::tables::corner $corner $group_cells]
    dict merge [dict create corner $corner variant plain path $path \
        inverter [bulic::map::inverter [dict get $facts kit_corner] [dict get $facts libfile]]] \
        [bulic::map::plan [bulic::report::library $path] $group_cells]
}

set kit_cells {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_4 lpflow_inputiso1n_1 lpflow_clkbufkapwr_2}
set lh_cells {lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1}

# ---------------------------------------------------------------------------
# Isolation cells (design review finding 3)
# ---------------------------------------------------------------------------

test map-isolation-1 {a library with both isolation cells passes, each placed once by ABC} -body {
    tt_libraries
    set result [bulic::map::run [sample_job tt_025C_1v80 $kit_cells] [bulic::map::tools]]
    list [bulic::map::Verdict $result] [dict get $result cells] [dict get $result inverters] \
        [lindex [check_tt] 0]
} -result {pass {lpflow_inputiso1n_1 1 lpflow_isobufsrc_1 1 lpflow_clkbufkapwr_2 1 lpflow_lsbuf_lh_isowell_4 1} 0 0}

test map-isolation-2 {a library missing lpflow_isobufsrc_1 fails, naming it} -body {
    tt_libraries lpflow_isobufsrc_1
    lassign [check_tt] status results
    list $status [lmap row $results {lrange $row 0 1}] [lindex $results 0 2 0]
} -result {1 {{plain FAIL} {extracted FAIL}} {the library lacks lpflow_isobufsrc_1, which its group holds}}

test map-isolation-3 {a library missing lpflow_inputiso1n_1 fails, naming it} -body {
    tt_libraries lpflow_inputiso1n_1
    lassign [check_tt] status results
    list $status [lmap row $results {lrange $row 0 1}] [lindex $results 0 2 0]
} -result {1 {{plain FAIL} {extracted FAIL}} {the library lacks lpflow_inputiso1n_1, which its group holds}}

test map-isolation-4 {a library holding no isolation cell instances its shifters and gives ABC nothing} -body {
    set result [bulic::map::run [sample_job tt_025C_1v80_lh $lh_cells] [bulic::map::tools]]
    list [bulic::map::Verdict $result] [dict get $result abc] [dict get $result cells] \
        [regexp -line {^abc } [read_text [file join $::work plain tt_025C_1v80_lh map.ys]]]
} -result {pass 0 {lpflow_lsbuf_lh_hl_isowell_tap_1 1 lpflow_lsbuf_lh_isowell_4 1} 0}

test map-isolation-5 {ABC refuses a library of one isolation cell, and the library fails} -body {
    set result [bulic::map::run [sample_job ss_100C_1v60 lpflow_isobufsrc_1] [bulic::map::tools]]
    list [bulic::map::Verdict $result] [dict get $result reasons]
} -result {FAIL {{Yosys exited with status 1: Library with only 1 cell classes cannot be used.; ERROR: ABC script did not complete successfully}}}

# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------

proc plan_of {corner group_cells} {
    set plan [bulic::map::plan [bulic::report::library [file join $::samples bulic_$corner.lib]] $group_cells]
    dict remove $plan held
}

test map-plan-1 {each library instances the cells it holds and requires the isolation cells it holds} -body {
    list [plan_of tt_025C_1v80 $kit_cells] [plan_of tt_025C_1v80_hl lpflow_lsbuf_lh_hl_isowell_tap_1] \
        [plan_of ss_100C_1v60 lpflow_isobufsrc_1]
} -result {{instanced {lpflow_lsbuf_lh_isowell_4 lpflow_clkbufkapwr_2} required {lpflow_isobufsrc_1 lpflow_inputiso1n_1} lacking {} abc 1}\
    {instanced lpflow_lsbuf_lh_hl_isowell_tap_1 required {} lacking {} abc 0}\
    {instanced {} required lpflow_isobufsrc_1 lacking {} abc 1}}

test map-plan-2 {a cell of the group that the library lacks is named, shifter or isolation cell} -body {
    dict get [plan_of tt_025C_1v80_hl $lh_cells] lacking
} -result lpflow_lsbuf_lh_isowell_4

test map-plan-3 {the script defines a macro for each instanced cell and runs ABC on both Liberty files} -body {
    set job [sample_job tt_025C_1v80 $kit_cells]
    set lines [split [string trim [bulic::map::script $job netlist.blif]] \n]
    list [lindex $lines 2] [lindex $lines 4]
} -result [list "read_verilog -DLPFLOW_LSBUF_LH_ISOWELL_4 -DLPFLOW_CLKBUFKAPWR_2 -DISOLATION\
    \"[file join [bulic::root] designs map.v]\""\
    "abc -liberty \"[file join $samples bulic_tt_025C_1v80.lib]\"\
    -liberty \"[file join $::work kit tt_025C_1v80 ${prefix}inv_1.lib]\""]

# ---------------------------------------------------------------------------
# Kit inverter
# ---------------------------------------------------------------------------

test map-inverter-1 {the inverter file holds the kit header and inv_1 alone, as the kit writes them} -body {
    set kit [bulic::kit::libfile $bulic::cells::kit tt_025C_1v80]
    set path [bulic::map::inverter tt_025C_1v80 $kit]
    set index [bulic::kit::CellIndex $path]
    set text [read_text $path]
    set kit_text [bulic::kit::Text $kit]
    set start [dict get [bulic::kit::CellIndex $kit] ${prefix}inv_1]
    set cell [string range $kit_text $start [bulic::kit::BlockEnd $kit $kit_text $start]]
    list [dict keys $index] [expr {[string first $cell $text] == [dict get $index ${prefix}inv_1]}] \
        [string match "library (\"${prefix}tt_025C_1v80\") \{*" $text] [string range $text end-3 end]
} -result [list [list ${prefix}inv_1] 1 1 "\}\n\}\n"]

test map-inverter-2 {a kit library without inv_1 fails} -body {
    set path [file join [bulic::root] tests cases kit_small.lib]
    failure {bulic::map::inverter tt_025C_1v00 $path}
} -result [list BULIC "kit library [file join [bulic::root] tests cases kit_small.lib] has no cell ${prefix}inv_1"]

# ---------------------------------------------------------------------------
# Counting
# ---------------------------------------------------------------------------

proc counted {pairs} {
    set counts {}
    foreach {name count} $pairs {
        dict set counts $::prefix$name $count
    }
    bulic::map::judge [sample_job tt_025C_1v80 $::kit_cells] $counts
}

set instances {lpflow_lsbuf_lh_isowell_4 1 lpflow_clkbufkapwr_2 1}

test map-count-1 {inv_1 is counted apart, and each BULIC cell by its own count, in both orders} -body {
    list [counted [list lpflow_isobufsrc_1 2 inv_1 3 lpflow_inputiso1n_1 1 {*}$instances]] \
        [counted [list inv_1 1 lpflow_inputiso1n_1 2 lpflow_isobufsrc_1 1 {*}$instances]]
} -result {{{lpflow_isobufsrc_1 2 lpflow_inputiso1n_1 1 lpflow_lsbuf_lh_isowell_4 1 lpflow_clkbufkapwr_2 1} 3 {}}\
    {{lpflow_inputiso1n_1 2 lpflow_isobufsrc_1 1 lpflow_lsbuf_lh_isowell_4 1 lpflow_clkbufkapwr_2 1} 1 {}}}

test map-count-2 {an isolation cell that ABC did not place fails, whichever of the two it is} -body {
    list [lindex [counted [list lpflow_isobufsrc_1 2 inv_1 1 {*}$instances]] 2] \
        [lindex [counted [list lpflow_inputiso1n_1 2 inv_1 1 {*}$instances]] 2]
} -result {{{ABC placed no lpflow_inputiso1n_1}} {{ABC placed no lpflow_isobufsrc_1}}}

test map-count-3 {inverters alone never stand in for an isolation cell} -body {
    lindex [counted [list inv_1 4 {*}$instances]] 2
} -result {{ABC placed no lpflow_isobufsrc_1} {ABC placed no lpflow_inputiso1n_1}}

test map-count-4 {a lost instance, a kit cell other than inv_1 or an unmapped gate fails} -body {
    lindex [counted {lpflow_isobufsrc_1 1 lpflow_inputiso1n_1 1 lpflow_clkbufkapwr_2 1 nand2_1 1}] 2
} -result [list "the netlist holds ${prefix}nand2_1, which is no cell of the library"\
    "the instance of lpflow_lsbuf_lh_isowell_4 is gone"]

test map-count-5 {a Yosys gate left in the netlist fails} -body {
    set counts [dict create {$_AND_} 1]
    foreach name {lpflow_isobufsrc_1 lpflow_inputiso1n_1 lpflow_lsbuf_lh_isowell_4 lpflow_clkbufkapwr_2} {
        dict set counts $prefix$name 1
    }
    lindex [bulic::map::judge [sample_job tt_025C_1v80 $kit_cells] $counts] 2
} -result {{the netlist holds $_AND_, which is no cell of the library}}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

proc blif {name lines} {
    makeFile [join $lines \n] $name
}

set blif_head {"# Generated by Yosys" "" ".model map" ".inputs a b c" ".outputs y z"}

test map-netlist-1 {cells are counted by type, connections and comments are read and not counted} -body {
    bulic::map::netlist [blif map_good.blif [concat $blif_head {
        ".subckt sky130_fd_sc_hd__lpflow_isobufsrc_1 A=a SLEEP=b X=n1"
        ".subckt sky130_fd_sc_hd__inv_1 A=n1 Y=y"
        ".subckt sky130_fd_sc_hd__lpflow_isobufsrc_1 A=a SLEEP=c X=z"
        ".conn a y2"
        ".end"}]]
} -result {sky130_fd_sc_hd__lpflow_isobufsrc_1 2 sky130_fd_sc_hd__inv_1 1}

test map-netlist-2 {logic left as .names, an unknown line or a garbled cell line fails, naming the line} -body {
    list [failure {bulic::map::netlist [blif map_names.blif [concat $blif_head {".names a b y" "11 1" ".end"}]]}] \
        [failure {bulic::map::netlist [blif map_latch.blif [concat $blif_head {".latch a y re clk 0" ".end"}]]}] \
        [failure {bulic::map::netlist [blif map_pins.blif [concat $blif_head {".subckt sky130_fd_sc_hd__inv_1 A Y=y" ".end"}]]}]
} -result [list [list BULIC "[file join [temporaryDirectory] map_names.blif] line 6 holds logic that ABC left unmapped: .names a b y"] \
    [list BULIC "[file join [temporaryDirectory] map_latch.blif] line 6 is not read: .latch a y re clk 0"] \
    [list BULIC "[file join [temporaryDirectory] map_pins.blif] line 6 is no cell with its pins: .subckt sky130_fd_sc_hd__inv_1 A Y=y"]]

test map-netlist-3 {a cut netlist, a second model, a line before the model or a missing file fails} -body {
    list [failure {bulic::map::netlist [blif map_cut.blif [lrange $blif_head 0 end]]}] \
        [failure {bulic::map::netlist [blif map_two.blif [concat $blif_head {".end" ".model other" ".end"}]]}] \
        [failure {bulic::map::netlist [blif map_early.blif {".inputs a" ".model map" ".end"}]}] \
        [failure {bulic::map::netlist [file join [temporaryDirectory] map_absent.blif]}]
} -result [list [list BULIC "[file join [temporaryDirectory] map_cut.blif] ends before .end"] \
    [list BULIC "[file join [temporaryDirectory] map_two.blif] line 7 is out of place: .model other"] \
    [list BULIC "[file join [temporaryDirectory] map_early.blif] line 1 is out of place: .inputs a"] \
    [list BULIC "Yosys wrote no netlist [file join [temporaryDirectory] map_absent.blif]"]]

# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------

# A stand-in for Yosys that runs BODY, a shell script, in a folder put
# first on PATH. $netlist holds the path of the netlist that the script
# asks for.
proc standin {body} {
    set folder [file join [temporaryDirectory] map_standin]
    file delete -force $folder
    set path [write_text [file join $folder yosys] [join [list "#!/bin/sh" \
        {netlist=$(sed -n 's/^write_blif .* "\(.*\)"$/\1/p' "$5")} $body] \n]\n]
    file attributes $path -permissions 0755
    return $folder
}

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

test map-yosys-1 {without yosys on PATH the command fails before any library is read} -body {
    file delete -force $project
    set empty [file join [temporaryDirectory] map_no_tools]
    file mkdir $empty
    with_path $empty {failure {bulic::map::check --corner tt_025C_1v80}}
} -result {BULIC {yosys is not on PATH, so no library can be mapped}}

test map-yosys-2 {bin/bulic without yosys on PATH exits 1 with the reason} -body {
    set empty [file join [temporaryDirectory] map_no_tools]
    file mkdir $empty
    set status [catch {exec env PATH=$empty [info nameofexecutable] [file join [bulic::root] bin bulic] \
        check map 2>@1} output]
    list $status [lindex [split [string trim $output] \n] 0]
} -result {1 {bulic: yosys is not on PATH, so no library can be mapped}}

test map-yosys-3 {a garbled netlist from a Yosys that exits 0 fails the library} -body {
    tt_libraries
    set folder [standin {printf '.model map\n%%garbled\n.end\n' > "$netlist"}]
    with_path $folder:$::env(PATH) {check_tt}
} -result [list 1 [list \
    [list plain FAIL [list "[file join $::work plain tt_025C_1v80 map.blif] line 2 is not read: %garbled"]] \
    [list extracted FAIL [list "[file join $::work extracted tt_025C_1v80 map.blif] line 2 is not read: %garbled"]]]]

test map-yosys-4 {a warning fails the library though Yosys exits 0 with a good netlist} -body {
    tt_libraries
    set folder [standin {
        printf '.model map\n.subckt sky130_fd_sc_hd__lpflow_isobufsrc_1 A=a SLEEP=b X=y\n.subckt sky130_fd_sc_hd__lpflow_inputiso1n_1 A=a SLEEP_B=c X=z\n.subckt sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 A=l X=h\n.subckt sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A=k X=o\n.end\n' > "$netlist"
        echo "Warning: ABC: Merged scl conversion failed, using liberty format"
    }]
    with_path $folder:$::env(PATH) {lindex [check_tt] 1 0}
} -result {plain FAIL {{Yosys printed under -q: Warning: ABC: Merged scl conversion failed, using liberty format}}}

test map-yosys-5 {a Yosys error and a Yosys that stops writing fail the library} -body {
    tt_libraries
    set error [standin {echo "ERROR: ABC script did not complete successfully"; exit 1}]
    set first [with_path $error:$::env(PATH) {lindex [check_tt] 1 0}]
    set silent [standin {exit 0}]
    list $first [with_path $silent:$::env(PATH) {lindex [check_tt] 1 0}]
} -result [list {plain FAIL {{Yosys exited with status 1: ERROR: ABC script did not complete successfully}}} \
    [list plain FAIL [list "Yosys wrote no netlist [file join $::work plain tt_025C_1v80 map.blif]"]]]

test map-yosys-6 {Yosys keeps its library cache in the run's own folder, and TMPDIR is left as it was} -body {
    tt_libraries
    set saved [array get ::env TMPDIR]
    set ::env(TMPDIR) [file join [temporaryDirectory] map_elsewhere]
    try {
        bulic::map::run [sample_job tt_025C_1v80 $kit_cells] [bulic::map::tools]
        list [expr {[glob -nocomplain -directory [file join $::work plain tt_025C_1v80 tmp] \
            yosys-liberty-scl-cache*] ne {}}] $::env(TMPDIR)
    } finally {
        unset ::env(TMPDIR)
        array set ::env $saved
    }
} -result [list 1 [file join [temporaryDirectory] map_elsewhere]]

test map-yosys-7 {the reason names a time-out, an exit with warnings alone, and every printed line} -body {
    set exited {-errorcode {CHILDSTATUS 4242 1}}
    list [bulic::map::Outcome 1 "" {-errorcode {CHILDSTATUS 4242 124}}] \
        [bulic::map::Outcome 1 "Warning: one\nchild process exited abnormally" $exited] \
        [bulic::map::Outcome 0 "Warning: one\nWarning: two\n\nWarning: three\n" {}] \
        [bulic::map::Outcome 0 "\n" {}]
} -result {{Yosys did not finish within 300 s} {Yosys exited with status 1: Warning: one}\
    {Yosys printed under -q: Warning: one, and 2 lines more} {}}

# ---------------------------------------------------------------------------
# Command and report
# ---------------------------------------------------------------------------

test map-command-1 {an unknown or repeated option, or a corner named twice, fails} -body {
    list [failure {bulic::map::check --cells lpflow_isobufsrc_1}] [failure {bulic::map::check --set ci --set ci}] \
        [failure {bulic::map::check --corner {tt_025C_1v80 tt_025C_1v80}}]
} -result {{BULIC {check map takes --set, --corner and --report, not --cells}}\
    {BULIC {check map is given --set twice}}\
    {BULIC {check map: --corner names tt_025C_1v80 twice}}}

test map-command-2 {a missing library fails before Yosys runs, and leaves no report} -body {
    file delete -force $project
    set report [write_text [file join [temporaryDirectory] map_report.md] "old\n"]
    list [failure {bulic::map::check --corner tt_025C_1v80 --report $report}] [file exists $report]
} -result [list [list BULIC "library [file join $project plain tt_025C_1v80 bulic_tt_025C_1v80.lib] does not exist,\
    so tt_025C_1v80 plain cannot be checked"] 0]

test map-command-3 {a garbled library fails before Yosys runs} -body {
    tt_libraries
    set path [bulic::liberty::path tt_025C_1v80 extracted]
    write_text $path [string map {{cell_leakage_power : } {cell_leakage_power : x}} [read_text $path]]
    failure {bulic::map::check --corner tt_025C_1v80}
} -match glob -result [list BULIC "[file join $project extracted tt_025C_1v80 bulic_tt_025C_1v80.lib] line *"]

test map-command-4 {the report names its command and commit and gives a row for every library} -body {
    tt_libraries
    set report [file join [temporaryDirectory] map_report.md]
    bulic::map::check --corner tt_025C_1v80 --report $report
    set text [read_text $report]
    list [regexp -line "^Generated by `bin/bulic check map --corner tt_025C_1v80 --report \\S+` at commit [bulic::commit] on set ci\\. Do not edit\\.\$" $text] \
        [regexp -all -line {^\| bulic_tt_025C_1v80\.lib \((plain|extracted)\) \|.*\| pass \|$} $text] \
        [file exists $report.tmp]
} -result {1 2 0}

test map-command-5 {the closing line counts libraries and failures} -body {
    bulic::map::summary [list \
        [dict create corner a variant plain instanced {} abc 1 cells {} inverters 0 reasons {}] \
        [dict create corner b variant plain instanced {} abc 1 cells {} inverters 0 reasons {lost}]]
} -result [list "pass  a plain: none; inv_1 0 (ABC maps the isolation logic)\nFAIL  b plain: none; inv_1 0\
    (ABC maps the isolation logic)\n      lost\nbulic check map: 2 libraries, 1 failed" 1]

rename bulic::liberty::path {}
rename saved_path bulic::liberty::path
foreach name {map_libraries map_standin map_no_tools map_report.md} {
    file delete -force [file join [temporaryDirectory] $name]
}

cleanupTests
