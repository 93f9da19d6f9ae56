# ---------------------------------------------------------------------------
# tables.test : interpolation, refinement, units and corners
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set kit sky130_fd_sc_hd

# Lists of numbers equal to within a part in 1e9
proc nearList {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($want - $got) > max(abs($want) * 1e-9, 1e-30)} {
            return 0
        }
    }
    return 1
}
customMatch near nearList

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

# Not a plane, because of the x*y and x*x terms, and no two grid values equal
proc surface {x y} {
    return [expr {1.0 + 3.0 * $x + 0.2 * $y + 0.05 * $x * $y + 0.4 * $x * $x}]
}

set index_1 {1.0 2.0 4.0}
set index_2 {10.0 20.0 30.0 50.0}
set values {}
foreach x $index_1 {
    foreach y $index_2 {
        lappend values [surface $x $y]
    }
}

# Bilinear formula on the cell with corners x0 x1 and y0 y1, also valid
# outside the cell
proc formulaBilinear {x0 x1 y0 y1 x y} {
    set v00 [surface $x0 $y0]
    set v01 [surface $x0 $y1]
    set v10 [surface $x1 $y0]
    set v11 [surface $x1 $y1]
    return [expr {($v00 * ($x1 - $x) * ($y1 - $y) + $v10 * ($x - $x0) * ($y1 - $y)
                   + $v01 * ($x1 - $x) * ($y - $y0) + $v11 * ($x - $x0) * ($y - $y0))
                  / (($x1 - $x0) * ($y1 - $y0))}]
}

test tables-1.1 {grid values all differ} -body {
    llength [lsort -unique -real $values]
} -result 12

test tables-1.2 {off the grid in both axes} -body {
    set got [bulic::tables::interpolate $index_1 $index_2 $values 1.5 25.0]
    list $got [expr {$got != [surface 1.5 25.0]}]
} -match near -result [list [formulaBilinear 1.0 2.0 20.0 30.0 1.5 25.0] 1]

test tables-1.3 {last interval of each axis} -body {
    bulic::tables::interpolate $index_1 $index_2 $values 3.0 40.0
} -match near -result [formulaBilinear 2.0 4.0 30.0 50.0 3.0 40.0]

test tables-1.4 {grid point is exact} -body {
    expr {[bulic::tables::interpolate $index_1 $index_2 $values 2.0 30.0]
          == [surface 2.0 30.0]}
} -result 1

test tables-1.5 {past the last index value extrapolates} -body {
    bulic::tables::interpolate $index_1 $index_2 $values 5.0 60.0
} -match near -result [formulaBilinear 2.0 4.0 30.0 50.0 5.0 60.0]

test tables-1.6 {before the first index value extrapolates} -body {
    bulic::tables::interpolate $index_1 $index_2 $values 0.5 5.0
} -match near -result [formulaBilinear 1.0 2.0 10.0 20.0 0.5 5.0]

# The bad pair is away from the interval that holds the value, so the
# whole index has to be checked.
test tables-2.1 {index that turns back} -body {
    bulic::tables::bracket {1.0 3.0 2.0 4.0} 3.5
} -returnCodes error -errorCode BULIC -match glob -result {*must increase*}

test tables-2.2 {index with a repeated value} -body {
    bulic::tables::bracket {1.0 2.0 2.0 3.0} 2.5
} -returnCodes error -errorCode BULIC -match glob -result {*must increase*}

test tables-2.3 {index of one value} -body {
    bulic::tables::bracket {1.0} 1.0
} -returnCodes error -errorCode BULIC -match glob -result {*needs two values*}

# ---------------------------------------------------------------------------
# Error bound
# ---------------------------------------------------------------------------

test tables-3.1 {floor below the switch-over} -body {
    expr {[bulic::tables::bound 10e-12] == 2e-12}
} -result 1

test tables-3.2 {percentage above the switch-over} -body {
    bulic::tables::bound 100e-12
} -match near -result 5e-12

test tables-3.3 {switch-over is exactly the floor} -body {
    expr {[bulic::tables::bound 40e-12] == 2e-12}
} -result 1

test tables-3.4 {negative delay uses its magnitude} -body {
    list [bulic::tables::bound -100e-12] [bulic::tables::bound -10e-12]
} -match near -result {5e-12 2e-12}

