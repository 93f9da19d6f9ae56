# ---------------------------------------------------------------------------
# runner.tcl : sessions of the model-set study and its report
# ---------------------------------------------------------------------------

namespace eval bulic::study {
    variable work build/study/models
    variable running [dict create]
}

# Every session of the study, each {cell corner variant set}
proc bulic::study::sessions {} {
    variable cells
    variable corners
    variable variants
    variable sets
    variable unstressed_cells
    set result {}
    foreach cell $cells {
        foreach corner $corners {
            foreach variant $variants {
                foreach set $sets {
                    lappend result [list $cell $corner $variant $set]
                }
            }
        }
    }
    foreach cell $unstressed_cells {
        lappend result [list $cell tt_025C_1v80 unstressed combined]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Job control
# ---------------------------------------------------------------------------

# The shell's times gives the CPU of ngspice, which rusage in a batch
# session does not print
proc bulic::study::Start {name folder} {
    variable running
    set script {cd "$1" || exit 125; ngspice -b deck.sp > log 2>&1 < /dev/null; code=$?; times > cpu.txt; exit $code}
    set pipe [open |[list /bin/sh -c $script sh $folder 2>@1] r]
    fconfigure $pipe -blocking 0
    dict set running $pipe [dict create name $name folder $folder]
    fileevent $pipe readable [list bulic::study::Read $pipe]
}

proc bulic::study::Read {pipe} {
    variable running
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set entry [dict get $running $pipe]
    dict unset running $pipe
    set ::bulic::study::done [list [dict get $entry name] [dict get $entry folder] $failed $message]
}

# Runs every deck of DECKS (name to text), at most JOBS at a time, each in
# its own folder. Returns the log and the CPU seconds of each. A session
# that exits non-zero stops the study once the running ones have ended.
proc bulic::study::run_decks {decks jobs} {
    variable work
    variable running
    set queue [dict keys $decks]
    set logs [dict create]
    set cpu [dict create]
    set errors {}
    set total [llength $queue]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs && $errors eq {}} {
            set queue [lassign $queue name]
            set folder [file join $work runs $name]
            bulic::write [file join $folder deck.sp] [dict get $decks $name]
            bulic::ngspice::write_startup $folder
            Start $name [file normalize $folder]
        }
        if {![dict size $running]} {
            break
        }
        vwait ::bulic::study::done
        lassign $::bulic::study::done name folder failed message
        if {$failed} {
            lappend errors "$name: ngspice failed: [string range $message 0 300]"
        }
        dict set logs $name [Text [file join $folder log]]
        dict set cpu $name [Cpu $name [Text [file join $folder cpu.txt]]]
        puts "done [dict size $logs]/$total $name"
        flush stdout
    }
    if {$errors ne {}} {
        bulic::fail [join $errors \n]
    }
    return [list $logs $cpu]
}

# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

proc bulic::study::run {jobs points_path} {
    variable work
    variable csv_header
    set started [clock seconds]
    file delete -force -- [file join $work runs] $points_path [file join $work run.txt]
    set sessions [sessions]

    set extracted [lsort -unique [lmap item $sessions {
        if {[lindex $item 2] ne "extracted"} continue
        lindex $item 0
    }]]
    bulic::extract::run $extracted

    set decks [dict create]
    set plans [dict create]
    foreach item $sessions {
        set name [join $item -]
        puts "deck [dict size $decks]/[llength $sessions] $name"
        flush stdout
        lassign [session {*}$item] deck plan
        dict set decks $name $deck
        dict set plans $name $plan
    }
    lassign [run_decks $decks $jobs] logs seconds

    set lines [list $csv_header]
    set cpu 0.0
    foreach item $sessions {
        set name [join $item -]
        lassign $item cell corner variant set
        set log [dict get $logs $name]
        set figures [parse $log $cell $corner [dict get $plans $name]]
        lappend lines {*}[rows $cell $corner $variant $set [dict get $plans $name] $figures]
        set cpu [expr {$cpu + [dict get $seconds $name]}]
    }
    bulic::write $points_path "[join $lines \n]\n"
    bulic::write [file join $work run.txt] [join [list \
        "commit [bulic::commit]" \
        "ngspice [bulic::ngspice::version]" \
        "sessions [llength $sessions]" \
        "points [expr {[llength $lines] - 1}]" \
        "cpu [format %.0f $cpu]" \
        "wall [expr {[clock seconds] - $started}]" \
        "jobs $jobs"] \n]\n
}

# CPU seconds of the children from the last line of the shell's times
proc bulic::study::Cpu {name text} {
    set last [lindex [split [string trim $text] \n] end]
    if {![regexp {^([0-9]+)m([0-9.]+)s\s+([0-9]+)m([0-9.]+)s$} $last -> user_minutes user_seconds \
            system_minutes system_seconds]} {
        bulic::fail "$name: CPU figure not understood: $last"
    }
    return [expr {60 * $user_minutes + $user_seconds + 60 * $system_minutes + $system_seconds}]
}

# Facts of the run that wrote the points file, from run.txt beside it
proc bulic::study::read_run {points_path} {
    set path [file join [file dirname $points_path] run.txt]
    if {![file isfile $path]} {
        bulic::fail "run record $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set run [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) (.+)$} $line -> key value]} {
            bulic::fail "$path: line '$line' is not a key and a value"
        }
        dict set run $key $value
    }
    foreach key {commit ngspice sessions points cpu wall jobs} {
        if {![dict exists $run $key]} {
            bulic::fail "$path gives no $key"
        }
    }
    return $run
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Extracted corners that the default set leaves out
proc bulic::study::left_out {} {
    set corners {}
    foreach item [dict get [bulic::cells::set_named default] kit left_out] {
        if {[lindex $item 0] eq "extracted"} {
            lappend corners [lindex $item 1]
        }
    }
    if {$corners eq {}} {
        bulic::fail "the default set leaves out no extracted library"
    }
    return $corners
}

