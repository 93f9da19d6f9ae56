# ---------------------------------------------------------------------------
# map.tcl : Yosys mapping of a small design onto each library
# ---------------------------------------------------------------------------

namespace eval bulic::map {
    # cells that the design instances by name, each under a macro of its
    # name in capitals
    variable instanced {lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1
                        lpflow_clkbufkapwr_2}

    # Isolation cells that ABC must place when the library holds them.
    # lpflow_isobufsrc_8 has the function of lpflow_isobufsrc_1, so it is
    # counted when ABC picks it but never required.
    variable isolation {lpflow_isobufsrc_1 lpflow_inputiso1n_1}

    # the kit cell that ABC reads beside every library
    variable inverter inv_1

    # seconds before a Yosys run is stopped
    variable limit 300

    variable design [file join [bulic::root] designs map.v]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# bin/bulic check map [--set NAME] [--corner CORNERS] [--report FILE].
# Returns 1 when a library fails. The report is removed first, so that a
# run that stops on its inputs leaves none behind.
proc bulic::map::check {args} {
    set options [bulic::inputs::options "check map" $args {set ci corner {} report {}} {set report}]
    set names [lsort [dict get $options corner]]
    foreach name $names next [lrange $names 1 end] {
        if {$name eq $next} {
            bulic::fail "check map: --corner names $name twice"
        }
    }
    set report [dict get $options report]
    if {$report ne ""} {
        file delete -- $report
    }

    set tools [tools]
    set jobs [jobs [dict get $options set] [dict get $options corner]]
    set results [lmap job $jobs {run $job $tools}]
    lassign [summary $results] text failed
    puts $text
    if {$report ne ""} {
        bulic::write $report [report_text $results [Command $options] [bulic::commit] \
            [dict get $options set]]
    }
    return [expr {$failed > 0}]
}

proc bulic::map::Command {options} {
    return [bulic::inputs::check_command map $options {corner report}]
}

# Yosys and timeout, looked up on PATH at every call. auto_execok is not
# used, because it keeps its answers after PATH changes.
proc bulic::map::tools {} {
    set directories [expr {[info exists ::env(PATH)] ? [split $::env(PATH) :] : {}}]
    set tools {}
    foreach name {yosys timeout} {
        foreach directory $directories {
            set path [file join $directory $name]
            if {$directory ne "" && [file isfile $path] && [file executable $path]} {
                dict set tools $name $path
                break
            }
        }
        if {![dict exists $tools $name]} {
            bulic::fail "$name is not on PATH, so no library can be mapped"
        }
    }
    return $tools
}

proc bulic::map::Folder {} {
    return [file join [bulic::root] build check map]
}

# ---------------------------------------------------------------------------
# Libraries and plans
# ---------------------------------------------------------------------------

# One job per library that set SET_NAME builds at CORNERS. Every library is
# there and read, and every kit inverter written, before Yosys runs.
proc bulic::map::jobs {set_name corners} {
    set jobs {}
    foreach entry [bulic::inputs::built_libraries $set_name $corners {}] {
        lassign $entry corner_name variant path group_cells
        set library [bulic::report::library $path]
        set corner [bulic::tables::corner $corner_name $group_cells]
        set job [dict create corner $corner_name variant $variant path $path \
            inverter [inverter [dict get $corner kit_corner] [dict get $corner libfile]]]
        lappend jobs [dict merge $job [plan $library $group_cells]]
    }
    return $jobs
}

# What the design does with LIBRARY: the cells it instances by name, the
# isolation cells that ABC must place, and the cells of GROUP_CELLS that
# the library lacks. ABC runs only when the library holds an isolation
# cell, because the design has nothing else for it to map.
proc bulic::map::plan {library group_cells} {
    variable instanced
    variable isolation
    set held [dict get $library cells]
    set plan [dict create held $held instanced {} required {} lacking {} abc 0]
    foreach name $instanced {
        if {$name in $held} {
            dict lappend plan instanced $name
        }
    }
    foreach name $isolation {
        if {$name in $held} {
            dict lappend plan required $name
        }
    }
    foreach name $group_cells {
        if {$name ni $held} {
            dict lappend plan lacking $name
        }
    }
    foreach name $held {
        if {[dict get $library facts $name isolation]} {
            dict set plan abc 1
        }
    }
    return $plan
}

# The kit's inverter alone under the header of the kit library LIBFILE,
# written under build/ for KIT_CORNER, so that ABC is never offered the
# kit's other cells
proc bulic::map::inverter {kit_corner libfile} {
    variable inverter
    set name [bulic::cells::subckt $inverter]
    set index [bulic::kit::CellIndex $libfile]
    if {![dict exists $index $name]} {
        bulic::fail "kit library $libfile has no cell $name"
    }
    set text [bulic::kit::Text $libfile]
    set first [tcl::mathfunc::min {*}[dict values $index]]
    set start [dict get $index $name]
    set end [bulic::kit::BlockEnd $libfile $text $start]
    set path [file join [Folder] kit $kit_corner $name.lib]
    bulic::write $path "[string range $text 0 $first-1][string range $text $start $end]\n\}\n"
    return $path
}

# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------

# Yosys script of JOB, writing its netlist to NETLIST
proc bulic::map::script {job netlist} {
    variable design
    set defines [lmap name [dict get $job instanced] {string cat -D [string toupper $name]}]
    if {[dict get $job abc]} {
        lappend defines -DISOLATION
    }
    set library "\"[dict get $job path]\""
    set inverter "\"[dict get $job inverter]\""
    set lines [list "read_liberty -lib $library" "read_liberty -lib $inverter" \
        "read_verilog [join $defines] \"$design\"" "synth -top map"]
    if {[dict get $job abc]} {
        lappend lines "abc -liberty $library -liberty $inverter"
    }
    lappend lines "opt_clean" "write_blif -icells -impltf -conn \"$netlist\""
    return "[join $lines \n]\n"
}

# Yosys on JOB in a folder of its own. Returns the job with the counts of
# its netlist and the reasons it fails.
proc bulic::map::run {job tools} {
    variable limit
    set folder [file join [Folder] [dict get $job variant] [dict get $job corner]]
    set temporary [file join $folder tmp]
    file delete -force -- $folder
    file mkdir $temporary
    set netlist [file join $folder map.blif]
    set script [file join $folder map.ys]
    bulic::write $script [script $job $netlist]

    # Yosys keeps ABC's reading of each Liberty file in TMPDIR, keyed by the
    # paths and a modification time in whole seconds, so a library rewritten
    # within a second would be mapped from its old text. Every run therefore
    # gets an empty TMPDIR of its own.
    # Started from the bench with no TERM in its environment, as under
    # env -i in CI, yosys-abc waits for ever on its first command, so the
    # run names a terminal type.
    set saved [array get ::env]
    set ::env(TMPDIR) $temporary
    set ::env(TERM) xterm
    set status [catch {exec [dict get $tools timeout] $limit [dict get $tools yosys] -q \
        -l [file join $folder yosys.log] -s $script 2>@1} output options]
    foreach name {TMPDIR TERM} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved

    set reasons [lmap name [dict get $job lacking] {string cat "the library lacks $name, which its group holds"}]
    set reason [Outcome $status $output $options]
    if {$reason eq "" && [catch {netlist $netlist} counts]} {
        set reason $counts
    }
    if {$reason ne ""} {
        lappend reasons $reason
        return [dict merge $job [dict create cells {} inverters 0 reasons $reasons]]
    }
    lassign [judge $job $counts] cells inverters judged
    return [dict merge $job [dict create cells $cells inverters $inverters \
        reasons [concat $reasons $judged]]]
}

# Reason that a Yosys run failed, or nothing. Under -q Yosys prints only
# warnings and errors, so any printed line fails the run.
proc bulic::map::Outcome {status output options} {
    variable limit
    set lines [lmap line [split $output \n] {
        if {[string trim $line] eq "" || $line eq "child process exited abnormally"} continue
        string trim $line
    }]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "Yosys did not run: $output"
        }
        if {[lindex $code 2] == 124} {
            return "Yosys did not finish within $limit s"
        }
        set shown [lsearch -all -inline -not -glob $lines Warning:*]
        if {$shown eq {}} {
            set shown $lines
        }
        if {[llength $shown] > 1} {
            set shown [list [lindex $shown 0] [lindex $shown end]]
        }
        return "Yosys exited with status [lindex $code 2]: [join $shown {; }]"
    }
    if {[llength $lines] == 1} {
        return "Yosys printed under -q: [lindex $lines 0]"
    }
    if {$lines ne {}} {
        return "Yosys printed under -q: [lindex $lines 0], and [expr {[llength $lines] - 1}] lines more"
    }
    return ""
}