# ---------------------------------------------------------------------------
# Midpoints and misses on synthetic stores
# ---------------------------------------------------------------------------

set groups {cell_rise cell_fall rise_transition fall_transition}
set slews  [lmap value {10e-12 50e-12 200e-12 800e-12} {bulic::tables::index_value $value}]
set loads  [lmap value {1e-15 5e-15 20e-15 80e-15} {bulic::tables::index_value $value}]

# Grid and midpoint figures of SURFACE, a command taking group, slew, load
proc surfaceStore {slews loads surface} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    lappend points {*}[bulic::tables::midpoints $slews $loads]
    set store {}
    foreach point $points {
        lassign $point slew load
        foreach group $::groups {
            dict set store $point $group [{*}$surface $group $slew $load]
        }
    }
    return $store
}

proc planeSurface {group slew load} {
    set coefficients {
        cell_rise       {40e-12 0.30 2e3}
        cell_fall       {35e-12 0.25 1.5e3}
        rise_transition {20e-12 0.10 4e3}
        fall_transition {15e-12 0.08 3e3}
    }
    lassign [dict get $coefficients $group] base per_slew per_load
    return [expr {$base + $per_slew * $slew + $per_load * $load}]
}

# Midpoint errors 0.4, 5.6 and 90 ps against bounds of about 2.8, 4.5
# and 10 ps, so the upper two slew intervals miss
proc slewCurveSurface {group slew load} {
    return [expr {[planeSurface $group $slew $load] + 1e9 * $slew * $slew}]
}

# A fall delay that crosses zero at the longest slew between the second and
# third load, with a kink there that fades out towards the slew below. The
# load midpoint of that row misses by 2.5 fF * KINK and the centre of the
# cell by half of it, while every other midpoint is exact.
proc kinkSurface {kink group slew load} {
    if {$group ne "cell_fall"} {
        return [planeSurface $group $slew $load]
    }
    set weight [expr {max(0.0, ($slew - 200e-12) / 600e-12)}]
    return [expr {30e-12 - 0.05 * $slew + 1e3 * $load
                  + $kink * $weight * max(0.0, $load - 10e-15)}]
}

test tables-4.1 {midpoints of every interval and every cell centre} -body {
    lsort [bulic::tables::midpoints {1e-11 3e-11} {1e-15 3e-15 5e-15}]
} -result [lsort {
    {2e-11 1e-15} {2e-11 3e-15} {2e-11 5e-15}
    {2e-11 2e-15} {2e-11 4e-15}
    {1e-11 2e-15} {3e-11 2e-15} {1e-11 4e-15} {3e-11 4e-15}
}]

test tables-4.2 {plane splits nothing} -body {
    lassign [bulic::tables::misses $slews $loads \
        [surfaceStore $slews $loads planeSurface]] split_slews split_loads worst
    list $split_slews $split_loads [expr {$worst < 1e-6}]
} -result {{} {} 1}

test tables-4.3 {curvature in slew splits slew intervals only} -body {
    lrange [bulic::tables::misses $slews $loads \
        [surfaceStore $slews $loads slewCurveSurface]] 0 1
} -result {{1 2} {}}

test tables-4.4 {zero-crossing kink just past half the bound} -body {
    lrange [bulic::tables::misses $slews $loads \
        [surfaceStore $slews $loads [list kinkSurface [expr {1.01e-12 / 2.5e-15}]]]] 0 1
} -result {{} 1}

test tables-4.5 {zero-crossing kink just inside half the bound} -body {
    lrange [bulic::tables::misses $slews $loads \
        [surfaceStore $slews $loads [list kinkSurface [expr {0.99e-12 / 2.5e-15}]]]] 0 1
} -result {{} {}}

# Here the cell centre misses too, by 2 ps, and must still split only the
# load interval.
test tables-4.6 {large kink splits only its load interval} -body {
    lrange [bulic::tables::misses $slews $loads \
        [surfaceStore $slews $loads [list kinkSurface [expr {4e-12 / 2.5e-15}]]]] 0 1
} -result {{} 1}

# Separable curvature in the last interval of each axis, below 40 ps so the
# bound is 2 ps. The slew midpoints miss by 0.9 ps (0.45 of the bound), the
# load midpoints by 0.6 ps (0.30), and the centre of the last cell by their
# sum, 1.5 ps (0.75). Neither axis explains the centre alone.
proc sharedCurveSurface {group slew load} {
    if {$group ne "cell_rise"} {
        return 10e-12
    }
    return [expr {10e-12 + 1e7 * max(0.0, $slew - 200e-12) ** 2
                  + 6.6667e14 * max(0.0, $load - 20e-15) ** 2}]
}

