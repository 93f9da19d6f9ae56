# ---------------------------------------------------------------------------
# report.tcl : bench cost figures and library comparison
# ---------------------------------------------------------------------------

namespace eval bulic::report {
    # ngspice CPU over transient-analysis time, the bound of the whole run
    variable ratio_bound 1.5
}

# Characterises the cells at one corner into an empty cache, so every
# session is simulated, and prints for each session its points, ngspice CPU
# seconds, the transient-analysis seconds that ngspice reports, and their
# ratio. A session without a transient figure fails the bench.
proc bulic::report::bench {args} {
    set options [Options bench $args [dict create corner tt_025C_1v80 variant plain \
        cells {lpflow_lsbuf_lh_isowell_4 lpflow_isobufsrc_1}] {corner variant}]

    set folder [file join [bulic::root] build bench-cache]
    file delete -force $folder
    set bulic::ngspice::cache_folder $folder
    set corner [bulic::tables::corner [dict get $options corner] [dict get $options cells]]
    set results [bulic::tables::characterise [dict get $options cells] $corner [dict get $options variant]]
    file delete -force $folder

    puts [table [bulic::ngspice::usage]]
    puts [arc_table [bulic::ngspice::usage] $bulic::tables::shares [dict get $options corner]]
    set failed 0
    dict for {name result} $results {
        foreach failure [dict get $result failures] {
            puts "failed: $name: $failure"
            set failed 1
        }
    }
    return $failed
}

# ---------------------------------------------------------------------------
# CI sample budget
# ---------------------------------------------------------------------------

namespace eval bulic::report {
    # CPU-minutes of the CI sample's characterisation and own checks
    variable sample_budget 70.0
}

# Builds every library of SET and runs its direct-run check into an empty
# cache with two workers, as CI does, and prints the CPU-minutes of both
# commands and every process they started, from the shell's times.
proc bulic::report::budget {args} {
    variable sample_budget
    set options [Options budget $args [dict create set ci jobs 2] {set jobs}]
    set root [bulic::root]
    set folder [file join $root build budget-cache]
    set set_name [dict get $options set]
    bulic::inputs::budget $set_name [dict get $options jobs] $folder
    file delete -force $folder
    set script [format {cd %s && tclsh bin/bulic lib --set %s >&2 && tclsh bin/bulic check direct --set %s --report build/check/budget.md >&2; status=$?; times; exit $status} \
        [list $root] $set_name $set_name]
    set started [clock milliseconds]
    set code [catch {exec env BULIC_CACHE=$folder BULIC_JOBS=[dict get $options jobs] \
        bash -c $script 2>@ stderr} output]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    file delete -force $folder
    if {$code} {
        bulic::fail "budget: the build or the direct-run check of set $set_name failed"
    }
    set minutes [times_minutes $output]
    puts [budget_text $set_name [dict get $options jobs] $minutes $wall $sample_budget]
    return [expr {$minutes > $sample_budget}]
}

# CPU-minutes of the children in the output of the shell's times: its
# second line, user and system
proc bulic::report::times_minutes {output} {
    set lines [split [string trim $output] \n]
    if {[llength $lines] < 2 || ![regexp {^([0-9]+)m([0-9.]+)s\s+([0-9]+)m([0-9.]+)s$} \
            [string trim [lindex $lines end]] -> user_minutes user_seconds system_minutes system_seconds]} {
        bulic::fail "budget: the shell's times is not understood: [string trim $output]"
    }
    return [expr {$user_minutes + $user_seconds / 60.0 + $system_minutes + $system_seconds / 60.0}]
}

proc bulic::report::budget_text {set_name jobs minutes wall budget} {
    return [format "set %s, %d workers: %.1f CPU-minutes (budget %.0f, %s), %.1f minutes wall" \
        $set_name $jobs $minutes $budget [expr {$minutes <= $budget ? "met" : "missed"}] [expr {$wall / 60.0}]]
}

# Options --NAME VALUE of COMMAND over DEFAULTS, lists but for WORDS
proc bulic::report::Options {command arguments defaults {words {}}} {
    return [bulic::inputs::options $command $arguments $defaults $words]
}

# Rows of the session table and its total line
proc bulic::report::table {usage} {
    variable ratio_bound
    set lines [list [format "%-44s %6s %9s %9s %6s" session points "CPU s" "tran s" ratio]]
    set cpu 0.0
    set transient 0.0
    set points 0
    foreach run $usage {
        set seconds [dict get $run transient]
        if {![string is double -strict $seconds] || $seconds <= 0} {
            bulic::fail "session [dict get $run name] reported no transient-analysis time"
        }
        lappend lines [format "%-44s %6d %9.1f %9.1f %6.2f" [dict get $run name] [dict get $run points] \
            [dict get $run cpu] $seconds [expr {[dict get $run cpu] / $seconds}]]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        set transient [expr {$transient + $seconds}]
        incr points [dict get $run points]
    }
    if {$usage eq {}} {
        bulic::fail "no ngspice session ran"
    }
    set ratio [expr {$cpu / $transient}]
    lappend lines [format "%-44s %6d %9.1f %9.1f %6.2f" total $points $cpu $transient $ratio]
    lappend lines [format "ratio of ngspice CPU to transient analysis: %.2f (bound %.1f, %s)" \
        $ratio $ratio_bound [expr {$ratio <= $ratio_bound ? "met" : "missed"}]]
    return [join $lines \n]
}

