# ---------------------------------------------------------------------------
# sets.test : cell sets, their groups and the choices of bulic lib
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

set cellsFolder $bulic::cells::folder

# Runs SCRIPT with cells/sets.tcl replaced by TEXT in a folder of its own
proc withSets {text script} {
    global cellsFolder
    set folder [makeDirectory sets_cells]
    set channel [open [file join $folder sets.tcl] w]
    puts $channel $text
    close $channel
    set bulic::cells::folder $folder
    set status [catch {uplevel 1 $script} result options]
    set bulic::cells::folder $cellsFolder
    removeDirectory sets_cells
    return -options $options $result
}

set small {dict create small {
    kit {corners {tt_025C_1v80 ss_100C_1v60} variants {plain extracted} cells {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_4}}
    lh  {corners tt_025C_1v80_lh variants plain cells lpflow_lsbuf_lh_isowell_4}
}}

# ---------------------------------------------------------------------------
# The committed sets
# ---------------------------------------------------------------------------

test sets-1.1 {the default set holds every cell at the four kit corners and both shifted groups} -body {
    set groups [bulic::cells::set_named default]
    list [dict keys $groups] [dict get $groups kit corners] [dict get $groups kit variants] \
        [lsort [dict get $groups kit cells]] [dict get $groups lh] [dict get $groups hl]
} -result {{kit lh hl} {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95} {plain extracted}\
    {lpflow_clkbufkapwr_2 lpflow_inputiso1n_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8\
     lpflow_lsbuf_lh_hl_isowell_tap_1 lpflow_lsbuf_lh_isowell_4}\
    {corners tt_025C_1v80_lh variants {plain extracted} cells {lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1}}\
    {corners tt_025C_1v80_hl variants {plain extracted} cells lpflow_lsbuf_lh_hl_isowell_tap_1}}

test sets-1.2 {every cell of the CI sample is described, and every corner of it is built from its group} -body {
    set problems {}
    dict for {group entry} [bulic::cells::set_named ci] {
        foreach name [dict get $entry cells] {
            if {$name ni [bulic::cells::names]} {
                lappend problems "$group: $name has no description"
            }
        }
        foreach corner [dict get $entry corners] {
            if {[catch {bulic::tables::corner $corner [dict get $entry cells]} message]} {
                lappend problems "$group: $message"
            }
        }
    }
    set problems
} -result {}

test sets-1.3 {each group of the CI sample has its signoff configuration} -body {
    lsort -unique [lmap group [dict keys [bulic::cells::set_named ci]] {
        file isfile [file join [bulic::root] [bulic::cells::configuration $group]]
    }]
} -result 1

test sets-1.4 {the kit group has the project's configuration, every other group one of its own} -body {
    lmap group {kit lh hl} {bulic::cells::configuration $group}
} -result {signoff/bulic.toml signoff/bulic-lh.toml signoff/bulic-hl.toml}

# ---------------------------------------------------------------------------
# Sets that fail
# ---------------------------------------------------------------------------

test sets-2.1 {an unknown set fails} -body {
    failure {bulic::cells::set_named nokit_set}
} -result {BULIC {no cell set named nokit_set}}

test sets-2.2 {a set without a group fails} -body {
    withSets {dict create ci {}} {failure {bulic::cells::set_named ci}}
} -result {BULIC {cell set ci has no group}}

test sets-2.3 {a group without cells, corners or variants fails} -body {
    lmap key {cells corners variants} {
        set group [dict create corners tt_025C_1v80 variants plain cells lpflow_isobufsrc_1]
        dict set group $key {}
        withSets "dict create ci {kit {$group}}" {failure {bulic::cells::set_named ci}}
    }
} -result {{BULIC {cell set ci group kit has no cells}} {BULIC {cell set ci group kit has no corners}}\
    {BULIC {cell set ci group kit has no variants}}}

test sets-2.4 {a group that leaves out a key, or names one more, fails} -body {
    list [withSets {dict create ci {kit {corners tt_025C_1v80 variants plain}}} \
            {failure {bulic::cells::set_named ci}}] \
         [withSets {dict create ci {kit {corners tt_025C_1v80 variants plain cells x nokit_key 1}}} \
            {failure {bulic::cells::set_named ci}}]
} -result {{BULIC {cell set ci group kit has no cells}} {BULIC {cell set ci group kit has unknown key nokit_key}}}