test tables-4.9 {a centre no axis explains alone splits only the axis that explains more} -body {
    lrange [bulic::tables::misses $slews $loads [surfaceStore $slews $loads sharedCurveSurface]] 0 1
} -result {2 {}}

proc sharedCurveSwapped {group slew load} {
    if {$group ne "cell_rise"} {
        return 10e-12
    }
    return [expr {10e-12 + 6.6667e6 * max(0.0, $slew - 200e-12) ** 2
                  + 1e15 * max(0.0, $load - 20e-15) ** 2}]
}

test tables-4.10 {the same with the larger share on the load axis} -body {
    lrange [bulic::tables::misses $slews $loads [surfaceStore $slews $loads sharedCurveSwapped]] 0 1
} -result {{} 2}

# Two midpoints below 40 ps, so both bounds are 2 ps
proc twoErrors {first second} {
    set store [surfaceStore $::slews $::loads planeSurface]
    set slew_point [list [bulic::tables::midpoint $::slews 0] [lindex $::loads 0]]
    set load_point [list [lindex $::slews 0] [bulic::tables::midpoint $::loads 0]]
    dict set store $slew_point rise_transition \
        [expr {[dict get $store $slew_point rise_transition] + $first}]
    dict set store $load_point fall_transition \
        [expr {[dict get $store $load_point fall_transition] + $second}]
    return [bulic::tables::misses $::slews $::loads $store]
}

test tables-4.7 {worst ratio when the first midpoint is worse} -body {
    lassign [twoErrors 0.7e-12 0.4e-12] split_slews split_loads worst
    list [llength $split_slews] [llength $split_loads] $worst
} -match near -result {0 0 0.35}

test tables-4.8 {worst ratio when the second midpoint is worse} -body {
    lassign [twoErrors 0.4e-12 0.7e-12] split_slews split_loads worst
    list [llength $split_slews] [llength $split_loads] $worst
} -match near -result {0 0 0.35}

# ---------------------------------------------------------------------------
# Splitting
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Refinement rounds on a synthetic arc
# ---------------------------------------------------------------------------

# The kit grid of SLEEP to X of lpflow_isobufsrc_8 at tt. Its fall delay
# crosses zero at the longest slews, where it bends with the load as the
# output starts to fall before the input has crossed its threshold.
set kit_slews [lmap value {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} {
    bulic::tables::index_value [expr {$value * 1e-9}]}]
set kit_loads [lmap value {0.0005 0.001536 0.00471858 0.0144955 0.04453 0.136796 0.420237} {
    bulic::tables::index_value [expr {$value * 1e-12}]}]

proc crossingSurface {group slew load} {
    if {$group ne "cell_fall"} {
        return [expr {20e-12 + 1.2e3 * $load + 0.3 * $slew}]
    }
    return [expr {10e-12 + 1.2e3 * $load + $slew * (0.5 * (1 - exp(-$load / 30e-15)) - 0.15)}]
}

# A step of 50 ps at 100 fF that no split can bring within the bound
proc stepSurface {group slew load} {
    return [expr {[planeSurface $group $slew $load] + ($load > 100e-15 ? 50e-12 : 0.0)}]
}

# Runs the arc's rounds as characterise does, each asked point taken from
# SURFACE, and returns the arc's record and the cell's failures
proc refine {surface slews loads} {
    set work [dict create cell [dict create arcs [dict create arc [dict create arc {} \
        slews $slews loads $loads kit_slews $slews store {} round 0 state grid]]]]
    while {[set points [bulic::tables::next_points work cell arc]] ne {}} {
        foreach point $points {
            foreach group $::groups {
                dict set work cell arcs arc store $point $group [{*}$surface $group {*}$point]
            }
        }
    }
    set failures [expr {[dict exists $work cell failures] ? [dict get $work cell failures] : {}}]
    return [list [dict get $work cell arcs arc] $failures]
}

