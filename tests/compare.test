# ---------------------------------------------------------------------------
# compare.test : table-by-table comparison of two bench libraries
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set cases [file join [bulic::root] tests cases]
set old   [file join $cases compare_old.lib]
set new   [file join $cases compare_new.lib]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# A copy of case file CASE under build/, with MAP applied. A map that finds
# nothing to change fails, so no test runs on the unchanged case.
proc variant {case name map} {
    set channel [open [file join $::cases $case] r]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "map $map changes nothing in $case"
    }
    return [makeFile $changed $name]
}

proc rows {text pattern} {
    return [lsearch -all -inline [split $text \n] $pattern]
}

# Timing table of two values, at one slew and loads of 10 and 20 fF
proc pair {values} {
    return [dict create kind timing index_1 {0.1} index_2 {0.01 0.02} values $values]
}

# ---------------------------------------------------------------------------
# Changes of the case files
# ---------------------------------------------------------------------------

# cell_rise expected from the two case files, in ns at the nine common points (slew 0.01, 0.1, 1.5 ns
# by load 0.0005, 0.005, 0.05 pF), old and new:
#   0.05  -> 0.052    +4 %    +2.00 ps
#   0.1   -> 0.099    -1 %    -1.00 ps
#   0.5   -> 0.505    +1 %    +5.00 ps
#   0.06  -> 0.0606   +1 %    +0.60 ps
#   0.11  -> 0.1133   +3 %    +3.30 ps
#   0.51  -> 0.50745  -0.5 %  -2.55 ps
#   0.12  -> 0.1176   -2 %    -2.40 ps
#   0.15  -> 0.15075  +0.5 %  +0.75 ps
#   0.55  -> 0.5434   -1.2 %  -6.60 ps
# Sorted, the fifth of the nine changes is +0.5 %. The largest is -6.60 ps
# at 1500 ps, 50 fF, though +4 % is the largest relative change.
test compare-1 {median and largest change of cell_rise match the expected figures} -body {
    rows [bulic::report::comparison $old $new] {* cell_rise *}
} -result [list [format "%-32s %-16s %-18s %6d %9s %14s  %s" \
    lpflow_isobufsrc_1 A_X cell_rise 9 +0.50 "-6.60 ps" "1500 ps, 50 fF"]]

test compare-2 {the expected figures of cell_rise hold to 1e-9} -body {
    set tables [dict get [bulic::report::library $new] tables]
    set result [bulic::report::change cell_rise \
        [dict get [bulic::report::library $old] tables {lpflow_isobufsrc_1 A_X cell_rise}] \
        [dict get $tables {lpflow_isobufsrc_1 A_X cell_rise}] 1e-9 1e-12]
    list [dict get $result points] \
        [expr {abs([dict get $result median] - 0.5) < 1e-9}] \
        [expr {abs([dict get $result largest] + 6.6) < 1e-9}] \
        [lmap value [dict get $result at] {format %.6g $value}]
} -result {9 1 1 {1500 50}}

# A capacitance changes from 0.0015 to 0.00153 pF, +2 % and +0.03 fF.
test compare-3 {a pin capacitance is one point with its change in fF} -body {
    rows [bulic::report::comparison $old $new] {* A * capacitance *}
} -result [list [format "%-32s %-16s %-18s %6d %9s %14s" \
    lpflow_isobufsrc_1 A capacitance 1 +2.00 "+0.0300 fF"]]

test compare-4 {every table of the case files has a row} -body {
    llength [split [bulic::report::comparison $old $new] \n]
} -result 11