proc bulic::study::report {points points_path} {
    variable bound
    set run [read_run $points_path]
    set summary [summary $points]
    set sessions [dict get $run sessions]
    set count [llength $points]
    if {$count != [dict get $run points]} {
        bulic::fail "the points file holds $count points, and its run wrote [dict get $run points]"
    }
    set near 0
    dict for {key group} $summary {
        incr near [dict get $group near_zero]
    }
    if {![regexp {ngspice-\S+} [dict get $run ngspice] version]} {
        bulic::fail "the run record names no ngspice version: [dict get $run ngspice]"
    }
    set text [string map [list @NEAR@ $near @COMMIT@ [dict get $run commit] @NGSPICE@ $version \
        @SESSIONS@ $sessions @POINTS@ $count @CPU@ [dict get $run cpu] @WALL@ [dict get $run wall] \
        @JOBS@ [dict get $run jobs] @BOUND@ [Percent $bound] \
        @LOW@ [format %.3f [expr {1.0 / (1.0 + $bound)}]] @HIGH@ [format %.3f [expr {1.0 / (1.0 - $bound)}]] \
        @PLAIN@ [ratio_table $summary plain] @EXTRACTED@ [ratio_table $summary extracted] \
        @SHIFTS@ [shift_table $summary] @REASONS@ [reason_table $summary [left_out]] \
        @STRESS@ [stress_table [stress $points]]] [ReportText]]
    return $text
}

proc bulic::study::ReportText {} {
    return {# Kit tables against the combined and micro-binned models

<!-- Generated by studies/models/run.tcl from its points file. Do not edit. -->

The kit's corner tables of the six cells are compared here with ngspice on two model sets of the kit, the combined models (libs.tech/combined/sky130.lib.spice) that the bench characterises on, and the older micro-binned models (libs.tech/ngspice/sky130.lib.spice). The study feeds no library and no gate. Its decks, templates and runner are under studies/models/, which the bench's deck generator and cache never read.

## 1 Run

The figures below come from `tclsh studies/models/run.tcl` at commit @COMMIT@, with @NGSPICE@. It ran @SESSIONS@ sessions with @JOBS@ at a time, each ngspice on one thread, and gave @POINTS@ table points in @CPU@ ngspice CPU-seconds and @WALL@ s of wall time. Every session runs one cell on one netlist and one model set at one corner, and holds every arc of the cell at every point of the kit's grid of that corner, so every timing table of the kit (cell_rise, cell_fall, rise_transition and fall_transition of each arc) is compared at all of its points.

Each point drives the input through one rise and one fall, a ramp whose slew between the kit's slew thresholds is the kit's index value, with the other inputs at the arc's side state and the output loaded by the kit's index load. The window of each output edge is sized from the kit's own delay and slew at the point, and an output that has not settled to within 1 % of its rail before the next edge or the stop fails the run. Delay and slew are measured at the kit header's thresholds, the input on its own rail and the output on its related power rail, and the slew is divided by the header's derate. The netlists are the bench's own: the kit CDL converted for ngspice (plain), and Magic's extraction with coupling capacitance (extracted), extracted afresh by the run.

The ratio of a table point is the kit's value over the simulated one, and its error is the simulated value less the kit's, over the kit's, in magnitude. A point whose kit or simulated value lies below 2 ps in magnitude gives no meaningful ratio and is counted apart, and @NEAR@ of the table points are. Medians are taken over every other point of a cell's tables at one corner.

## 2 Median ratio of kit over simulation

The table below gives, for the plain netlists, the median ratio of each cell at each corner with its median error in parentheses.

@PLAIN@

The table below gives the same for the extracted netlists, whose bound in signoff's reference check is @BOUND@ at the median.

@EXTRACTED@

## 3 Shift of each corner from tt

The shift of a corner is the cell's median ratio there over its median ratio at tt_025C_1v80, on the same netlist and model set. A shift of 1 means that the kit's table moves from tt to that corner as the simulation does.

@SHIFTS@

## 4 Reasons for the extracted libraries that are left out

The table below applies one rule to each cell of each extracted library that the default set leaves out. A cell whose median error at the corner is within @BOUND@ on the combined models holds. A missing cell carries the model set as its reason only when it holds @BOUND@ at tt on the combined models and its tt ratio, multiplied by the shift that the micro-binned models give the same cell at that corner, lies between @LOW@ and @HIGH@, the band of ratios whose error is within @BOUND@. Every other missing cell is unexplained, and the table says which condition it fails. The moved tt ratio is the ratio that the cell would have at the corner if the combined models moved with the corner as the micro-binned ones do.

@REASONS@

## 5 Stress terms of the plain netlists

The plain netlist gives every device of five cells the CDL's sa, sb and sd, while Magic's extraction gives none, so the two variants differ in stress as well as in parasitics. The table below gives the median change of each table when those terms are taken off the plain netlist, point by point at tt_025C_1v80 on the combined models. lpflow_lsbuf_lh_hl_isowell_tap_1 is not in it, because its CDL is in extracted form and carries no stress terms.

@STRESS@

## 6 What was not run

The shifted corners were not run, because the kit has no table with split rails. The stress run covers tt on the combined models only. Points between the kit's index values were not run, as the study judges the model sets and not the bench's grid.
}
}