# Worst error of the refined tables over the bound, at four fractions of
# every interval on both axes, none of them a midpoint
proc worstOffGrid {record surface} {
    set slews [dict get $record slews]
    set loads [dict get $record loads]
    set tables [bulic::tables::table_values $slews $loads [dict get $record store]]
    set worst 0.0
    foreach group $::groups {
        for {set i 0} {$i < [llength $slews] - 1} {incr i} {
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                foreach fx {0.13 0.37 0.71 0.93} fy {0.11 0.29 0.62 0.88} {
                    set slew [expr {[lindex $slews $i] + $fx * ([lindex $slews $i+1] - [lindex $slews $i])}]
                    set load [expr {[lindex $loads $j] + $fy * ([lindex $loads $j+1] - [lindex $loads $j])}]
                    set value [{*}$surface $group $slew $load]
                    set estimate [bulic::tables::interpolate $slews $loads [dict get $tables $group] $slew $load]
                    set worst [expr {max($worst, abs($estimate - $value) / [bulic::tables::bound $value])}]
                }
            }
        }
    }
    return $worst
}

test tables-10.1 {a fall delay that crosses zero at 1.5 ns is refined until it meets the bound} -body {
    lassign [refine crossingSurface $kit_slews $kit_loads] record failures
    set slew [lindex $kit_slews end]
    list [expr {[crossingSurface cell_fall $slew [lindex $kit_loads 0]] < 0}] \
        [expr {[crossingSurface cell_fall $slew [lindex $kit_loads end]] > 0}] \
        [dict get $record state] $failures [expr {[llength [dict get $record loads]] > 7}] \
        [expr {[worstOffGrid $record crossingSurface] <= 1.0}]
} -result {1 1 done {} 1 1}

test tables-10.2 {a table that still misses after the last round fails its arc with the error} -body {
    lassign [refine stepSurface $kit_slews $kit_loads] record failures
    list [dict get $record state] [llength $failures] \
        [string match "arc: midpoints still miss by * of the bound after 4 rounds" [lindex $failures 0]]
} -result {failed 1 1}

test tables-5.1 {split inserts midpoints and keeps the index sorted} -body {
    bulic::tables::split_index {1e-11 2.5e-11 1e-10} {1 0}
} -result {1e-11 1.75e-11 2.5e-11 6.25e-11 1e-10}

test tables-5.2 {split midpoints have six significant digits} -body {
    set index [bulic::tables::split_index {1e-11 2.30506e-11 5.31329e-11} {0 1}]
    list $index [expr {$index eq [lmap value $index {bulic::tables::index_value $value}]}]
} -result {{1e-11 1.65253e-11 2.30506e-11 3.80918e-11 5.31329e-11} 1}

test tables-5.3 {index values are rounded once} -body {
    list [bulic::tables::index_value 1.234567891e-11] \
        [bulic::tables::index_value [bulic::tables::index_value 1.234567891e-11]]
} -result {1.23457e-11 1.23457e-11}

# ---------------------------------------------------------------------------
# Units and corners
# ---------------------------------------------------------------------------

test tables-6.1 {Liberty units in SI} -body {
    lmap unit {1ns {1.0 pf} 1kohm 1nW 1mA 1V} {bulic::tables::unit_scale $unit}
} -match near -result {1e-9 1e-12 1e3 1e-9 1e-3 1.0}

test tables-6.2 {unit with an unknown suffix} -body {
    bulic::tables::unit_scale {1 parsec}
} -returnCodes error -errorCode BULIC -match glob -result {*not understood*}

test tables-6.3 {unit with no number} -body {
    bulic::tables::unit_scale abc
} -returnCodes error -errorCode BULIC -match glob -result {*not understood*}

# Values as written in the kit's tt_025C_1v80 Liberty file: its operating
# conditions, its voltage_map lines in file order, and its thresholds
test tables-7.1 {tt corner follows the kit header} -body {
    set corner [bulic::tables::corner tt_025C_1v80]
    set header [dict get $corner header]
    list [dict get $corner process] [dict get $corner temperature] \
        [dict get $corner voltage] [dict get $corner rails] \
        [lmap name {input_threshold_pct_rise input_threshold_pct_fall
                    output_threshold_pct_rise output_threshold_pct_fall
                    slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                    slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
                    slew_derate_from_library time_unit capacitive_load_unit} {
            dict get $header $name
        }]
} -result {tt 25.0 1.8 {VSS 0.0 KAPWR 1.8 LOWLVPWR 1.8 VGND 0.0 VNB 0.0 VPB 1.8 VPWR 1.8 VPWRIN 1.8}\
    {50.0 50.0 50.0 50.0 20.0 80.0 20.0 80.0 1.0 1ns {1.0 pf}}}