namespace eval bulic::report {
    # CPU-minutes of one arc, both edges with grid and refinement, by corner
    variable arc_budgets {tt_025C_1v80 6.0 ss_100C_1v60 12.0}
}

# CPU of each arc, each session's CPU shared out by its points, against the
# arc budget of the corner. The sizing, capacitance and leakage points of a
# cell are shown as its other points.
proc bulic::report::arc_table {usage shares corner} {
    variable arc_budgets
    set arcs {}
    foreach run $usage {
        set name [dict get $run name]
        if {![dict exists $shares $name]} {
            bulic::fail "session $name has no points by arc"
        }
        set counts [dict get $shares $name]
        set total [tcl::mathop::+ {*}[dict values $counts]]
        if {$total != [dict get $run points]} {
            bulic::fail "session $name ran [dict get $run points] points, and its groups hold $total"
        }
        dict for {arc count} $counts {
            dict update arcs $arc entry {
                dict incr entry points $count
                dict set entry cpu [expr {([dict exists $entry cpu] ? [dict get $entry cpu] : 0.0)
                                          + [dict get $run cpu] * $count / double($total)}]
            }
        }
    }
    set budget [expr {[dict exists $arc_budgets $corner] ? [dict get $arc_budgets $corner] : ""}]
    set lines [list [format "%-44s %6s %9s %9s  %s" "arc at $corner" points "CPU s" "CPU min" budget]]
    foreach arc [lsort [dict keys $arcs]] {
        set minutes [expr {[dict get $arcs $arc cpu] / 60.0}]
        if {[lindex $arc 1] eq "other"} {
            set verdict "not an arc"
        } elseif {$budget eq ""} {
            set verdict "none at this corner"
        } else {
            set verdict [format "%.0f CPU min, %s" $budget [expr {$minutes <= $budget ? "met" : "missed"}]]
        }
        lappend lines [format "%-44s %6d %9.1f %9.2f  %s" $arc [dict get $arcs $arc points] \
            [dict get $arcs $arc cpu] $minutes $verdict]
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Library comparison
# ---------------------------------------------------------------------------

namespace eval bulic::report {
    variable prefix        sky130_fd_sc_hd__
    variable timing_groups {cell_rise cell_fall rise_transition fall_transition}
    variable capacitances  {capacitance rise_capacitance fall_capacitance}

    # index values within this fraction of each other are one grid point
    variable index_match   1e-6
}

# bin/bulic compare OLD.lib NEW.lib [--cell CELL]
proc bulic::report::compare {args} {
    set usage "compare takes OLD.lib NEW.lib and optionally --cell CELL"
    set files {}
    set cell ""
    while {[llength $args]} {
        set args [lassign $args argument]
        if {$argument eq "--cell"} {
            set args [lassign $args cell]
            if {$cell eq ""} {
                bulic::fail "$usage, --cell needs a cell name"
            }
        } elseif {[string match --* $argument]} {
            bulic::fail "$usage, not $argument"
        } else {
            lappend files $argument
        }
    }
    if {[llength $files] != 2} {
        bulic::fail $usage
    }
    puts [comparison {*}$files $cell]
    return 0
}

# One row per table of either library, or of CELL alone. A table that only
# one library holds is listed as such and is not a failure, so the caller
# sees it in the output.
proc bulic::report::comparison {old_path new_path {cell ""}} {
    set old [library $old_path]
    set new [library $new_path]

    # Tables are compared in library units, so the units must agree.
    foreach key {time load voltage leakage} name {time_unit capacitive_load_unit voltage_unit leakage_power_unit} {
        set before [dict get $old $key]
        set after  [dict get $new $key]
        if {abs($before - $after) > 1e-9 * max(abs($before), abs($after))} {
            bulic::fail "$old_path has $name [dict get $old units $name] but\
                $new_path has [dict get $new units $name]"
        }
    }
    set scales [lmap key {time load energy leakage} {dict get $old $key}]

    if {$cell ne ""} {
        set cell [Short $cell]
        if {$cell ni [dict get $old cells] && $cell ni [dict get $new cells]} {
            bulic::fail "cell $cell is in neither $old_path nor $new_path"
        }
    }

    # old file order, then the tables only in the new file
    set keys [dict keys [dict get $old tables]]
    foreach key [dict keys [dict get $new tables]] {
        if {$key ni $keys} {
            lappend keys $key
        }
    }

    set lines [list [format "%-32s %-16s %-18s %6s %9s %14s  %s" \
        cell "arc or pin" table points "median %" "largest" "at slew, load"]]
    set common 0
    foreach key $keys {
        lassign $key cell_name arc group
        if {$cell ne "" && $cell_name ne $cell} {
            continue
        }
        set row [format "%-32s %-16s %-18s" $cell_name $arc $group]
        if {![dict exists $new tables $key]} {
            lappend lines "$row only in OLD"
            continue
        }
        if {![dict exists $old tables $key]} {
            lappend lines "$row only in NEW"
            continue
        }
        incr common
        set result [change "$group of $cell_name $arc" \
            [dict get $old tables $key] [dict get $new tables $key] {*}$scales]
        set largest [format [dict get {timing "%+.2f ps" capacitance "%+.4f fF"
            energy "%+.4f fJ" leakage "%+.4f pW"} [dict get $result kind]] [dict get $result largest]]
        set place ""
        if {[dict get $result at] ne {}} {
            set place [Point [dict get $result at]]
        }
        lappend lines [format "%s %6d %+9.2f %14s  %s" $row [dict get $result points] \
            [dict get $result median] $largest $place]
    }
    if {$common == 0} {
        set scope [expr {$cell eq "" ? "" : " for cell $cell"}]
        bulic::fail "$old_path and $new_path have no table in common$scope"
    }
    return [join [lmap line $lines {string trimright $line}] \n]
}

# Change of one table over the grid points that both tables hold. TIME,
# LOAD, ENERGY and LEAKAGE are the library units in seconds, farads, joules
# and watts; the last two are needed only for power tables. Returns the
# kind, the point count, the median relative change in percent, the change
# of largest magnitude in ps, fF, fJ or pW and its point {slew load} in ps
# and fF, or {slew} for a table of one index.
proc bulic::report::change {name old new time load {energy ""} {leakage ""}} {
    set kind [dict get $old kind]
    if {[dict get $new kind] ne $kind} {
        bulic::fail "$name holds $kind values in the old library and [dict get $new kind] values in the new"
    }
    set single [lmap table [list $old $new] {expr {[dict get $table index_2] eq {}}}]
    switch -- $kind {
        timing - energy {
            if {[lindex $single 0] != [lindex $single 1]} {
                set shapes [lmap one $single {expr {$one ? "a table of one index" : "a table of two"}}]
                bulic::fail "$name is [lindex $shapes 0] in the old library and [lindex $shapes 1] in the new"
            }
            set rows    [Matches [dict get $old index_1] [dict get $new index_1]]
            set columns [Matches [dict get $old index_2] [dict get $new index_2]]
            if {[lindex $single 0]} {
                set columns {0 0}
            }
        }
        default {
            set rows    {0 0}
            set columns {0 0}
        }
    }
    set scale [dict get [dict create timing $time capacitance $load energy $energy leakage $leakage] $kind]
    if {$scale eq ""} {
        bulic::fail "$name holds $kind values, and no unit was given for them"
    }
    set unit [expr {$scale / [dict get {timing 1e-12 capacitance 1e-15 energy 1e-15 leakage 1e-12} $kind]}]
    set old_width [expr {max(1, [llength [dict get $old index_2]])}]
    set new_width [expr {max(1, [llength [dict get $new index_2]])}]

    set relative {}
    set largest  ""
    set at       {}
    foreach {old_row new_row} $rows {
        foreach {old_column new_column} $columns {
            set before [lindex [dict get $old values] [expr {$old_row * $old_width + $old_column}]]
            set after  [lindex [dict get $new values] [expr {$new_row * $new_width + $new_column}]]
            set point {}
            if {$kind in {timing energy}} {
                lappend point [expr {[lindex [dict get $old index_1] $old_row] * $time / 1e-12}]
                if {![lindex $single 0]} {
                    lappend point [expr {[lindex [dict get $old index_2] $old_column] * $load / 1e-15}]
                }
            }
            if {$before == 0} {
                bulic::fail "$name is 0 in the old library[Place $point], so its\
                    relative change is undefined"
            }
            lappend relative [expr {100.0 * ($after - $before) / $before}]
            set difference [expr {($after - $before) * $unit}]
            if {$largest eq "" || abs($difference) > abs($largest)} {
                set largest $difference
                set at $point
            }
        }
    }
    if {$relative eq {}} {
        bulic::fail "$name has no grid point in both libraries"
    }
    return [dict create kind $kind points [llength $relative] median [Median $relative] \
        largest $largest at $at]
}

# Pairs of positions, old then new, of the index values the two lists share
proc bulic::report::Matches {old new} {
    variable index_match
    set pairs {}
    set old_position 0
    foreach before $old {
        set new_position 0
        foreach after $new {
            if {abs($after - $before) <= $index_match * max(abs($before), abs($after))} {
                lappend pairs $old_position $new_position
                break
            }
            incr new_position
        }
        incr old_position
    }
    return $pairs
}

proc bulic::report::Median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc bulic::report::Place {point} {
    if {$point eq {}} {
        return ""
    }
    return " at [Point $point]"
}

# Slew in ps, and load in fF when the table has one
proc bulic::report::Point {point} {
    if {[llength $point] == 1} {
        return [format "%.6g ps" {*}$point]
    }
    return [format "%.6g ps, %.6g fF" {*}$point]
}

proc bulic::report::Short {cell} {
    variable prefix
    if {[string first $prefix $cell] == 0} {
        return [string range $cell [string length $prefix] end]
    }
    return $cell
}

# ---------------------------------------------------------------------------
# Reader of the bench's own Liberty
# ---------------------------------------------------------------------------

namespace eval bulic::report {
    # header numbers that the direct check needs
    variable header_numbers {
        input_threshold_pct_rise      input_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable power_groups {rise_power fall_power}

    # variable_1 and variable_2 that each template group may take, as the
    # bench writes them, "" standing for none
    variable template_variables {
        lu_table_template  {input_net_transition  total_output_net_capacitance}
        power_lut_template {input_transition_time {total_output_net_capacitance ""}}
    }
}

# Reads the header, the voltage map and every cell of a library the bench
# wrote. Returns a dict with
#   units, time, load, voltage, leakage, energy   units and their SI scales
#   header, voltage_map, templates                header numbers and groups
#   cells                                         cell names in file order
#   tables                                        {cell arc group} -> table
#   facts                                         cell -> pins, arcs, power
# Table values stay in library units. Statements are parsed by the kit
# reader, so a garbled statement anywhere fails, and so does a group that
# is not read here, rather than be skipped.
proc bulic::report::library {path} {
    variable header_numbers
    if {![file isfile $path]} {
        bulic::fail "library $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set tokens [bulic::kit::Tokens $text 0]
    lassign [bulic::kit::Body $path $text $tokens 0 {}] items index closed
    if {$closed} {
        set position [lindex $tokens $index-1]
        bulic::fail "$path line [bulic::kit::Line $text $position]: unbalanced braces,\
            a group closes that never opened"
    }
    if {[llength $items] != 1 || [lrange [lindex $items 0] 0 1] ne {group library}} {
        bulic::fail "$path does not hold exactly one library group"
    }
    set library [lindex $items 0 2 1]
    Unread $path $text $library {operating_conditions lu_table_template power_lut_template cell} \
        "the library group"

    # units
    set where "the library group of $path"
    set units [dict create]
    foreach name {time_unit voltage_unit leakage_power_unit} {
        dict set units $name [bulic::kit::Attribute $path $text $library $name $where]
    }
    set found [bulic::kit::Find $library complex capacitive_load_unit]
    if {[llength $found] != 1} {
        bulic::fail "$path: the library group needs one capacitive_load_unit, found [llength $found]"
    }
    dict set units capacitive_load_unit [lindex $found 0 2]
    set result [dict create units $units cells {} tables {} facts {}]
    foreach key {time load voltage leakage} name {time_unit capacitive_load_unit voltage_unit leakage_power_unit} {
        if {[catch {bulic::tables::unit_scale [dict get $units $name]} scale]} {
            bulic::fail "$path: $name $scale"
        }
        dict set result $key $scale
    }
    dict set result energy [expr {[dict get $result voltage] * [dict get $result load]}]

    # thresholds and derate
    set header [dict create]
    foreach name $header_numbers {
        dict set header $name [bulic::kit::NumberAttribute $path $text $library $name $where]
    }
    dict set result header $header

    # supply voltages
    set map [dict create]
    foreach item [bulic::kit::Find $library complex voltage_map] {
        lassign $item - - arguments position
        if {[llength $arguments] != 2} {
            bulic::fail "$path line [bulic::kit::Line $text $position]: voltage_map needs a name and a voltage"
        }
        lassign $arguments name volts
        if {[dict exists $map $name]} {
            bulic::fail "$path line [bulic::kit::Line $text $position]: voltage_map $name is given twice"
        }
        dict set map $name [bulic::kit::Number $path $text $position "voltage_map $name" $volts]
    }
    dict set result voltage_map $map

    # table templates
    set templates [dict create]
    foreach group {lu_table_template power_lut_template} {
        foreach item [bulic::kit::Find $library group $group] {
            lassign $item - - value position
            lassign $value arguments children
            set name [lindex $arguments 0]
            if {[dict exists $templates $name]} {
                bulic::fail "$path line [bulic::kit::Line $text $position]: template $name is given twice"
            }
            dict set templates $name [Template $path $text $group $name $children $position]
        }
    }
    dict set result templates $templates

    foreach cell [bulic::kit::Find $library group cell] {
        lassign $cell - - value position
        lassign $value arguments children
        set cell_name [Short [lindex $arguments 0]]
        if {$cell_name in [dict get $result cells]} {
            bulic::fail "$path line [bulic::kit::Line $text $position]: cell $cell_name is given twice"
        }
        dict lappend result cells $cell_name
        dict set result facts $cell_name [Cell $path $text result $cell_name $children]
    }
    return $result
}

# Kind, dimensions and variables of a template group. Every table is read
# with index_1 as the input slew and index_2 as the load, so a template
# whose variables say otherwise fails on its line.
proc bulic::report::Template {path text group name children position} {
    variable template_variables
    set where "$group $name"
    set line [bulic::kit::Line $text $position]
    set template [dict create kind [dict get {lu_table_template timing power_lut_template energy} $group] \
        dimensions 2]
    foreach variable {variable_1 variable_2} expected [dict get $template_variables $group] {
        set value [bulic::kit::Attribute $path $text $children $variable $where ""]
        set found [bulic::kit::Find $children attr $variable]
        if {$value in $expected && ($value ne "" || $found eq {})} {
            dict set template $variable $value
            continue
        }
        if {$found eq {}} {
            bulic::fail "$path line $line: $where has no $variable"
        }
        set wanted [join [lmap option $expected {expr {$option eq "" ? "absent" : $option}}] " or "]
        bulic::fail "$path line [bulic::kit::Line $text [lindex $found 0 3]]: $variable of $where is\
            '$value', not $wanted"
    }
    foreach item [bulic::kit::Find $children attr variable_3] {
        bulic::fail "$path line [bulic::kit::Line $text [lindex $item 3]]: $where has variable_3,\
            which the library reader does not read"
    }

    # input-pin power runs along the input slew alone
    if {[dict get $template variable_2] eq ""} {
        if {[bulic::kit::Find $children complex index_2] ne {}} {
            bulic::fail "$path line $line: $where has index_2 but no variable_2"
        }
        dict set template dimensions 1
    }
    return $template
}

# Facts of one cell, with its tables added to the result named RESULT
proc bulic::report::Cell {path text result_name cell_name children} {
    upvar 1 $result_name result
    variable capacitances
    variable timing_groups
    variable power_groups
    set where "cell $cell_name"
    Unread $path $text $children {pin pg_pin leakage_power} $where

    set facts [dict create level_shifter 0 isolation 0 cell_leakage_power "" \
        pg_pins {} pins {} arcs {} powers {} leakage {}]
    foreach name {is_level_shifter is_isolation_cell} key {level_shifter isolation} {
        set flag [bulic::kit::Attribute $path $text $children $name $where false]
        if {$flag ni {true false}} {
            bulic::fail "$path: $name of $where is '$flag', not true or false"
        }
        dict set facts $key [expr {$flag eq "true"}]
    }

    # cell leakage
    foreach item [bulic::kit::Find $children attr cell_leakage_power] {
        lassign $item - name number at
        set value [bulic::kit::Number $path $text $at "cell_leakage_power of $where" $number]
        dict set facts cell_leakage_power $value
        Add $path $text result [list $cell_name - cell_leakage_power] \
            [dict create kind leakage index_1 {} index_2 {} values [list $value]] $at
    }

    # supply pins
    foreach item [bulic::kit::Find $children group pg_pin] {
        lassign $item - - value at
        lassign $value names pin_children
        foreach pin $names {
            set pin_where "pg_pin $pin of $where"
            Unread $path $text $pin_children {} $pin_where
            if {[dict exists $facts pg_pins $pin]} {
                bulic::fail "$path line [bulic::kit::Line $text $at]: $pin_where is given twice"
            }
            set pg [dict create related_bias_pin ""]
            foreach name {pg_type voltage_name} {
                dict set pg $name [bulic::kit::Attribute $path $text $pin_children $name $pin_where]
            }
            dict set pg related_bias_pin \
                [bulic::kit::Attribute $path $text $pin_children related_bias_pin $pin_where ""]
            dict set facts pg_pins $pin $pg
        }
    }

    # leakage per state and rail
    foreach item [bulic::kit::Find $children group leakage_power] {
        lassign $item - - value at
        set group_children [lindex $value 1]
        set group_where "a leakage_power group of $where (line [bulic::kit::Line $text $at])"
        Unread $path $text $group_children {} $group_where
        set rail [bulic::kit::Attribute $path $text $group_children related_pg_pin $group_where]
        set when [bulic::kit::Attribute $path $text $group_children when $group_where ""]
        set number [bulic::kit::Attribute $path $text $group_children value $group_where]
        set item_at [lindex [bulic::kit::Find $group_children attr value] 0 3]
        set number [bulic::kit::Number $path $text $item_at "value of $group_where" $number]
        dict lappend facts leakage [dict create when $when related_pg_pin $rail value $number]
        Add $path $text result [list $cell_name "$when $rail" leakage_power] \
            [dict create kind leakage index_1 {} index_2 {} values [list $number]] $at
    }

    foreach pin [bulic::kit::Find $children group pin] {
        lassign [lindex $pin 2] pin_names pin_children
        foreach pin_name $pin_names {
            set pin_where "pin $pin_name of $where"
            Unread $path $text $pin_children {timing internal_power} $pin_where
            if {[dict exists $facts pins $pin_name]} {
                bulic::fail "$path line [bulic::kit::Line $text [lindex $pin 3]]: $pin_where is given twice"
            }
            set pin_facts [dict create direction \
                [bulic::kit::Attribute $path $text $pin_children direction $pin_where]]
            foreach name {related_power_pin related_ground_pin function} {
                dict set pin_facts $name [bulic::kit::Attribute $path $text $pin_children $name $pin_where ""]
            }

            # input capacitance
            foreach name $capacitances {
                foreach item [bulic::kit::Find $pin_children attr $name] {
                    lassign $item - - number at
                    set value [bulic::kit::Number $path $text $at "$name of $pin_where" $number]
                    dict set pin_facts $name $value
                    Add $path $text result [list $cell_name $pin_name $name] \
                        [dict create kind capacitance index_1 {} index_2 {} values [list $value]] $at
                }
            }
            # least and greatest capacitance of each edge
            foreach name {rise_capacitance_range fall_capacitance_range} {
                foreach item [bulic::kit::Find $pin_children complex $name] {
                    lassign $item - - arguments at
                    set bounds [lmap number $arguments {
                        bulic::kit::Number $path $text $at "$name of $pin_where" [string trim $number]
                    }]
                    if {[llength $bounds] != 2 || [lindex $bounds 0] > [lindex $bounds 1]} {
                        bulic::fail "$path line [bulic::kit::Line $text $at]: $name of $pin_where\
                            is '[join $arguments {, }]', not a least and a greatest value"
                    }
                    dict set pin_facts $name $bounds
                }
            }
            dict set facts pins $pin_name $pin_facts

            # timing arcs
            foreach timing [bulic::kit::Find $pin_children group timing] {
                lassign $timing - - timing_value at
                set timing_children [lindex $timing_value 1]
                set related [Related $path $text $timing_children related_pin \
                    "a timing group of $pin_where" $at]
                set arc ${related}_$pin_name
                Unread $path $text $timing_children $timing_groups "timing $arc of $where"
                set record [dict create related_pin $related pin $pin_name \
                    when [bulic::kit::Attribute $path $text $timing_children when "timing $arc of $where" ""] \
                    sense [bulic::kit::Attribute $path $text $timing_children timing_sense \
                        "timing $arc of $where" ""] \
                    tables {}]
                dict set record tables [Tables $path $text result $timing_children \
                    $timing_groups timing $cell_name $arc]
                dict lappend facts arcs $record
            }

            # internal energy per related pin and rail
            set input_powers {}
            foreach power [bulic::kit::Find $pin_children group internal_power] {
                lassign $power - - power_value at
                set power_children [lindex $power_value 1]
                set power_where "an internal_power group of $pin_where"
                if {[dict get $pin_facts direction] eq "input"} {
                    lappend input_powers [InputPower $path $text result $cell_name $pin_name \
                        $power_children $power_where $at]
                    continue
                }
                set related [Related $path $text $power_children related_pin $power_where $at]
                set rail [Related $path $text $power_children related_pg_pin $power_where $at]
                set arc "${related}_$pin_name $rail"
                Unread $path $text $power_children $power_groups "internal_power $arc of $where"
                set record [dict create related_pin $related pin $pin_name related_pg_pin $rail \
                    when [bulic::kit::Attribute $path $text $power_children when $power_where ""] \
                    tables {}]
                dict set record tables [Tables $path $text result $power_children \
                    $power_groups energy $cell_name $arc]
                dict lappend facts powers $record
            }
            dict set facts pins $pin_name powers $input_powers
        }
    }
    return $facts
}

# Energy drawn by an input pin while the output holds, one group per state
# and rail with no related_pin. Its tables are keyed {cell "PIN RAIL WHEN"
# group}, with - for an empty when, so that no key of an arc (two words)
# or of a leakage group can match it.
proc bulic::report::InputPower {path text result_name cell_name pin_name children where position} {
    upvar 1 $result_name result
    variable power_groups
    if {[bulic::kit::Find $children attr related_pin] ne {}} {
        bulic::fail "$path line [bulic::kit::Line $text $position]: $where has a related_pin,\
            which internal_power under an input pin does not take"
    }
    set rail [Related $path $text $children related_pg_pin $where $position]
    set when [bulic::kit::Attribute $path $text $children when $where ""]
    set key "$pin_name $rail [expr {$when eq "" ? "-" : $when}]"
    Unread $path $text $children $power_groups "internal_power $key of cell $cell_name"
    return [dict create pin $pin_name related_pg_pin $rail when $when \
        tables [Tables $path $text result $children $power_groups energy $cell_name $key]]
}

# The one pin named by attribute NAME, which must be present
proc bulic::report::Related {path text items name where position} {
    set value [bulic::kit::Attribute $path $text $items $name $where]
    if {[llength $value] != 1} {
        bulic::fail "$path line [bulic::kit::Line $text $position]: $where has $name\
            '$value', not one pin"
    }
    return $value
}

# Tables of the groups GROUPS among CHILDREN, of KIND timing or energy,
# each also added to the result named RESULT under {cell arc group}
proc bulic::report::Tables {path text result_name children groups kind cell_name arc} {
    upvar 1 $result_name result
    set tables {}
    foreach group $groups {
        foreach item [bulic::kit::Find $children group $group] {
            set table [Table $path $text $item "$group of $cell_name $arc" $kind \
                [dict get $result templates]]
            Add $path $text result [list $cell_name $arc $group] $table [lindex $item 3]
            dict set tables $group $table
        }
    }
    return $tables
}

# Fails on a group among ITEMS that is not one of KNOWN
proc bulic::report::Unread {path text items known where} {
    foreach item $items {
        lassign $item kind name - position
        if {$kind eq "group" && $name ni $known} {
            bulic::fail "$path line [bulic::kit::Line $text $position]: $where has a group\
                $name, which the library reader does not read"
        }
    }
}

proc bulic::report::Add {path text name key table position} {
    upvar 1 $name result
    if {[dict exists $result tables $key]} {
        bulic::fail "$path line [bulic::kit::Line $text $position]: [lindex $key 2] of\
            [lindex $key 0] [lindex $key 1] is given twice"
    }
    dict set result tables $key $table
}

# A table group with index_1, index_2 and values, one quoted row per index_1
# value, each row holding one value per index_2 value. Its template must be
# one of TEMPLATES of the same KIND. A table on a template of one variable
# has no index_2 and one row of values, one per index_1 value, and its
# index_2 is returned empty.
proc bulic::report::Table {path text item where kind templates} {
    lassign $item - group value position
    set line [bulic::kit::Line $text $position]
    set template [lindex $value 0 0]
    if {![dict exists $templates $template] || [dict get $templates $template kind] ne $kind} {
        set expected [dict get {timing lu_table_template energy power_lut_template} $kind]
        bulic::fail "$path line $line: $where uses template '$template', which is no $expected\
            of the library"
    }
    set table [dict create kind $kind]
    foreach child [lindex $value 1] {
        lassign $child child_kind name arguments at
        if {$child_kind ne "complex" || $name ni {index_1 index_2 values}} {
            bulic::fail "$path line [bulic::kit::Line $text $at]: $where has $name,\
                which the library reader does not read"
        }
        if {[dict exists $table $name]} {
            bulic::fail "$path line [bulic::kit::Line $text $at]: $where has $name twice"
        }
        set rows [lmap row $arguments {
            lmap number [split $row ,] {
                bulic::kit::Number $path $text $at "$name of $where" [string trim $number]
            }
        }]
        dict set table $name $rows
    }
    set dimensions [dict get $templates $template dimensions]
    if {$dimensions == 1} {
        if {[dict exists $table index_2]} {
            bulic::fail "$path line $line: $where has index_2, but its template '$template' has\
                variable_1 alone"
        }
        dict set table index_2 {}
    }
    foreach name {index_1 index_2 values} {
        if {![dict exists $table $name]} {
            bulic::fail "$path line $line: $where has no $name"
        }
    }
    foreach name {index_1 index_2} {
        dict set table $name [concat {*}[dict get $table $name]]
    }

    set height [llength [dict get $table index_1]]
    set width  [llength [dict get $table index_2]]
    set rows   [dict get $table values]
    if {$dimensions == 1} {
        set lengths [lmap row $rows {llength $row}]
        if {$lengths ne $height} {
            bulic::fail "$path line $line: $where has values in rows of [join $lengths {, }],\
                not one row of $height"
        }
        dict set table values [concat {*}$rows]
        return $table
    }
    set lengths [lsort -unique [lmap row $rows {llength $row}]]
    if {[llength $rows] != $height || $lengths ne $width} {
        bulic::fail "$path line $line: $where has values in rows of\
            [join [lmap row $rows {llength $row}] {, }], not $height rows of $width"
    }
    dict set table values [concat {*}$rows]
    return $table
}

# ---------------------------------------------------------------------------
# Figures at one PVTSC point
# ---------------------------------------------------------------------------

# bin/bulic point [--corner CORNER] [--variant VARIANT] [--out FILE]
# The tables of the report's section 5.1 for every cell of the library, at
# the middle point of the kit grid of each cell's first arc, read from the
# record that bin/bulic lib wrote beside the library.
proc bulic::report::point {args} {
    set options [Options point $args [dict create corner tt_025C_1v80 variant plain out ""] \
        {corner variant out}]
    set variant [dict get $options variant]
    set library [bulic::liberty::path [dict get $options corner] $variant]
    set path [bulic::liberty::record_path $library]
    if {![file isfile $path]} {
        bulic::fail "no record $path, so bin/bulic lib has not built [dict get $options corner] ($variant)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set command "bin/bulic point --corner [dict get $options corner] --variant $variant"
    if {[dict get $options out] ne ""} {
        append command " --out [dict get $options out]"
    }
    set lines [list "# Cell figures at one point, [dict get $options corner] ($variant)" ""]
    lappend lines "Generated by `$command` from the record of `bin/bulic lib` at commit\
        [bulic::commit]. Do not edit." ""
    lappend lines "Each cell is shown at the middle point of the kit grid of its first arc, in\
        the library's units, which each table names. Transitions are named as in\
        section 5.1 of the report Standard Cell Characterization And Packaging, A_R_X_F being\
        A rising and X falling.\
        Internal energy is the total less the switch part (C V squared of the load on\
        an output rise, on the rail that charges it) and less leakage."
    set records {}
    foreach line [split [string trimright $text \n] \n] {
        if {[catch {lassign $line name record; dict size $record}] || [llength $line] != 2} {
            bulic::fail "$path holds a line that is not a cell record"
        }
        lappend records $name $record
    }
    if {$records eq {}} {
        bulic::fail "record $path holds no cell, so it has no figures to show"
    }

    # a shifted corner's rails follow the cells of its record
    set corner [bulic::tables::corner [dict get $options corner] [dict keys $records]]
    set table 0
    foreach {name record} $records {
        lappend lines {*}[CellTables $corner $name $record table]
    }
    set report "[join $lines \n]\n"
    if {[dict get $options out] eq ""} {
        puts -nonewline $report
    } else {
        bulic::write [file join [bulic::root] [dict get $options out]] $report
        puts "wrote [dict get $options out]"
    }
    return 0
}

# Tables of one cell. TABLE_NAME counts the tables of the report.
proc bulic::report::CellTables {corner name record table_name} {
    upvar 1 $table_name table
    set cell [bulic::cells::load $name]
    set kit_cell [bulic::kit::cell [dict get $corner libfile] [bulic::cells::subckt $name]]
    set header [dict get $corner header]
    set scales [bulic::liberty::scales $header]
    set arcs [dict get $record arcs]
    if {[dict size $arcs] == 0} {
        bulic::fail "record of $name holds no arc"
    }
    lassign [bulic::tables::kit_grid $corner $kit_cell [dict get [lindex [dict values $arcs] 0] arc]] slews loads
    set slew [bulic::tables::index_value [bulic::tables::middle $slews]]
    set load [bulic::tables::index_value [bulic::tables::middle $loads]]
    set time [dict get $scales time]
    set farad [dict get $scales load]
    set joule [dict get $scales energy]
    set watt [dict get $scales leakage]
    foreach {unit quantity symbol} {time_unit time s load_unit load F energy_unit energy J leakage_unit leakage W} {
        set $unit [Unit [dict get $scales $quantity] $symbol]
    }

    set timing {}
    set capacitance {}
    set energy {}
    dict for {arc_name entry} $arcs {
        set arc [dict get $entry arc]
        if {![dict exists $entry points [list $slew $load]]} {
            bulic::fail "record of $name $arc_name has no point at slew $slew load $load"
        }
        set point [dict get $entry points [list $slew $load]]
        set from [dict get $arc from]
        set to [dict get $arc to]
        foreach {in out} [bulic::measure::output_edges $arc] {
            set transition "${from}_[Edge $in]_${to}_[Edge $out]"
            set figures [dict get $point timing]
            lappend timing [format "| %s | %.5g | %.5g |" $transition \
                [expr {[dict get $figures cell_$out] / $time}] \
                [expr {[dict get $figures ${out}_transition] / $time}]]
            lappend capacitance [format "| %s | %.5g |" $transition \
                [expr {[dict get $record pins $from ${in}_capacitance] / $farad}]]
            dict for {rail parts} [dict get $point energy $out] {
                lappend energy [format "| %s | %.5g | %.5g | %.5g | %s |" $transition \
                    [expr {[dict get $parts total] / $joule}] \
                    [expr {[dict get $parts switching] / $joule}] \
                    [expr {[dict get $parts internal] / $joule}] $rail]
            }
        }
    }
    set leakage {}
    dict for {key rails} [dict get $record leakage] {
        set condition [join [lmap {pin level} $key {string cat $pin $level}] _]
        dict for {rail watts} $rails {
            lappend leakage [format "| %s | %.5g | %s |" $condition [expr {$watts / $watt}] $rail]
        }
    }

    set lines [list "" "## [incr table]. $name" ""]
    lappend lines "The figures below are at slew [format %.5g [expr {$slew / $time}]] $time_unit and load\
        [format %.5g [expr {$load / $farad}]] $load_unit."
    lappend lines "" "| Transition | Delay ($time_unit) | Output slope ($time_unit) |" "|---|---|---|" {*}$timing
    lappend lines "" "Input capacitance is that of the switching pin on its own edge." ""
    lappend lines "| Transition | Input capacitance ($load_unit) |" "|---|---|" {*}$capacitance
    lappend lines "" "Internal energy is given per supply for each transition, in $energy_unit." ""
    lappend lines "| Transition | Total | Switch | Internal | Supply |" "|---|---|---|---|---|" {*}$energy
    lappend lines "" "Leakage is given per input state and supply, in $leakage_unit." ""
    lappend lines "| Condition | Leakpower | Supply |" "|---|---|---|" {*}$leakage
    return $lines
}

# Name of a library unit from its SI scale, such as pJ for 1e-12 J
proc bulic::report::Unit {scale symbol} {
    foreach {prefix value} {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0 k 1e3} {
        if {abs($scale / $value - 1.0) < 1e-9} {
            return $prefix$symbol
        }
    }
    return "[format %g $scale] $symbol"
}

proc bulic::report::Edge {edge} {
    return [expr {$edge eq "rise" ? "R" : "F"}]
}
