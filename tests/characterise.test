# ---------------------------------------------------------------------------
# characterise.test : whole characterisation of hand cells in ngspice
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

# ---------------------------------------------------------------------------
# Hand corner
# ---------------------------------------------------------------------------

set header [dict create \
    input_threshold_pct_rise      50.0  input_threshold_pct_fall      50.0 \
    output_threshold_pct_rise     50.0  output_threshold_pct_fall     50.0 \
    slew_lower_threshold_pct_rise 20.0  slew_lower_threshold_pct_fall 20.0 \
    slew_upper_threshold_pct_rise 80.0  slew_upper_threshold_pct_fall 80.0 \
    slew_derate_from_library      1.0 \
    nom_process                   1.0   nom_temperature               25.0 \
    nom_voltage                   1.8 \
    time_unit                     1ns   voltage_unit                  1V \
    current_unit                  1mA   leakage_power_unit            1nW \
    pulling_resistance_unit       1kohm capacitive_load_unit          {1 pf} \
    default_operating_conditions  tt_hand \
    operating_conditions {
        tt_hand {process 1.0 voltage 1.8 temperature 25.0 tree_type balanced_tree}
    } \
    voltage_map                   {LOW 1.8 VPWR 1.8 VGND 0.0}]

set models [makeFile ".lib tt\n.endl tt\n" characterise_models.lib]
set corner [dict create name hand kit_corner hand libfile hand.lib header $header \
    process tt temperature 25.0 voltage 1.8 rails {LOW 1.8 VPWR 1.8 VGND 0.0} models $models]

set time_scale [bulic::tables::unit_scale [dict get $header time_unit]]
set load_scale [bulic::tables::unit_scale [dict get $header capacitive_load_unit]]

# ---------------------------------------------------------------------------
# Hand cells
# ---------------------------------------------------------------------------

# Each cell is an ideal buffer driving X through an RC, so X follows A. The
# kit grid is in ns and pF. The slow cell settles in picoseconds at its
# smallest load and in microseconds at its largest, where the sizing window
# is far too short. The curved cell has a time constant of 0.2 ns to 0.6 ns
# against ramps of 17 ps to 0.33 ns, so its delay and slew bend along the
# slew axis and its first grid needs one round of refinement. The pair cell
# is the curved cell behind an ideal AND of A and B, so both of its arcs
# refine in the same rounds. The switch cell drives X to VPWR or VGND
# through an ideal switch and R, so VPWR pays C V squared on each rise and
# nothing on a fall, and no edge has internal energy. The hidden cell is an
# ideal AND whose A also charges 5 fF from VPWR through a switch, so A
# costs C V squared on its rise even while B low holds X low. The float
# cell is an ideal AND whose A low grounds a node M through a switch. A
# high leaves M floating, and 1 Tohm pulls it up to VPWR in milliseconds,
# so its operating point with A high has M at VPWR. 5 fF from M to VPWR
# then draws C V squared from VPWR on the fall of A, but only from that
# operating point, never right after a rise.
set cells {
    hand_good   {resistance 1k   capacitance 10f input 1f
                 slews {0.1 0.4 1.0}   loads {0.001 0.005 0.02}}
    hand_slow   {resistance 1meg capacitance 0   input 0
                 slews {0.1 0.4 1.0}   loads {0.0001 0.001 0.5}}
    hand_curved {resistance 20k  capacitance 10f input 1f
                 slews {0.01 0.05 0.2} loads {0.001 0.005 0.02}}
    hand_pair   {resistance 20k  capacitance 10f input 1f
                 slews {0.01 0.05 0.2} loads {0.001 0.005 0.02} pair 1}
    hand_switch {resistance 1k   capacitance 0   input 1f
                 slews {0.01 0.05 0.2} loads {0.001 0.005 0.02} switch 1}
    hand_hidden {resistance 1k   capacitance 10f input 1f
                 slews {0.1 0.4 1.0}   loads {0.001 0.005 0.02} pair 1 hidden 5f}
    hand_float  {resistance 1k   capacitance 10f input 1f
                 slews {0.1 0.4 1.0}   loads {0.001 0.005 0.02} pair 1 float 5f}
}

# Hand level shifters put A on LOW and switch X to VPWR through 1 kohm into
# 10 fF, the good one at half of LOW and the stuck one at a fixed 1.5 V, so
# that X of the stuck one never rises with LOW at the 1.2 V end of its input
# range. LOW feeds 1 Mohm.
set shifters {
    hand_shift_good  {threshold "v(LOW) / 2" slews {0.1 0.4 1.0} loads {0.001 0.005 0.02}}
    hand_shift_stuck {threshold 1.5          slews {0.1 0.4 1.0} loads {0.001 0.005 0.02}}
}