test compare-5 {--cell takes the name with or without the kit prefix} -body {
    list [expr {[bulic::report::comparison $old $new lpflow_isobufsrc_1]
            eq [bulic::report::comparison $old $new]}] \
        [expr {[bulic::report::comparison $old $new sky130_fd_sc_hd__lpflow_isobufsrc_1]
            eq [bulic::report::comparison $old $new]}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Largest change and median
# ---------------------------------------------------------------------------

# Changes of +3 and -2 ps, then -3 and +2 ps, each in both orders
test compare-6 {the largest change is the one of larger magnitude, in both orders and signs} -body {
    lmap values {{1.003 0.998} {0.998 1.003} {0.997 1.002} {1.002 0.997}} {
        set result [bulic::report::change pair [pair {1.0 1.0}] [pair $values] 1e-9 1e-12]
        list [format %+.3f [dict get $result largest]] [format %.6g [lindex [dict get $result at] 1]]
    }
} -result {{+3.000 10} {+3.000 20} {-3.000 10} {-3.000 20}}

test compare-7 {the median of an even count is the mean of the middle two} -body {
    set result [bulic::report::change pair [pair {1.0 2.0}] [pair {1.01 2.06}] 1e-9 1e-12]
    format %.6f [dict get $result median]
} -result 2.000000

# ---------------------------------------------------------------------------
# Common points
# ---------------------------------------------------------------------------

test compare-8 {only the points in both grids are compared, never by position} -body {
    set tables [dict get [bulic::report::library $new] tables]
    set table [dict get $tables {lpflow_isobufsrc_1 A_X cell_rise}]
    list [llength [dict get $table values]] \
        [dict get [bulic::report::change cell_rise \
            [dict get [bulic::report::library $old] tables {lpflow_isobufsrc_1 A_X cell_rise}] \
            $table 1e-9 1e-12] points]
} -result {16 9}

test compare-9 {an old index value missing from the new grid drops its points} -body {
    set old_table [dict create kind timing index_1 {0.1 0.2} index_2 {0.01 0.02} values {1 2 3 4}]
    set new_table [dict create kind timing index_1 {0.2 0.3} index_2 {0.02 0.01} values {4.4 3.3 7 8}]
    set result [bulic::report::change table $old_table $new_table 1e-9 1e-12]
    list [dict get $result points] [format %.3f [dict get $result median]] \
        [format %.1f [dict get $result largest]]
} -result {2 10.000 400.0}

test compare-10 {index values 0.9e-6 apart are one point and 1.1e-6 apart are two} -body {
    set old_table [dict create kind timing index_1 {1.0 2.0} index_2 {1.0} values {1 2}]
    set new_table [dict create kind timing index_1 {1.0000009 2.0000022} index_2 {1.0} values {1.5 2.5}]
    dict get [bulic::report::change table $old_table $new_table 1e-9 1e-12] points
} -result 1

test compare-11 {a table with no point in both fails} -body {
    set path [variant compare_new.lib compare_no_point.lib \
        {{index_1 ("0.01, 0.1, 0.5, 1.5")} {index_1 ("0.02, 0.2, 0.5, 1.6")}}]
    failure {bulic::report::comparison $old $path}
} -result {BULIC {cell_rise of lpflow_isobufsrc_1 A_X has no grid point in both libraries}}

test compare-12 {an old value of 0 fails, because its relative change is undefined} -body {
    set path [variant compare_old.lib compare_zero.lib {{"0.05, 0.1, 0.5"} {"0, 0.1, 0.5"}}]
    failure {bulic::report::comparison $path $new}
} -result {BULIC {cell_rise of lpflow_isobufsrc_1 A_X is 0 in the old library at 10 ps, 0.5 fF, so its relative change is undefined}}

# ---------------------------------------------------------------------------
# Tables in one library only
# ---------------------------------------------------------------------------

test compare-13 {a table in one library only is listed as such} -body {
    set path [variant compare_new.lib compare_one_side.lib \
        {{related_pin : "A";} {related_pin : "SLEEP";} {fall_capacitance : 0.00145;} {}}]
    set text [bulic::report::comparison $old $path]
    list [rows $text {*only in OLD}] [rows $text {*only in NEW}]
} -result [list \
    [lmap {arc group} {A fall_capacitance A_X cell_rise A_X cell_fall A_X rise_transition A_X fall_transition} {
        format "%-32s %-16s %-18s only in OLD" lpflow_isobufsrc_1 $arc $group
    }] \
    [lmap group {cell_rise cell_fall rise_transition fall_transition} {
        format "%-32s %-16s %-18s only in NEW" lpflow_isobufsrc_1 SLEEP_X $group
    }]]

test compare-14 {two libraries with no table in common fail} -body {
    set path [variant compare_new.lib compare_other_cell.lib {lpflow_isobufsrc_1 lpflow_isobufsrc_2}]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "$old and [file join [temporaryDirectory] compare_other_cell.lib] have no table in common"]

test compare-15 {a cell in one library only has no table in common with --cell} -body {
    set path [variant compare_new.lib compare_other_cell.lib {lpflow_isobufsrc_1 lpflow_isobufsrc_2}]
    failure {bulic::report::comparison $old $path lpflow_isobufsrc_2}
} -result [list BULIC "$old and [file join [temporaryDirectory] compare_other_cell.lib] have no table in common for cell lpflow_isobufsrc_2"]

test compare-16 {--cell naming a cell in neither library fails} -body {
    failure {bulic::report::comparison $old $new lpflow_nocell_1}
} -result [list BULIC "cell lpflow_nocell_1 is in neither $old nor $new"]

# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

test compare-17 {a garbled value fails, naming the file and line} -body {
    set path [variant compare_new.lib compare_garbled.lib {0.1133 0.11x3}]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_garbled.lib] line 100: values of cell_rise of lpflow_isobufsrc_1 A_X value '0.11x3' is not a number"]

test compare-18 {a garbled index fails} -body {
    set path [variant compare_new.lib compare_garbled_index.lib {{0.002, 0.005} {0.002, 0.0O5}}]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_garbled_index.lib] line 99: index_2 of cell_rise of lpflow_isobufsrc_1 A_X value '0.0O5' is not a number"]

test compare-19 {a short values row fails, though the other rows are whole} -body {
    set path [variant compare_old.lib compare_short.lib {{"0.06, 0.11, 0.51"} {"0.06, 0.11"}}]
    failure {bulic::report::comparison $path $new}
} -result [list BULIC "[file join [temporaryDirectory] compare_short.lib] line 97: cell_rise of lpflow_isobufsrc_1 A_X has values in rows of 3, 2, 3, not 3 rows of 3"]

test compare-20 {a values row too long for index_2 fails} -body {
    set path [variant compare_old.lib compare_long.lib {{"0.06, 0.11, 0.51"} {"0.06, 0.11, 0.51, 0.52"}}]
    failure {bulic::report::comparison $path $new}
} -result [list BULIC "[file join [temporaryDirectory] compare_long.lib] line 97: cell_rise of lpflow_isobufsrc_1 A_X has values in rows of 3, 4, 3, not 3 rows of 3"]

test compare-21 {a short row and a long row fail, though the value count is right} -body {
    set path [variant compare_old.lib compare_uneven.lib \
        {{"0.06, 0.11, 0.51"} {"0.06, 0.11"} {"0.12, 0.15, 0.55"} {"0.12, 0.15, 0.55, 0.56"}}]
    failure {bulic::report::comparison $path $new}
} -result [list BULIC "[file join [temporaryDirectory] compare_uneven.lib] line 97: cell_rise of lpflow_isobufsrc_1 A_X has values in rows of 3, 2, 4, not 3 rows of 3"]

test compare-22 {a garbled capacitance fails} -body {
    set path [variant compare_new.lib compare_garbled_pin.lib {{fall_capacitance : 0.00145;} {fall_capacitance : 0.0014.5;}}]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_garbled_pin.lib] line 71: fall_capacitance of pin A of cell lpflow_isobufsrc_1 value '0.0014.5' is not a number"]

test compare-23 {a missing file fails, naming it} -body {
    set path [file join [temporaryDirectory] compare_absent.lib]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "library [file join [temporaryDirectory] compare_absent.lib] does not exist"]

test compare-24 {time units that differ fail} -body {
    set path [variant compare_new.lib compare_unit.lib {{time_unit : "1ns";} {time_unit : "1ps";}}]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "$old has time_unit 1ns but [file join [temporaryDirectory] compare_unit.lib] has 1ps"]

test compare-25 {capacitive load units that differ fail} -body {
    set path [variant compare_new.lib compare_load_unit.lib {{capacitive_load_unit (1.0, pf);} {capacitive_load_unit (1.0, ff);}}]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "$old has capacitive_load_unit 1.0 pf but [file join [temporaryDirectory] compare_load_unit.lib] has 1.0 ff"]

test compare-26 {a group inside a pin that the reader does not read fails} -body {
    set path [variant compare_new.lib compare_unread.lib \
        {{isolation_cell_data_pin : true;} {receiver_capacitance () { related_pg_pin : "VPWR"; }}}]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_unread.lib] line 73: pin A of cell lpflow_isobufsrc_1 has a group receiver_capacitance, which the library reader does not read"]

test compare-27 {a table given twice fails} -body {
    set path [variant compare_new.lib compare_twice.lib {{rise_capacitance : 0.00161;} {capacitance : 0.00161;}}]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_twice.lib] line 70: capacitance of lpflow_isobufsrc_1 A is given twice"]

test compare-28 {a library cut short fails} -body {
    set channel [open $new r]
    set text [read $channel]
    close $channel
    set path [makeFile [string range $text 0 [string first "fall_transition (" $text]] compare_cut.lib]
    lindex [failure {bulic::report::comparison $old $path}] 0
} -result BULIC

# ---------------------------------------------------------------------------
# Power groups
# ---------------------------------------------------------------------------

set power_old [file join $cases compare_power_old.lib]
set power_new [file join $cases compare_power_new.lib]

# rise_power expected from the two case files, in pJ at slew 0.1, 0.5 ns by load 0.002, 0.01 pF:
#   0.004 -> 0.0042   +5 %    +0.2 fJ
#   0.005 -> 0.005     0 %     0
#   0.006 -> 0.0057   -5 %    -0.3 fJ
#   0.008 -> 0.0082   +2.5 %  +0.2 fJ
# The median of -5, 0, 2.5 and 5 % is 1.25 %, and the largest change is
# -0.3 fJ at 500 ps, 2 fF.
test compare-power-1 {internal energy rows carry the rail, the median and the largest change in fJ} -body {
    rows [bulic::report::comparison $power_old $power_new] {* A_X VPWR *}
} -result [list \
    [format "%-32s %-16s %-18s %6d %9s %14s  %s" lpflow_isobufsrc_1 "A_X VPWR" rise_power 4 +1.25 "-0.3000 fJ" "500 ps, 2 fF"] \
    [format "%-32s %-16s %-18s %6d %9s %14s  %s" lpflow_isobufsrc_1 "A_X VPWR" fall_power 4 +0.00 "+0.0000 fJ" "100 ps, 2 fF"]]

# leakage 0.002 -> 0.0021 nW is +5 % and +0.1 pW; cell leakage 0.003 ->
# 0.0027 nW is -10 % and -0.3 pW
test compare-power-2 {leakage and cell leakage rows are single values in pW} -body {
    rows [bulic::report::comparison $power_old $power_new] {*leakage_power*}
} -result [list \
    [format "%-32s %-16s %-18s %6d %9s %14s" lpflow_isobufsrc_1 - cell_leakage_power 1 -10.00 "-0.3000 pW"] \
    [format "%-32s %-16s %-18s %6d %9s %14s" lpflow_isobufsrc_1 "!A&!SLEEP VPWR" leakage_power 1 +5.00 "+0.1000 pW"]]

test compare-power-3 {the reader keeps the power facts the direct check uses} -body {
    set library [bulic::report::library $power_old]
    set facts [dict get $library facts lpflow_isobufsrc_1]
    set power [lindex [dict get $facts powers] 0]
    list [dict get $library voltage_map] [format %.3g [dict get $library energy]] \
        [format %.3g [dict get $library leakage]] [dict get $facts cell_leakage_power] \
        [dict get $facts leakage] [dict get $facts pg_pins VPWR] [dict get $facts pins X direction] \
        [dict get $facts pins A related_power_pin] [dict get [lindex [dict get $facts arcs] 0] when] \
        [dict get $power related_pin] [dict get $power related_pg_pin] [dict get $power when] \
        [dict keys [dict get $power tables]] [dict get $facts isolation] [dict get $facts level_shifter]
} -result {{VGND 0.0 VPWR 1.8} 1e-12 1e-09 0.003 {{when !A&!SLEEP related_pg_pin VPWR value 0.002}}\
    {related_bias_pin {} pg_type primary_power voltage_name VPWR} output VPWR !SLEEP A VPWR !SLEEP\
    {rise_power fall_power} 1 0}

test compare-power-4 {leakage power units that differ fail} -body {
    set path [variant compare_power_new.lib compare_leakage_unit.lib {{leakage_power_unit : "1nW";} {leakage_power_unit : "1pW";}}]
    failure {bulic::report::comparison $power_old $path}
} -result [list BULIC "$power_old has leakage_power_unit 1nW but [file join [temporaryDirectory] compare_leakage_unit.lib] has 1pW"]

test compare-power-5 {voltage units that differ fail} -body {
    set path [variant compare_power_new.lib compare_voltage_unit.lib {{voltage_unit : "1V";} {voltage_unit : "1mV";}}]
    failure {bulic::report::comparison $power_old $path}
} -result [list BULIC "$power_old has voltage_unit 1V but [file join [temporaryDirectory] compare_voltage_unit.lib] has 1mV"]

test compare-power-6 {a leakage_power group without related_pg_pin fails} -body {
    set path [variant compare_power_new.lib compare_leakage_rail.lib \
        {{            related_pg_pin : "VPWR";
            value : 0.0021;} {            value : 0.0021;}}]
    failure {bulic::report::comparison $power_old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_leakage_rail.lib]: a leakage_power group of cell lpflow_isobufsrc_1 (line 40) has no related_pg_pin"]

test compare-power-7 {a leakage_power group without value fails} -body {
    set path [variant compare_power_new.lib compare_leakage_value.lib {{            value : 0.0021;
} {}}]
    failure {bulic::report::comparison $power_old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_leakage_value.lib]: a leakage_power group of cell lpflow_isobufsrc_1 (line 40) has no value"]

test compare-power-8 {a garbled leakage value fails, naming the line} -body {
    set path [variant compare_power_new.lib compare_leakage_garbled.lib {{value : 0.0021;} {value : 0.00z1;}}]
    failure {bulic::report::comparison $power_old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_leakage_garbled.lib] line 43: value of a leakage_power group of cell lpflow_isobufsrc_1 (line 40) value '0.00z1' is not a number"]

test compare-power-9 {an internal_power group without related_pg_pin or related_pin fails} -body {
    set first [variant compare_power_new.lib compare_power_rail.lib {{related_pg_pin : "VPWR";
                when : "!SLEEP";} {when : "!SLEEP";}}]
    set second [variant compare_power_new.lib compare_power_pin.lib \
        [list "internal_power () \{\n                related_pin : \"A\";" "internal_power () \{"]]
    list [failure {bulic::report::comparison $power_old $first}] [failure {bulic::report::comparison $power_old $second}]
} -result [list \
    [list BULIC "[file join [temporaryDirectory] compare_power_rail.lib]: an internal_power group of pin X of cell lpflow_isobufsrc_1 has no related_pg_pin"] \
    [list BULIC "[file join [temporaryDirectory] compare_power_pin.lib]: an internal_power group of pin X of cell lpflow_isobufsrc_1 has no related_pin"]]

test compare-power-10 {a power table on a delay template, or on none, fails} -body {
    set first [variant compare_power_new.lib compare_power_template.lib {{rise_power ("energy_2x2")} {rise_power ("delay_2x2")}}]
    set second [variant compare_power_new.lib compare_power_no_template.lib {{fall_power ("energy_2x2")} {fall_power ("energy_3x3")}}]
    list [failure {bulic::report::comparison $power_old $first}] [failure {bulic::report::comparison $power_old $second}]
} -result [list \
    [list BULIC "[file join [temporaryDirectory] compare_power_template.lib] line 86: rise_power of lpflow_isobufsrc_1 A_X VPWR uses template 'delay_2x2', which is no power_lut_template of the library"] \
    [list BULIC "[file join [temporaryDirectory] compare_power_no_template.lib] line 92: fall_power of lpflow_isobufsrc_1 A_X VPWR uses template 'energy_3x3', which is no power_lut_template of the library"]]

test compare-power-11 {a group inside internal_power or the library that the reader does not read fails} -body {
    set first [variant compare_power_new.lib compare_power_unread.lib {{when : "!SLEEP";
                rise_power} {when : "!SLEEP";
                power ("energy_2x2") { }
                rise_power}}]
    set second [variant compare_power_new.lib compare_library_unread.lib {{    cell ("} {    wire_load ("small") { }
    cell ("}}]
    list [failure {bulic::report::comparison $power_old $first}] [failure {bulic::report::comparison $power_old $second}]
} -result [list \
    [list BULIC "[file join [temporaryDirectory] compare_power_unread.lib] line 86: internal_power A_X VPWR of cell lpflow_isobufsrc_1 has a group power, which the library reader does not read"] \
    [list BULIC "[file join [temporaryDirectory] compare_library_unread.lib] line 36: the library group has a group wire_load, which the library reader does not read"]]

test compare-power-12 {tables of one key but of two kinds fail} -body {
    bulic::report::change table [dict create kind energy index_1 {0.1} index_2 {0.01} values {1}] \
        [dict create kind timing index_1 {0.1} index_2 {0.01} values {1}] 1e-9 1e-12 1e-12 1e-9
} -returnCodes error -result {table holds energy values in the old library and timing values in the new}

test compare-power-13 {an energy table without an energy unit fails} -body {
    failure {bulic::report::change table [dict create kind energy index_1 {0.1} index_2 {0.01} values {1}] \
        [dict create kind energy index_1 {0.1} index_2 {0.01} values {1}] 1e-9 1e-12}
} -result {BULIC {table holds energy values, and no unit was given for them}}

# ---------------------------------------------------------------------------
# Input-pin power, tables of one index
# ---------------------------------------------------------------------------

set hidden_old [file join $cases compare_hidden_old.lib]
set hidden_new [file join $cases compare_hidden_new.lib]

# rise_power of A with SLEEP high, in pJ. The old slews are 0.01, 0.1, 0.5
# and 1.5 ns and the new ones 0.01, 0.1, 0.3 and 1.5 ns, so three are
# common:
#   0.001 -> 0.0011   +10 %   +0.1 fJ
#   0.002 -> 0.0019    -5 %   -0.1 fJ
#   0.008 -> 0.0084    +5 %   +0.4 fJ
# The median is +5 % and the largest change +0.4 fJ at 1500 ps. fall_power
# changes only at 0.5 and 0.3 ns, which are not common, so it shows none.
test compare-hidden-1 {input-pin power rows compare the slews both tables hold} -body {
    rows [bulic::report::comparison $hidden_old $hidden_new] {* A VPWR SLEEP *}
} -result [list \
    [format "%-32s %-16s %-18s %6d %9s %14s  %s" lpflow_isobufsrc_1 "A VPWR SLEEP" rise_power 3 +5.00 "+0.4000 fJ" "1500 ps"] \
    [format "%-32s %-16s %-18s %6d %9s %14s  %s" lpflow_isobufsrc_1 "A VPWR SLEEP" fall_power 3 +0.00 "+0.0000 fJ" "10 ps"]]

# rise_power of SLEEP with A low: -0.0002 -> -0.00021 is +5 % and -0.01 fJ,
# -0.0003 -> -0.00033 is +10 % and -0.03 fJ, and the other two are equal.
# The median of 0, 0, 5 and 10 % is 2.5 %.
test compare-hidden-2 {a negative input-pin energy changes by its own sign} -body {
    rows [bulic::report::comparison $hidden_old $hidden_new] {* SLEEP VPWR !A *rise_power *}
} -result [list [format "%-32s %-16s %-18s %6d %9s %14s  %s" \
    lpflow_isobufsrc_1 "SLEEP VPWR !A" rise_power 4 +2.50 "-0.0300 fJ" "100 ps"]]

test compare-hidden-3 {input-pin power, the output function and one-variable templates are read} -body {
    set library [bulic::report::library $hidden_old]
    set facts [dict get $library facts lpflow_isobufsrc_1]
    set power [lindex [dict get $facts pins A powers] 0]
    list [dict get $library templates energy_in_4] [dict get $facts pins X function] \
        [dict get $facts pins X powers] [llength [dict get $facts powers]] \
        [dict get $power pin] [dict get $power related_pg_pin] [dict get $power when] \
        [dict get $power tables rise_power] [dict get [lindex [dict get $facts pins SLEEP powers] 0] when]
} -result {{kind energy dimensions 1 variable_1 input_transition_time variable_2 {}} (A&!SLEEP) {} 1\
    A VPWR SLEEP {kind energy index_1 {0.01 0.1 0.5 1.5} values {0.001 0.002 0.004 0.008} index_2 {}} !A}

test compare-hidden-4 {input-pin tables are keyed apart from the arc tables} -body {
    lsort [lmap key [dict keys [dict get [bulic::report::library $hidden_old] tables]] {
        if {[lindex $key 2] ne "rise_power"} {
            continue
        }
        lindex $key 1
    }]
} -result {{A VPWR SLEEP} {A_X VPWR} {SLEEP VPWR !A}}

test compare-hidden-5 {a table of one index on a template of two fails} -body {
    set path [variant compare_hidden_old.lib compare_hidden_two.lib \
        [list {rise_power ("energy_in_4")} {rise_power ("energy_2x2")}]]
    failure {bulic::report::library $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_hidden_two.lib] line 65: rise_power of lpflow_isobufsrc_1 A VPWR SLEEP has no index_2"]

test compare-hidden-6 {index_2 in a table on a template of one variable fails} -body {
    set path [variant compare_hidden_old.lib compare_hidden_index_2.lib \
        {{                    values ("0.001, 0.002, 0.004, 0.008");} {                    index_2 ("0.002, 0.01");
                    values ("0.001, 0.002, 0.004, 0.008");}}]
    failure {bulic::report::library $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_hidden_index_2.lib] line 65: rise_power of lpflow_isobufsrc_1 A VPWR SLEEP has index_2, but its template 'energy_in_4' has variable_1 alone"]

test compare-hidden-7 {a row of the wrong length, or two rows, in a table of one index fails} -body {
    set short [variant compare_hidden_old.lib compare_hidden_short.lib {{"0.001, 0.002, 0.004, 0.008"} {"0.001, 0.002, 0.004"}}]
    set long [variant compare_hidden_old.lib compare_hidden_long.lib {{"0.001, 0.002, 0.004, 0.008"} {"0.001, 0.002, 0.004, 0.008, 0.016"}}]
    set split [variant compare_hidden_old.lib compare_hidden_split.lib {{"0.001, 0.002, 0.004, 0.008"} {"0.001, 0.002", "0.004, 0.008"}}]
    lmap path [list $short $long $split] {
        lindex [failure {bulic::report::library $path}] 1
    }
} -result [lmap {name lengths} {short 3 long 5 split {2, 2}} {
    format "%s line 65: rise_power of lpflow_isobufsrc_1 A VPWR SLEEP has values in rows of %s, not one row of 4" \
        [file join [temporaryDirectory] compare_hidden_$name.lib] $lengths
}]

test compare-hidden-8 {a garbled value in a table of one index fails, naming the line} -body {
    set path [variant compare_hidden_new.lib compare_hidden_garbled.lib {0.0084 0.00B4}]
    failure {bulic::report::comparison $hidden_old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_hidden_garbled.lib] line 67: values of rise_power of lpflow_isobufsrc_1 A VPWR SLEEP value '0.00B4' is not a number"]

test compare-hidden-9 {an input-pin group without related_pg_pin fails, and an output-pin group still needs related_pin} -body {
    set first [variant compare_hidden_old.lib compare_hidden_rail.lib {{                related_pg_pin : "VPWR";
                when : "SLEEP";} {                when : "SLEEP";}}]
    set second [variant compare_hidden_old.lib compare_hidden_output.lib \
        [list "internal_power () \{\n                related_pin : \"A\";" "internal_power () \{"]]
    list [failure {bulic::report::library $first}] [failure {bulic::report::library $second}]
} -result [list \
    [list BULIC "[file join [temporaryDirectory] compare_hidden_rail.lib]: an internal_power group of pin A of cell lpflow_isobufsrc_1 has no related_pg_pin"] \
    [list BULIC "[file join [temporaryDirectory] compare_hidden_output.lib]: an internal_power group of pin X of cell lpflow_isobufsrc_1 has no related_pin"]]

test compare-hidden-10 {a delay template of one variable still fails} -body {
    set path [variant compare_hidden_old.lib compare_hidden_delay.lib \
        [list "        variable_2 : total_output_net_capacitance;\n" ""]]
    failure {bulic::report::library $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_hidden_delay.lib] line 24: lu_table_template delay_2x2 has no variable_2"]

test compare-hidden-13 {a template with its variables swapped fails the comparison, naming its line} -body {
    set path [variant compare_old.lib compare_swapped.lib {{variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;} {variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;}}]
    failure {bulic::report::comparison $old $path}
} -result [list BULIC "[file join [temporaryDirectory] compare_swapped.lib] line 37: variable_1 of lu_table_template\
    delay_3x3 is 'total_output_net_capacitance', not input_net_transition"]

test compare-hidden-11 {a table of one index in one library and of two in the other fails} -body {
    bulic::report::change table [dict create kind energy index_1 {0.1 0.2} index_2 {} values {1 2}] \
        [dict create kind energy index_1 {0.1 0.2} index_2 {0.01} values {1 2}] 1e-9 1e-12 1e-12 1e-9
} -returnCodes error -result {table is a table of one index in the old library and a table of two in the new}

test compare-hidden-12 {an input-pin group in one library only is listed as such} -body {
    set path [variant compare_hidden_new.lib compare_hidden_state.lib {{when : "!A";} {when : "A";}}]
    set text [bulic::report::comparison $hidden_old $path]
    list [rows $text {*only in OLD}] [rows $text {*only in NEW}]
} -result [list \
    [lmap group {rise_power fall_power} {format "%-32s %-16s %-18s only in OLD" lpflow_isobufsrc_1 "SLEEP VPWR !A" $group}] \
    [lmap group {rise_power fall_power} {format "%-32s %-16s %-18s only in NEW" lpflow_isobufsrc_1 "SLEEP VPWR A" $group}]]

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# Exit code and output, stdout and stderr together, of bin/bulic compare
proc run_compare {args} {
    set command [list [info nameofexecutable] [file join [bulic::root] bin bulic] compare {*}$args]
    set path [makeFile "" compare_output.txt]
    set code [catch {exec {*}$command >& $path} message options]
    set exit 0
    if {$code} {
        set details [dict get $options -errorcode]
        set exit [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : "error: $message"}]
    }
    set channel [open $path r]
    set output [string trimright [read $channel] \n]
    close $channel
    removeFile compare_output.txt
    return [list $exit $output]
}

test compare-29 {bin/bulic compare prints the rows and exits 0} -body {
    lassign [run_compare $old $new --cell lpflow_isobufsrc_1] exit output
    list $exit [expr {$output eq [bulic::report::comparison $old $new]}]
} -result {0 1}

test compare-30 {bin/bulic compare on a missing file exits non-zero, naming it} -body {
    run_compare $old [file join [temporaryDirectory] compare_absent.lib]
} -result [list 1 "bulic: library [file join [temporaryDirectory] compare_absent.lib] does not exist"]

test compare-31 {bin/bulic compare with one file or an unknown option exits non-zero} -body {
    list [run_compare $old] [run_compare $old $new --cells lpflow_isobufsrc_1]
} -result {{1 {bulic: compare takes OLD.lib NEW.lib and optionally --cell CELL}}\
    {1 {bulic: compare takes OLD.lib NEW.lib and optionally --cell CELL, not --cells}}}

cleanupTests