# ---------------------------------------------------------------------------
# Netlist and verdict
# ---------------------------------------------------------------------------

# Count of each cell type in a netlist of one model that write_blif -icells
# -impltf -conn wrote. Any other kind of line fails, and so does logic left
# as .names, which no library cell carries.
proc bulic::map::netlist {path} {
    if {![file isfile $path]} {
        bulic::fail "Yosys wrote no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set counts {}
    set state start
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set kind [lindex $words 0]
        set where "$path line $number"
        if {$state eq "end" || ($state eq "start") != ($kind eq ".model")} {
            bulic::fail "$where is out of place: $line"
        }
        switch -- $kind {
            .model {
                if {[llength $words] != 2} {
                    bulic::fail "$where is no model line: $line"
                }
                set state body
            }
            .inputs - .outputs {}
            .conn {
                if {[llength $words] != 3} {
                    bulic::fail "$where is no connection of two nets: $line"
                }
            }
            .subckt {
                if {[llength $words] < 3 || [lsearch -not -regexp [lrange $words 2 end] {^[^=]+=[^=]+$}] >= 0} {
                    bulic::fail "$where is no cell with its pins: $line"
                }
                dict incr counts [lindex $words 1]
            }
            .names {
                bulic::fail "$where holds logic that ABC left unmapped: $line"
            }
            .end {
                set state end
            }
            default {
                bulic::fail "$where is not read: $line"
            }
        }
    }
    if {$state ne "end"} {
        bulic::fail "$path ends before .end"
    }
    return $counts
}