test sets-2.5 {a corner in two groups fails, because both would write its library} -body {
    withSets {dict create ci {
        kit {corners {tt_025C_1v80 ss_100C_1v60} variants plain cells lpflow_isobufsrc_1}
        lh  {corners {tt_025C_1v80_lh ss_100C_1v60} variants plain cells lpflow_lsbuf_lh_isowell_4}
    }} {failure {bulic::cells::set_named ci}}
} -result {BULIC {cell set ci holds corner ss_100C_1v60 in groups kit and lh}}

# A corner list with an open brace, quoted so that the sets file reads
set garbled [list dict create ci [list kit [list corners "\{tt_025C_1v80" variants plain cells x]]]

test sets-2.6 {a group name that is not lower-case letters, or a garbled group, fails} -body {
    list [withSets {dict create ci {Kit2 {corners tt_025C_1v80 variants plain cells x}}} \
            {failure {bulic::cells::set_named ci}}] \
         [withSets {dict create ci {kit {corners tt_025C_1v80 variants}}} \
            {failure {bulic::cells::set_named ci}}] \
         [withSets {dict create ci {kit}} {failure {bulic::cells::set_named ci}}] \
         [withSets $::garbled {failure {bulic::cells::set_named ci}}]
} -result {{BULIC {cell set ci: group name 'Kit2' is not lower-case letters}}\
    {BULIC {cell set ci group kit is not a dict with distinct keys}}\
    {BULIC {cell set ci is not a dict with distinct keys}}\
    {BULIC {cell set ci group kit: corners is not a list}}}

set casesFolder [file join [file dirname [file normalize [info script]]] cases sets]