proc hand_ports {name} {
    if {[dict exists $::shifters $name]} {
        return {A LOW VPWR VGND X}
    }
    if {[dict exists $::cells $name pair]} {
        return {A B VPWR VGND X}
    }
    return {A VPWR VGND X}
}

# The leaky cell is the switch cell with a second switch that draws V
# squared over 10 kohm from VPWR while A is high. It runs at the skewed
# corner only, where its hysteresis closes it at the 60 % input threshold of
# a rise and opens it at the 40 % one of a fall. The float cell's pull-up
# leaks V squared over its resistor while A is low.
set skewed_cells {
    hand_leaky  {resistance 1k   capacitance 0   input 1f
                 slews {0.2 0.6 1.5}   loads {0.001 0.005 0.02} switch 1 leak 10k}
}
set float_resistance 1e12

set cells_folder [makeDirectory characterise_cells]
dict for {name facts} [dict merge $cells $skewed_cells] {
    set inputs {A {power VPWR ground VGND}}
    set function A
    set arcs {{from A to X sense positive_unate when "" side {}}}
    if {[dict exists $facts pair]} {
        set inputs {A {power VPWR ground VGND} B {power VPWR ground VGND}}
        set function (A&B)
        set arcs {{from A to X sense positive_unate when "B" side {B 1}}
                  {from B to X sense positive_unate when "A" side {A 1}}}
    }
    makeFile [list dict create name $name kind buffer \
        ports [hand_ports $name] \
        pg_pins {VPWR {pg_type primary_power voltage_name VPWR}
                 VGND {pg_type primary_ground voltage_name VGND}} \
        inputs $inputs \
        outputs [list X [list power VPWR ground VGND function $function power_down (!VPWR+VGND)]] \
        arcs $arcs] \
        $name.tcl $cells_folder
}

dict for {name facts} $shifters {
    makeFile [list dict create name $name kind level_shifter \
        ports [hand_ports $name] \
        pg_pins {LOW  {pg_type primary_power voltage_name LOW}
                 VPWR {pg_type primary_power voltage_name VPWR}
                 VGND {pg_type primary_ground voltage_name VGND}} \
        inputs {A {power LOW ground VGND}} \
        outputs {X {power VPWR ground VGND function A power_down (!VPWR+VGND)}} \
        level_shifter {type LH data A input_rail LOW} \
        arcs {{from A to X sense positive_unate when "" side {}}}] \
        $name.tcl $cells_folder
}