# BULIC cells of COUNTS (cell type -> count) by name, the count of the
# kit's inverter, and the reasons that JOB fails: a cell that is neither
# the library's nor the inverter, an instance that is gone, or an isolation
# cell that ABC did not place
proc bulic::map::judge {job counts} {
    variable inverter
    set prefix [bulic::cells::subckt ""]
    set cells {}
    set inverters 0
    set reasons {}
    dict for {type count} $counts {
        set name [expr {[string match $prefix* $type] ? [string range $type [string length $prefix] end] : $type}]
        if {$name eq $inverter} {
            set inverters $count
        } elseif {$name in [dict get $job held]} {
            dict set cells $name $count
        } else {
            lappend reasons "the netlist holds $type, which is no cell of the library"
        }
    }
    foreach name [dict get $job instanced] {
        if {![dict exists $cells $name]} {
            lappend reasons "the instance of $name is gone"
        }
    }
    foreach name [dict get $job required] {
        if {![dict exists $cells $name]} {
            lappend reasons "ABC placed no $name"
        }
    }
    return [list $cells $inverters $reasons]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

proc bulic::map::Verdict {result} {
    return [expr {[dict get $result reasons] eq {} ? "pass" : "FAIL"}]
}

proc bulic::map::Cells {result} {
    set counts [dict get $result cells]
    if {$counts eq {}} {
        return "none"
    }
    return [join [lmap {name count} $counts {string cat "$name $count"}] {, }]
}

proc bulic::map::Design {result} {
    set parts {}
    if {[dict get $result instanced] ne {}} {
        lappend parts "instances [join [dict get $result instanced] {, }]"
    }
    lappend parts [expr {[dict get $result abc] ? "ABC maps the isolation logic"
                                               : "no isolation logic, because the library holds no isolation cell"}]
    return [join $parts {, }]
}

proc bulic::map::line {result} {
    variable inverter
    set text [format "%-4s  %s %s: %s; %s %d" [Verdict $result] [dict get $result corner] \
        [dict get $result variant] [Cells $result] $inverter [dict get $result inverters]]
    append text " ([Design $result])"
    foreach reason [dict get $result reasons] {
        append text "\n      $reason"
    }
    return $text
}

# Every library's line and the closing line. Returns the text and the
# count of failed libraries.
proc bulic::map::summary {results} {
    set lines [lmap result $results {line $result}]
    set failed [llength [lsearch -all -exact [lmap result $results {Verdict $result}] FAIL]]
    lappend lines "bulic check map: [llength $results] libraries, $failed failed"
    return [list [join $lines \n] $failed]
}

proc bulic::map::report_text {results command commit set_name} {
    variable inverter
    set lines {}
    lappend lines "# Mapping check" ""
    lappend lines "Generated by `$command` at commit $commit on set $set_name. Do not edit." ""
    lappend lines "Yosys reads each library with the kit's $inverter of the same kit corner as a second\
        Liberty and synthesises designs/map.v. The design instances by name the level shifters and\
        lpflow_clkbufkapwr_2 that the library holds, and ABC maps its isolation logic\
        (X = A & !SLEEP and X = A | !SLEEP_B) when the library holds an isolation cell. A library\
        passes when it holds every cell of its group, every instance is in the netlist, ABC places\
        each of lpflow_isobufsrc_1 and lpflow_inputiso1n_1 that the library holds at least once, and\
        Yosys prints nothing under -q. The $inverter cells are counted apart and never as BULIC cells.\
        ABC refuses a Liberty file that holds fewer than three functions, so a library of one\
        isolation cell alone cannot be mapped and fails."
    lappend lines "" "The table below gives each library with what the design does on it, the BULIC cells\
        of the mapped netlist with their counts, and the verdict."
    lappend lines "" "| Library | Design | Cells used | $inverter | Verdict |" "|---|---|---|---|---|"
    foreach result $results {
        set verdict [Verdict $result]
        if {[dict get $result reasons] ne {}} {
            append verdict " ([string map {| /} [join [dict get $result reasons] {; }]])"
        }
        lappend lines "| [file tail [dict get $result path]] ([dict get $result variant]) |\
            [Design $result] | [Cells $result] | [dict get $result inverters] | $verdict |"
    }
    return "[join $lines \n]\n"
}