proc caseText {name} {
    global casesFolder
    set channel [open [file join $casesFolder $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test sets-2.7 {a group that names a variant, corner or cell twice fails} -body {
    list [withSets [caseText variant_twice.tcl] {failure {bulic::cells::set_named twice}}] \
         [withSets {dict create ci {kit {corners {tt_025C_1v80 ss_100C_1v60 tt_025C_1v80} variants plain
             cells lpflow_isobufsrc_1}}} {failure {bulic::cells::set_named ci}}] \
         [withSets {dict create ci {kit {corners tt_025C_1v80 variants plain
             cells {lpflow_isobufsrc_1 lpflow_isobufsrc_1}}}} {failure {bulic::cells::set_named ci}}]
} -result {{BULIC {cell set twice group kit names variant plain twice}}\
    {BULIC {cell set ci group kit names corner tt_025C_1v80 twice}}\
    {BULIC {cell set ci group kit names cell lpflow_isobufsrc_1 twice}}}

test sets-2.8 {a group with a variant that the bench does not build fails} -body {
    withSets {dict create ci {kit {corners tt_025C_1v80 variants {plain nokit_variant} cells lpflow_isobufsrc_1}}} \
        {failure {bulic::cells::set_named ci}}
} -result {BULIC {cell set ci group kit names unknown variant nokit_variant (the variants are plain and extracted)}}

# ---------------------------------------------------------------------------
# Choices of bulic lib
# ---------------------------------------------------------------------------

proc chosen {args} {
    set filters [dict merge {group {} corners {} variants {} cells {}} $args]
    return [bulic::cells::set_chosen small $filters]
}

test sets-3.1 {no choice keeps every group whole} -body {
    withSets $small {expr {[chosen] eq [bulic::cells::set_named small]}}
} -result 1

test sets-3.2 {a group, a corner, a variant or a cell keeps the groups that hold it, narrowed} -body {
    withSets $small {
        list [dict keys [chosen group lh]] \
            [chosen corners tt_025C_1v80_lh] \
            [dict get [chosen corners ss_100C_1v60] kit corners] \
            [dict keys [chosen variants extracted]] \
            [dict keys [chosen cells lpflow_isobufsrc_1]] \
            [dict get [chosen cells lpflow_lsbuf_lh_isowell_4] kit cells]
    }
} -result {lh {lh {corners tt_025C_1v80_lh variants plain cells lpflow_lsbuf_lh_isowell_4}}\
    ss_100C_1v60 kit kit lpflow_lsbuf_lh_isowell_4}

test sets-3.3 {a choice that no group holds is named unknown, with what the set holds} -body {
    withSets $small {
        list [failure {chosen corners nokit_corner}] [failure {chosen group nokit}] \
            [failure {chosen variants nokit_variant}] [failure {chosen cells nokit_cell}]
    }
} -result {{BULIC {unknown corner nokit_corner: cell set small holds ss_100C_1v60, tt_025C_1v80, tt_025C_1v80_lh}}\
    {BULIC {unknown group nokit: cell set small holds kit, lh}}\
    {BULIC {unknown variant nokit_variant: cell set small holds extracted, plain}}\
    {BULIC {unknown cell nokit_cell: cell set small holds lpflow_isobufsrc_1, lpflow_lsbuf_lh_isowell_4}}}

test sets-3.4 {choices that exclude each other fail} -body {
    withSets $small {
        list [failure {chosen corners tt_025C_1v80_lh cells lpflow_isobufsrc_1}] \
            [failure {chosen group lh variants extracted}]
    }
} -result {{BULIC {no group of cell set small holds corner tt_025C_1v80_lh with the other choices}}\
    {BULIC {no group of cell set small holds group lh with the other choices}}}

# ---------------------------------------------------------------------------
# Libraries left out
# ---------------------------------------------------------------------------

set leaving {dict create small {
    kit {corners {tt_025C_1v80 ss_100C_1v60 ff_100C_1v95} variants {plain extracted}
         cells lpflow_isobufsrc_1
         left_out {{extracted ss_100C_1v60 "misses by 12 %"} {plain ff_100C_1v95 "misses by 30 %"}}}
}}

test sets-4.1 {a left-out library is dropped from its variant only, with its reason} -body {
    withSets $leaving {
        set entry [dict get [bulic::cells::set_named small] kit]
        list [bulic::cells::built_corners $entry plain] [bulic::cells::built_corners $entry extracted] \
            [bulic::cells::left_out_reason $entry extracted ss_100C_1v60] \
            [bulic::cells::left_out_reason $entry plain ss_100C_1v60]
    }
} -result {{tt_025C_1v80 ss_100C_1v60} {tt_025C_1v80 ff_100C_1v95} {misses by 12 %} {}}

test sets-4.2 {a variant whose every corner is left out has no signoff run} -body {
    withSets {dict create small {
        kit {corners tt_025C_1v80 variants {plain extracted} cells lpflow_isobufsrc_1
             left_out {{extracted tt_025C_1v80 "misses"}}}
    }} {
        set entry [dict get [bulic::cells::set_named small] kit]
        list [bulic::cells::built_corners $entry plain] [bulic::cells::built_corners $entry extracted]
    }
} -result {tt_025C_1v80 {}}

test sets-4.3 {a left-out item with an unknown variant or corner, no reason, a repeat or a bad shape fails} -body {
    set results {}
    foreach item {
        {{nokit_variant tt_025C_1v80 "misses"}}
        {{plain nokit_corner "misses"}}
        {{plain tt_025C_1v80 " "}}
        {{plain tt_025C_1v80 "misses"} {plain tt_025C_1v80 "again"}}
        {{plain tt_025C_1v80}}
        "\{plain"
    } {
        lappend results [withSets [list dict create small [list kit [list corners tt_025C_1v80 \
            variants {plain extracted} cells lpflow_isobufsrc_1 left_out $item]]] \
            {failure {bulic::cells::set_named small}}]
    }
    set results
} -result {{BULIC {cell set small group kit: left_out names variant nokit_variant, which the group does not hold}}\
    {BULIC {cell set small group kit: left_out names corner nokit_corner, which the group does not hold}}\
    {BULIC {cell set small group kit: left_out plain tt_025C_1v80 gives no reason}}\
    {BULIC {cell set small group kit: left_out names plain tt_025C_1v80 twice}}\
    {BULIC {cell set small group kit: left_out item 'plain tt_025C_1v80' is not {variant corner reason}}}\
    {BULIC {cell set small group kit: left_out is not a list}}}

cleanupTests