# Subckt of a hand cell
proc hand_netlist {name} {
    if {[dict exists $::shifters $name]} {
        return [join [list ".subckt [bulic::cells::subckt $name] [hand_ports $name]" \
            "B1 Y VGND V = v(VPWR) * 0.5 * (1 + tanh(40 * (v(A) - [dict get $::shifters $name threshold])))" \
            "R1 Y X 1k" "C1 X VGND 10f" "C2 A VGND 1f" "R2 LOW VGND 1meg" ".ends"] \n]
    }
    set facts [dict get [dict merge $::cells $::skewed_cells] $name]
    set lines [list ".subckt [bulic::cells::subckt $name] [hand_ports $name]"]
    if {[dict get $facts input] ne "0"} {
        lappend lines "C1 A VGND [dict get $facts input]"
    }
    if {[dict exists $facts switch] || [dict exists $facts hidden] || [dict exists $facts float]} {
        foreach {model threshold} {swon 0.9 swoff -0.9} {
            lappend lines ".model $model sw vt=$threshold vh=0 ron=[dict get $facts resistance] roff=1e15"
        }
    }
    if {[dict exists $facts hidden]} {
        lappend lines "S3 VPWR N A VGND swon" "S4 N VGND VGND A swoff" "C4 N VGND [dict get $facts hidden]"
    }
    if {[dict exists $facts float]} {
        lappend lines "S5 M VGND VGND A swoff" "R5 VPWR M $::float_resistance" \
            "C5 M VPWR [dict get $facts float]"
    }
    if {[dict exists $facts leak]} {
        lappend lines ".model swleak sw vt=0.9 vh=0.18 ron=1 roff=1e15" \
            "S6 VPWR L A VGND swleak" "R6 L VGND [dict get $facts leak]"
    }
    if {[dict exists $facts switch]} {
        lappend lines "S1 VPWR X A VGND swon" "S2 X VGND VGND A swoff"
    } elseif {[dict exists $facts pair]} {
        lappend lines "C3 B VGND [dict get $facts input]"
        lappend lines "B1 Y VGND V=v(A,VGND)*v(B,VGND)/1.8"
    } else {
        lappend lines "B1 Y VGND V=v(A,VGND)"
    }
    if {![dict exists $facts switch]} {
        lappend lines "R1 Y X [dict get $facts resistance]"
    }
    if {[dict get $facts capacitance] ne "0"} {
        lappend lines "C2 X VGND [dict get $facts capacitance]"
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# Kit cell with one cell_rise table that holds the grid
proc hand_kit_cell {libfile subckt} {
    set all [dict merge $::cells $::skewed_cells $::shifters]
    foreach name [dict keys $all] {
        if {[bulic::cells::subckt $name] eq $subckt} {
            set facts [dict get $all $name]
            set range {}
            if {[dict exists $::shifters $name]} {
                set range {1.2 2.1}
            }
            set tables {}
            foreach pin [lrange [hand_ports $name] 0 end-3] {
                if {$pin eq "LOW"} {
                    continue
                }
                lappend tables [dict create pin X related_pin $pin group cell_rise kind timing \
                    index_1 [dict get $facts slews] index_2 [dict get $facts loads]]
            }
            return [dict create name $subckt area 5.0 input_voltage_range $range \
                output_voltage_range $range max_capacitance {} max_transition {} \
                tables $tables]
        }
    }
    bulic::fail "cell $subckt not in $libfile"
}

# Kit grid of a hand cell as characterise rounds it, in seconds and farads
proc kit_index {name axis scale} {
    lmap value [dict get $::cells $name $axis] {
        bulic::tables::index_value [expr {$value * $scale}]
    }
}

# ---------------------------------------------------------------------------
# Stand-ins for the kit
# ---------------------------------------------------------------------------

# The kit Liberty and netlists are replaced for the run, so that no kit
# model is read and every session lasts a fraction of a second.
proc use_hand_kit {} {
    set ::saved_folder $bulic::cells::folder
    set bulic::cells::folder $::cells_folder
    rename bulic::cells::kit_ports saved_kit_ports
    proc bulic::cells::kit_ports {name} {
        return [hand_ports $name]
    }
    rename bulic::tables::netlist_text saved_netlist_text
    proc bulic::tables::netlist_text {cell variant} {
        return [hand_netlist [dict get $cell name]]
    }
    rename bulic::kit::cell saved_kit_cell
    proc bulic::kit::cell {libfile subckt} {
        return [hand_kit_cell $libfile $subckt]
    }
    set ::submitted {}
    trace add execution bulic::ngspice::run_all enter record_decks
}

proc restore_kit {} {
    trace remove execution bulic::ngspice::run_all enter record_decks
    rename bulic::kit::cell {}
    rename saved_kit_cell bulic::kit::cell
    rename bulic::tables::netlist_text {}
    rename saved_netlist_text bulic::tables::netlist_text
    rename bulic::cells::kit_ports {}
    rename saved_kit_ports bulic::cells::kit_ports
    set bulic::cells::folder $::saved_folder
}

proc record_decks {command operation} {
    lappend ::submitted [lindex $command 1]
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

# Values of one compose column line of a deck, the unused leading 0 dropped
proc deck_column {deck column} {
    if {![regexp -line "^compose $column\\s+values\\s+0\\s+(.*)\$" $deck -> values]} {
        return -code error "deck has no compose line for $column"
    }
    return $values
}

# Every deck submitted under a name that matches PATTERN, as name deck pairs
proc submitted_decks {pattern} {
    set found {}
    foreach decks $::submitted {
        dict for {name deck} $decks {
            if {[string match $pattern $name]} {
                lappend found $name $deck
            }
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

test characterise-run-1 {the hand cells characterise in one call} -setup {
    use_hand_kit
} -body {
    set results [bulic::tables::characterise [dict keys $cells] $corner plain]
    lsort [dict keys $results]
} -cleanup {
    restore_kit
} -result {hand_curved hand_float hand_good hand_hidden hand_pair hand_slow hand_switch}

# ---------------------------------------------------------------------------
# A good cell
# ---------------------------------------------------------------------------

test characterise-good-1 {the good cell has no failures and its arc is done} -body {
    list [dict get $results hand_good failures] [dict get $results hand_good arcs A_X state]
} -result {{} done}

test characterise-good-2 {the arc has the four tables} -body {
    lsort [dict keys [dict get $results hand_good arcs A_X tables]]
} -result {cell_fall cell_rise fall_transition rise_transition}

# No midpoint of this grid misses, so the index is the kit grid itself
test characterise-good-3 {each table is indexed by the kit grid in seconds and farads} -body {
    set slews [kit_index hand_good slews $time_scale]
    set loads [kit_index hand_good loads $load_scale]
    set found {}
    dict for {group table} [dict get $results hand_good arcs A_X tables] {
        lappend found [expr {[dict get $table index_1] eq $slews}] \
                      [expr {[dict get $table index_2] eq $loads}]
    }
    list $slews $loads $found
} -result {{1e-10 4e-10 1e-09} {1e-15 5e-15 2e-14} {1 1 1 1 1 1 1 1}}

test characterise-good-4 {every table value is a finite positive time} -body {
    set found {}
    dict for {group table} [dict get $results hand_good arcs A_X tables] {
        set good 0
        foreach value [dict get $table values] {
            if {[finite $value] && $value > 0} {
                incr good
            }
        }
        lappend found $group $good
    }
    lsort -stride 2 $found
} -result {cell_fall 9 cell_rise 9 fall_transition 9 rise_transition 9}

# Once the ramp is several time constants long, X trails A by R C
test characterise-good-5 {slow-edge rise delay is the RC time constant} -body {
    set table [dict get $results hand_good arcs A_X tables cell_rise]
    set tau [expr {1e3 * (10e-15 + [lindex [dict get $table index_2] 0])}]
    expr {[relative [lindex [dict get $table values] end-2] $tau] < 0.01}
} -result 1

test characterise-good-6 {the input pin carries its 1 fF on both edges} -body {
    set pin [dict get $results hand_good pins A]
    lmap name {rise_capacitance fall_capacitance capacitance} {
        expr {[relative [dict get $pin $name] 1e-15] < 0.02}
    }
} -result {1 1 1}

# A linear capacitor gives one value at every slew and load
test characterise-good-7 {the capacitance ranges of a linear capacitor hold 1 fF at both ends} -body {
    set pin [dict get $results hand_good pins A]
    set found {}
    foreach name {rise_capacitance_range fall_capacitance_range} {
        lassign [dict get $pin $name] least greatest
        lappend found [expr {$least <= $greatest}] [expr {[relative $least 1e-15] < 0.02}] \
            [expr {[relative $greatest 1e-15] < 0.02}]
    }
    set found
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------------------
# An output that never settles in the sizing window
# ---------------------------------------------------------------------------

# 1 Mohm gives 100 ps into 0.1 fF and 0.5 us into 0.5 pF. X must come within
# the settling share of its rail before the window ends, which takes
# tau ln(1/share), about 0.5 ns and 2.3 us.
test characterise-sizing-2 {the sizing failure names the arc and both points at the largest load} -body {
    set failures [dict get $results hand_slow failures]
    list [llength $failures] \
        [string match "A_X: sizing points failed twice: slew 0.1 ns load 500 fF: *, slew 1 ns load 500 fF: *" \
            [lindex $failures 0]] \
        [string match "pin A: capacitance point failed twice: *not positive*" [lindex $failures 1]]
} -result {2 1 1}

test characterise-sizing-3 {the failed arc has no tables and no grid run} -body {
    set record [dict get $results hand_slow arcs A_X]
    list [dict get $record state] [dict exists $record tables] [dict get $record store] \
        [dict keys [submitted_decks hand_slow.*grid*]]
} -result {failed 0 {} {}}

# Points 0 to 3 are the sizing corners, slew low then high and load low then
# high within each slew, and point 4 is the capacitance of A. Points 5 and 6
# are the leakage states and 7 to 11 the rest of A's capacitance range.
# hand_slow has no input capacitor, so its capacitance points fail too.
test characterise-sizing-4 {only the points that failed are rerun, each alone} -body {
    set found {}
    foreach {name deck} [submitted_decks hand_slow.sizing.*] {
        if {[catch {deck_column $deck point_load} load]} {
            set load capacitance
            set slew {}
        } else {
            set slew [deck_column $deck point_slew]
        }
        lappend found $name $load $slew
    }
    set found
} -result [list hand_slow.sizing.retry1 5e-13 1e-10 hand_slow.sizing.retry3 5e-13 1e-09 \
    {*}[concat {*}[lmap index {4 7 8 9 10 11} {list hand_slow.sizing.retry$index capacitance {}}]]]

test characterise-sizing-5 {a rerun point has a tenth of its first step} -body {
    set sizing_step [dict get [bulic::decks::sizing_timing $header 1e-10] step]
    set found {}
    foreach {name deck} [submitted_decks hand_slow.sizing.retry\[13\]] {
        lappend found [expr {[relative [deck_column $deck point_step] [expr {$sizing_step / 10.0}]] < 1e-3}]
    }
    set slews [kit_index hand_slow slews $time_scale]
    set capacitance_step [dict get [bulic::decks::capacitance_timing $header \
        [lindex $slews [expr {[llength $slews] / 2}]]] step]
    set deck [dict get [submitted_decks hand_slow.sizing.retry4] hand_slow.sizing.retry4]
    regexp -line {^tran (\S+) } $deck -> step
    lappend found [expr {[relative $step [expr {$capacitance_step / 10.0}]] < 1e-3}]
} -result {1 1 1}

test characterise-sizing-6 {the cells that pass take no rerun} -body {
    dict keys [submitted_decks *.retry*]
} -result [list hand_slow.sizing.retry1 hand_slow.sizing.retry3 \
    {*}[lmap index {4 7 8 9 10 11} {string cat hand_slow.sizing.retry $index}]]

test characterise-sizing-7 {the Liberty text leaves out the failed cell only} -body {
    set text [bulic::liberty::text $corner plain $results characterise.test]
    lmap name {hand_good hand_curved hand_slow} {
        string first "cell (\"[bulic::cells::subckt $name]\")" $text
    }
} -match regexp -result {^[1-9][0-9]* [1-9][0-9]* -1$}

# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

test characterise-refine-1 {the curved cell is refined and ends within half the bound} -body {
    set record [dict get $results hand_curved arcs A_X]
    list [dict get $results hand_curved failures] [dict get $record state] \
        [expr {[dict get $record round] >= 1}] \
        [expr {[llength [dict get $record slews]] + [llength [dict get $record loads]] > 6}] \
        [expr {[dict get $record worst_midpoint] <= 0.5}]
} -result {{} done 1 1 1}

test characterise-refine-2 {the refined tables keep the kit grid and fill every point} -body {
    set table [dict get $results hand_curved arcs A_X tables cell_rise]
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set kept {}
    foreach index [list $index_1 $index_2] axis {slews loads} scale [list $time_scale $load_scale] {
        foreach value [kit_index hand_curved $axis $scale] {
            lappend kept [expr {$value in $index}]
        }
    }
    set filled 0
    foreach value [dict get $table values] {
        incr filled [finite $value]
    }
    list $kept [expr {$filled == [llength $index_1] * [llength $index_2]}] \
        [expr {[lsort -real $index_1] eq $index_1 && [lsort -real $index_2] eq $index_2}]
} -result {{1 1 1 1 1 1} 1 1}

# The values a round inserts were midpoints of the round before, so a round
# simulates new midpoints only and no point is run twice.
test characterise-refine-3 {refinement reruns no point} -body {
    set decks [concat [submitted_decks hand_curved.grid] [submitted_decks hand_curved.round*]]
    set seen {}
    set repeated 0
    foreach {name deck} $decks {
        foreach slew [deck_column $deck point_slew] load [deck_column $deck point_load] {
            if {[list $slew $load] in $seen} {
                incr repeated
            }
            lappend seen [list $slew $load]
        }
    }
    list [lsort [dict keys $decks]] $repeated
} -match regexp -result {^\{hand_curved.grid (hand_curved.round[1-4] )*hand_curved.round[1-4]\} 0$}

# ---------------------------------------------------------------------------
# Sessions
# ---------------------------------------------------------------------------

# A 3 by 3 grid has 12 interval midpoints and 4 cell centres
test characterise-session-1 {each cell's sizing and capacitance share one session} -body {
    set found {}
    foreach name [lsort [dict keys $cells]] {
        set deck [dict get [submitted_decks $name.sizing] $name.sizing]
        lappend found $name [deck_column $deck point_load] [regexp -all {capacitance.sp :} $deck]
    }
    set found
} -result {hand_curved {1e-15 2e-14 1e-15 2e-14} 6 hand_float {1e-15 2e-14 1e-15 2e-14} 12\
    hand_good {1e-15 2e-14 1e-15 2e-14} 6\
    hand_hidden {1e-15 2e-14 1e-15 2e-14} 12 hand_pair {1e-15 2e-14 1e-15 2e-14} 12\
    hand_slow {1e-16 5e-13 1e-16 5e-13} 6 hand_switch {1e-15 2e-14 1e-15 2e-14} 6}

test characterise-session-2 {the grid runs with its first midpoints in one session} -body {
    set deck [dict get [submitted_decks hand_good.grid] hand_good.grid]
    list [llength [deck_column $deck point_slew]] [dict keys [submitted_decks hand_good.*]]
} -result {25 {hand_good.sizing hand_good.grid}}

test characterise-session-3 {the grid and each round of refinement run every arc of a cell in one session} -body {
    set decks [submitted_decks hand_pair.*]
    set arcs {}
    foreach {name deck} $decks {
        if {[string match hand_pair.round* $name] || $name eq "hand_pair.grid"} {
            lappend arcs [regexp -all -line {^\* Arc (\S+) to X} $deck]
        }
    }
    list [lsort [lsearch -all -inline -not -glob [dict keys $decks] hand_pair.round*]] \
        [expr {[llength $arcs] >= 2}] [lsort -unique $arcs] \
        [dict get $results hand_pair failures]
} -result {{hand_pair.grid hand_pair.sizing} 1 {2 4} {}}

# ---------------------------------------------------------------------------
# Energy and leakage
# ---------------------------------------------------------------------------

# Each grid point's energy record, against C V squared of its load at 1.8 V
proc switch_energies {edge} {
    set found {}
    dict for {point energy} [dict get $::results hand_switch arcs A_X power points] {
        set cv2 [expr {[lindex $point 1] * 1.8 ** 2}]
        set parts [dict get $energy $edge VPWR]
        lappend found [list [expr {[dict get $parts total] / $cv2}] \
            [expr {[dict get $parts switching] / $cv2}] [expr {[dict get $parts internal] / $cv2}]]
    }
    return $found
}

test characterise-energy-1 {switch cell rise: C V squared total and switching, no internal energy} -body {
    set wrong {}
    foreach shares [switch_energies rise] {
        lassign $shares total switching internal
        if {abs($total - 1.0) > 0.01 || abs($switching - 1.0) > 1e-9 || abs($internal) > 0.01} {
            lappend wrong $shares
        }
    }
    list [llength [switch_energies rise]] $wrong
} -result {9 {}}

test characterise-energy-2 {switch cell fall: no energy from VPWR} -body {
    set wrong {}
    foreach shares [switch_energies fall] {
        lassign $shares total switching internal
        if {abs($total) > 0.01 || $switching != 0 || abs($internal) > 0.01} {
            lappend wrong $shares
        }
    }
    set wrong
} -result {}

test characterise-energy-3 {the energy tables are the internal energy on the arc's grid} -body {
    set record [dict get $results hand_switch arcs A_X]
    set tables [dict get $record power tables]
    set points [dict get $record power points]
    set table [dict get $tables VPWR fall_power]
    set expected {}
    foreach slew [dict get $record slews] {
        foreach load [dict get $record loads] {
            lappend expected [dict get $points [list $slew $load] fall VPWR internal]
        }
    }
    list [dict keys $tables] [lsort [dict keys [dict get $tables VPWR]]] \
        [expr {[dict get $table values] eq $expected}] \
        [expr {[dict get $table index_1] eq [dict get $record slews]}]
} -result {VPWR {fall_power rise_power} 1 1}

# The grid session also holds A switched with B low and B switched with A
# low, which reuse the arc deck, so it names four arcs and a round two.

# The switch's current jumps when it closes, which costs the integral of
# the supply current about 3 % here, so the rise is held to 5 %.
test characterise-hidden-1 {A with B low: C V squared of the inner node on the rise, nothing on the fall} -body {
    set record [dict get $results hand_hidden hidden [list A {B 0}]]
    set cv2 [expr {5e-15 * 1.8 ** 2}]
    set found {}
    foreach edge {rise fall} {
        set values [dict get $record power tables VPWR ${edge}_power values]
        lappend found [llength $values]
        foreach value $values {
            lappend found [expr {$edge eq "rise" ? [relative $value $cv2] < 0.05 : abs($value) < 0.02 * $cv2}]
        }
    }
    list [dict keys [dict get $results hand_hidden hidden]] $found \
        [expr {[dict get $record power tables VPWR rise_power index_1] eq [kit_index hand_hidden slews $time_scale]}]
} -result {{{A {B 0}} {B {A 0}}} {3 1 1 1 3 1 1 1} 1}

test characterise-hidden-2 {B with A low moves nothing from VPWR} -body {
    set cv2 [expr {5e-15 * 1.8 ** 2}]
    lmap value [concat {*}[lmap edge {rise fall} {
        dict get $results hand_hidden hidden [list B {A 0}] power tables VPWR ${edge}_power values
    }]] {expr {abs($value) < 0.02 * $cv2}}
} -result {1 1 1 1 1 1}

# Before the fall of a held input was run from its own operating point,
# M was still at 0 V from the rise and the fall drew nothing.
test characterise-hidden-4 {A with B low: a node left floating by the rise costs C V squared on the fall} -body {
    set record [dict get $results hand_float hidden [list A {B 0}]]
    set cv2 [expr {5e-15 * 1.8 ** 2}]
    set found {}
    foreach edge {rise fall} {
        foreach value [dict get $record power tables VPWR ${edge}_power values] {
            lappend found [expr {$edge eq "fall" ? [relative $value $cv2] < 0.05 : abs($value) < 0.02 * $cv2}]
        }
    }
    list [dict get $results hand_float failures] $found
} -result {{} {1 1 1 1 1 1}}

test characterise-hidden-3 {a cell whose inputs always move the output has no input energy} -body {
    dict get $results hand_good hidden
} -result {}

# With A low, the float cell's switch grounds M, and VPWR leaks V squared
# over the pull-up and the switch. With A high, M floats at VPWR.
test characterise-leakage-1 {every input state has its leakage per power pin, V squared over R where A is low} -body {
    set volts [dict get $corner rails VPWR]
    set expected [expr {$volts ** 2 / ($float_resistance + 1e3)}]
    set found {}
    dict for {state rails} [dict get $results hand_float leakage] {
        set value [dict get $rails VPWR]
        if {[dict get $state A]} {
            lappend found $state [expr {abs($value) < 0.01 * $expected}]
        } else {
            lappend found $state [expr {[relative $value $expected] < 0.01}]
        }
    }
    list [lsort [dict keys [dict get $results hand_pair leakage]]] $found
} -result {{{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {{A 0 B 0} 1 {A 0 B 1} 1 {A 1 B 0} 1 {A 1 B 1} 1}}

# ---------------------------------------------------------------------------
# Energy with unequal thresholds and a derate of 0.5
# ---------------------------------------------------------------------------

# The switch and leaky cells again, at a corner with the header of
# kit_skewed.lib: input thresholds 60 % on a rise and 40 % on a fall, slew
# thresholds 20 to 90 % and 10 to 70 %, and a derate of 0.5. The expected
# values are computed from these numbers as written here.
set skewed_header [bulic::kit::header [file join [file dirname [file normalize [info script]]] \
    cases kit_skewed.lib]]
set skewed_corner [dict replace $corner name skewed header $skewed_header]

test characterise-skew-1 {the switch and leaky cells characterise at the skewed corner} -setup {
    use_hand_kit
} -body {
    set skewed [bulic::tables::characterise {hand_switch hand_leaky} $skewed_corner plain]
    set skewed_submitted $::submitted
    list [dict get $skewed hand_switch failures] [dict get $skewed hand_leaky failures] \
        [dict get $skewed hand_leaky arcs A_X state]
} -cleanup {
    restore_kit
} -result {{} {} done}

# Window times of every point of a cell's arc sessions, as slew and load
# in seconds and farads -> rise_start fall_start stop
proc skewed_windows {name} {
    set windows {}
    foreach decks $::skewed_submitted {
        dict for {deck_name deck} $decks {
            if {![string match $name.grid $deck_name] && ![string match $name.round* $deck_name]} {
                continue
            }
            foreach slew [deck_column $deck point_slew] load [deck_column $deck point_load] \
                    rise [deck_column $deck point_rise] fall [deck_column $deck point_fall] \
                    stop [deck_column $deck point_stop] {
                dict set windows [list [expr {double($slew)}] [expr {double($load)}]] \
                    [list $rise $fall $stop]
            }
        }
    }
    return $windows
}

test characterise-skew-2 {switch cell: C V squared switching and total on the rise, nothing on the fall} -body {
    set wrong {}
    dict for {point energy} [dict get $skewed hand_switch arcs A_X power points] {
        set cv2 [expr {[lindex $point 1] * 1.8 ** 2}]
        set rise [dict get $energy rise VPWR]
        set fall [dict get $energy fall VPWR]
        if {abs([dict get $rise total] / $cv2 - 1.0) > 0.01
                || abs([dict get $rise switching] / $cv2 - 1.0) > 1e-9
                || abs([dict get $rise internal]) > 0.01 * $cv2
                || abs([dict get $fall total]) > 0.01 * $cv2
                || [dict get $fall switching] != 0
                || abs([dict get $fall internal]) > 0.01 * $cv2} {
            lappend wrong $point
        }
    }
    list [dict size [dict get $skewed hand_switch arcs A_X power points]] $wrong
} -result {9 {}}

# VPWR leaks V squared over R from A's 60 % crossing to its fall, and from
# the fall to its 40 % crossing, with the ramps of the slew times the derate
# over each edge's threshold span. A window split at the other edge's
# threshold moves a fifth of the ramp, 28 ps or more, which leaves 14 % of
# C V squared or more in the internal energy.
test characterise-skew-3 {leaky cell: leakage from each threshold crossing, no internal energy on either edge} -body {
    set power [expr {1.8 ** 2 / (10e3 + 1.0)}]
    set windows [skewed_windows hand_leaky]
    set wrong {}
    dict for {point energy} [dict get $skewed hand_leaky arcs A_X power points] {
        lassign $point slew load
        set key [list [expr {double($slew)}] [expr {double($load)}]]
        if {![dict exists $windows $key]} {
            lappend wrong "$point has no deck"
            continue
        }
        lassign [dict get $windows $key] rise_start fall_start stop
        set rise_cross [expr {$rise_start + 0.60 * $slew * 0.5 / 0.7}]
        set fall_cross [expr {$fall_start + 0.60 * $slew * 0.5 / 0.6}]
        set cv2 [expr {$load * 1.8 ** 2}]
        set rise [dict get $energy rise VPWR]
        set fall [dict get $energy fall VPWR]
        if {[relative [dict get $rise leakage] [expr {$power * ($fall_start - $rise_cross)}]] > 1e-3
                || [relative [dict get $fall leakage] [expr {$power * ($fall_cross - $fall_start)}]] > 1e-3
                || abs([dict get $rise internal]) > 0.02 * $cv2
                || abs([dict get $fall internal]) > 0.02 * $cv2} {
            lappend wrong [list $point [dict get $rise internal] [dict get $fall internal] $cv2]
        }
    }
    list [dict size [dict get $skewed hand_leaky arcs A_X power points]] $wrong
} -result {9 {}}

# ---------------------------------------------------------------------------
# Library build
# ---------------------------------------------------------------------------

test characterise-build-1 {a build in which no cell passes fails and writes no library} -setup {
    use_hand_kit
    set out [file join [makeDirectory characterise_lib] bulic_hand.lib]
} -body {
    set code [catch {bulic::liberty::build $corner plain hand_slow $out} message options]
    list $code [dict get $options -errorcode] $message [glob -nocomplain -directory [file dirname $out] *]
} -cleanup {
    restore_kit
    removeDirectory characterise_lib
} -result {1 BULIC {no cell of hand (plain) was characterised, so no library is written} {}}

test characterise-build-2 {a build writes the cells that pass and counts the tables left out} -setup {
    use_hand_kit
    set out [file join [makeDirectory characterise_lib] bulic_hand.lib]
} -body {
    set left_out [bulic::liberty::build $corner plain {hand_good hand_slow} $out]
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list $left_out [regexp -all {cell \("[^"]*"\)} $text] \
        [string match "*hand_good*" $text] [string match "*hand_slow*" $text] \
        [lsort [glob -nocomplain -tails -directory [file dirname $out] *]]
} -cleanup {
    restore_kit
    removeDirectory characterise_lib
} -result {4 1 1 0 {bulic_hand.lib bulic_hand.record}}

# Before the fix the stuck shifter was written without its input range and
# counted as nothing left out
test characterise-build-3 {a shifter whose range fails is left out, counted and named, and the good one keeps its ranges} -setup {
    use_hand_kit
    set out [file join [makeDirectory characterise_lib] bulic_hand.lib]
} -body {
    set left_out [bulic::liberty::build $corner plain {hand_shift_good hand_shift_stuck} $out]
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list $left_out [regexp -all {cell \("[^"]*"\)} $text] \
        [string match "*hand_shift_stuck*" $text] \
        [regexp -all -line {^\s*(in|out)put_voltage_range \(1.2, 2.1\);$} $text]
} -cleanup {
    restore_kit
    removeDirectory characterise_lib
} -match glob -output {*left out hand_shift_stuck at hand (plain): input_voltage_range: functional run with LOW at 1.2 V failed: slew 1 ns load 1 fF: X is * V after A rises, not within 0.018 V of 1.8 V
hand_shift_good              input_voltage_range 1.2 V to 2.1 V, functional run passed at both ends, slowest X settles * ns into its * ns window (LOW at *
hand_shift_good              output_voltage_range 1.2 V to 2.1 V, as the kit cell gives it, no functional run due
wrote *} -result {4 1 0 2}

# the section file that the decks of this file made under build/models
file delete -- [bulic::models::path $models tt]

cleanupTests