# index_1 and index_2 of cell_rise of A to X of lpflow_isobufsrc_1 in the
# kit's tt_025C_1v80 file, in ns and pF there
test tables-7.2 {the kit grid of an arc is the kit file's index in seconds and farads} -body {
    set corner [bulic::tables::corner tt_025C_1v80]
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    set kit_cell [bulic::kit::cell [dict get $corner libfile] sky130_fd_sc_hd__lpflow_isobufsrc_1]
    set arc [bulic::tables::capacitance_arc $cell A]
    lassign [bulic::tables::kit_grid $corner $kit_cell $arc] slews loads
    list [nearList {1e-11 2.30506e-11 5.31329e-11 1.22474e-10 2.82311e-10 6.50743e-10 1.5e-9} $slews] \
        [nearList {5e-16 1.17076e-15 2.74138e-15 6.41901e-15 1.50303e-14 3.51939e-14 8.24074e-14} $loads] \
        [bulic::tables::capacitance_condition $corner $kit_cell $arc]
} -result {1 1 {1.22474e-10 5e-16}}

test tables-8.1 {capacitance ranges take the least and greatest of each edge, in either order} -body {
    set first  {rise_capacitance 1.2e-15 fall_capacitance 0.9e-15}
    set second {rise_capacitance 1.0e-15 fall_capacitance 1.1e-15}
    list [bulic::tables::capacitance_ranges [list $first $second]] \
         [bulic::tables::capacitance_ranges [list $second $first]]
} -result [lrepeat 2 {rise_capacitance_range {1.0e-15 1.2e-15} fall_capacitance_range {0.9e-15 1.1e-15}}]

test tables-8.2 {a range of no point fails} -body {
    bulic::tables::capacitance_ranges {}
} -returnCodes error -errorCode BULIC -match glob -result {*at least one point*}

test tables-8.3 {a point without its fall capacitance fails} -body {
    bulic::tables::capacitance_ranges {{rise_capacitance 1e-15}}
} -returnCodes error -match glob -result {*fall_capacitance*}

# ---------------------------------------------------------------------------
# Pin limits written to the library
# ---------------------------------------------------------------------------

# max_capacitance of an output and max_transition of an input are the last
# load and slew of their arcs' grids, the least over the arcs
proc limitResult {arcs} {
    set records {}
    foreach {name from to slews loads} $arcs {
        dict set records $name [dict create arc [dict create from $from to $to] \
            slews $slews loads $loads]
    }
    return [dict create arcs $records]
}

test tables-9.1 {max_capacitance is the least last load over the arcs into the pin, in either order} -body {
    set first  {A_X     A     X {1e-11 1.5e-9} {5e-16 2e-14 8.2e-14}}
    set second {SLEEP_X SLEEP X {1e-11 1.5e-9} {5e-16 6.1e-14}}
    list [bulic::liberty::index_limit [limitResult [concat $first $second]] to X loads] \
         [bulic::liberty::index_limit [limitResult [concat $second $first]] to X loads]
} -result {6.1e-14 6.1e-14}

test tables-9.2 {max_transition is the least last slew over the arcs from the pin, in either order} -body {
    set first  {A_X A X {1e-11 4e-10 1.5e-9} {5e-16 8.2e-14}}
    set second {A_Y A Y {1e-11 9e-10} {5e-16 8.2e-14}}
    list [bulic::liberty::index_limit [limitResult [concat $first $second]] from A slews] \
         [bulic::liberty::index_limit [limitResult [concat $second $first]] from A slews]
} -result {9e-10 9e-10}

test tables-9.3 {a pin that no arc starts from has no limit} -body {
    bulic::liberty::index_limit [limitResult {A_X A X {1e-11 1.5e-9} {5e-16 8.2e-14}}] from SLEEP slews
} -result {}

rename limitResult      {}
rename nearList         {}
rename surface          {}
rename formulaBilinear     {}
rename surfaceStore     {}
rename planeSurface     {}
rename slewCurveSurface {}
rename kinkSurface      {}
rename twoErrors        {}
unset kit index_1 index_2 values groups slews loads
unset -nocomplain first second
cleanupTests
