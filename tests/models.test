# ---------------------------------------------------------------------------
# models.test : the model section file that every deck loads
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require bulic

set cases [file join $root tests cases]
set kit sky130_fd_sc_hd
set library [bulic::kit::path $kit models]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

# Include lines of a section as absolute paths, in order
proc includes {text folder} {
    set paths {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            lappend paths [file normalize [file join $folder $path]]
        }
    }
    return $paths
}

# Lines of section SECTION in the kit file, as the kit writes them
proc kit_section {library section} {
    set channel [open $library r]
    set text [read $channel]
    close $channel
    regexp "\\n\\.lib $section\\n(.*?)\\n\\.endl $section\\n" $text -> body
    return $body
}

# ---------------------------------------------------------------------------
# Section text
# ---------------------------------------------------------------------------

foreach section {tt ss ff} {
    test models-1.$section "section $section keeps every line, its includes absolute" -body {
        set text [bulic::models::section_text $library $section]
        set body [kit_section $library $section]
        set kept [lmap line [split $text \n] {
            if {[string match "\\* Section *" $line] || [string match "\\* Written *" $line]
                    || [string match ".include *" $line]} continue
            set line
        }]
        set others [lmap line [split $body \n] {
            if {[string match ".include *" $line]} continue
            set line
        }]
        list [expr {[includes $text /] eq [includes $body [file dirname $library]]}] \
            [llength [includes $text /]] [expr {[join $kept \n] eq "[join $others \n]\n"}] \
            [regexp -line {^\.include "/} $text] [regexp -line {^\.include [^"]} $text]
    } -result {1 13 1 1 0}
}

test models-2.1 {a section that the kit file does not hold fails} -body {
    failure {bulic::models::section_text $library nokit}
} -match glob -result {BULIC {*sky130.lib.spice has no section nokit}}

test models-2.2 {a section name that is no plain word fails} -body {
    failure {bulic::models::section_text $library {tt ss}}
} -result {BULIC {model section 'tt ss' is not a plain word}}

foreach {number name pattern} {
    3 models_nested.lib   {*models_nested.lib line 3: section tt calls .lib, which is not copied}
    4 models_open.lib     {*models_open.lib: section tt has no .endl}
    5 models_include.lib  {*models_include.lib line 3: include not understood: .include "a b.spice"}
    6 models_missing.lib  {model library *models_missing.lib does not exist}
} {
    test models-2.$number "section fails: $name" -body {
        failure {bulic::models::section_text [file join $cases $name] tt}
    } -match glob -result [list BULIC $pattern]
}

# ---------------------------------------------------------------------------
# File and deck path
# ---------------------------------------------------------------------------

test models-3.1 {the deck path leads from the run folder to the written file} -body {
    set relative [bulic::models::deck_path $library tt]
    set target [file normalize [file join [bulic::ngspice::run_folder w0] $relative]]
    set channel [open $target r]
    set text [read $channel]
    close $channel
    list [file pathtype $relative] [string match "../*" $relative] \
        [expr {$text eq [bulic::models::section_text $library tt]}] \
        [glob -nocomplain -directory [file dirname $target] *.tmp]
} -result {relative 1 1 {}}

test models-3.2 {two libraries with a section of one name get two files} -body {
    set other [makeFile ".lib tt\n.param x=1\n.endl tt\n" models_other.lib]
    expr {[bulic::models::write $library tt] ne [bulic::models::write $other tt]}
} -cleanup {
    file delete -- [bulic::models::path $other tt]
} -result 1

test models-3.3 {a kit file changed in place changes the key of the same deck} -body {
    set inner [makeFile "* inner\n" models_inner.spice]
    set outer [makeFile ".lib tt\n.include models_inner.spice\n.endl tt\n" models_outer.lib]
    set deck ".include \"[bulic::models::deck_path $outer tt]\"\n"
    set before [bulic::ngspice::key $deck]
    makeFile "* inner, changed\n" models_inner.spice
    bulic::ngspice::forget_models
    set after [bulic::ngspice::key $deck]
    expr {$before ne $after}
} -cleanup {
    file delete -- [bulic::models::path $outer tt]
} -result 1

test models-3.4 {a models folder that can't be made fails with one bench error} -setup {
    set saved_root $bulic::root
    set saved_written $bulic::models::written
    set bulic::root [file join $root build tests models-blocked]
    file delete -force $bulic::root
    bulic::write [file join $bulic::root build models] "* a file where the folder goes\n"
} -body {
    set bulic::models::written [dict create]
    failure {bulic::models::write $library tt}
} -cleanup {
    file delete -force $bulic::root
    set bulic::root $saved_root
    set bulic::models::written $saved_written
} -match glob -result {BULIC {model section */models-blocked/build/models/sky130.lib.spice.*.tt.spice not written: *}}

# ---------------------------------------------------------------------------
# One key in two copies of the checkout
# ---------------------------------------------------------------------------

# Each copy prints the key of the same session deck of lpflow_isobufsrc_1.
# The second copy's path holds a space, and it also runs the deck.
set copies [file join $root build tests models-copies]
proc copy {name} {
    global root copies
    set target [file join $copies $name]
    file delete -force $target
    file mkdir $target
    foreach part {bin bulic cells decks} {
        file copy [file join $root $part] $target
    }
    return $target
}

set key_script {
    lappend auto_path [lindex $argv 0]
    package require bulic
    set cell [bulic::cells::load lpflow_isobufsrc_1]
    set corner [bulic::tables::corner tt_025C_1v80]
    set arc [lindex [dict get $cell arcs] 0]
    set point [dict merge [bulic::decks::sizing_timing [dict get $corner header] 1e-11] {slew 1e-11 load 5e-16}]
    set deck [bulic::decks::arc $cell $corner plain [bulic::netlist::plain $cell] $arc [list $point]]
    puts [bulic::ngspice::key $deck]
    if {[lindex $argv 1] eq "run"} {
        set result [dict get [bulic::ngspice::run_all [dict create one $deck]] one]
        puts [lindex [bulic::ngspice::point $result 0] 0]
    }
}

test models-4.1 {the same deck gets one key in two copies, and runs in a path with a space} -body {
    set first [copy first]
    set second [copy "second copy"]
    set script [makeFile $key_script models_key.tcl]
    set one [exec tclsh $script $first 2>@1]
    set two [split [exec env BULIC_CACHE=[file join $copies cache] tclsh $script $second run 2>@1] \n]
    list [expr {$one eq [lindex $two 0]}] [lindex $two end]
} -cleanup {
    file delete -force $copies
} -result {1 pass}

# Checkouts on either side of the library's path, so a digest that lists
# its files by path would put the section file first in one and last in
# the other
test models-4.2 {one key in checkouts whose paths sort on either side of the library} -setup {
    set saved_root $bulic::root
    set saved_written $bulic::models::written
    set order [file join $root build tests models-order]
    file delete -force $order
    file mkdir [file join $order m]
    set inner [file join $order m inner.spice]
    set outer [file join $order m outer.lib]
    bulic::write $inner "* inner\n"
    bulic::write $outer ".lib tt\n.include inner.spice\n.endl tt\n"
} -body {
    set keys {}
    foreach checkout {a z} {
        set bulic::root [file join $order $checkout]
        set bulic::models::written [dict create]
        bulic::ngspice::forget_models
        lappend keys [bulic::ngspice::key ".include \"[bulic::models::deck_path $outer tt]\"\n"]
    }
    expr {[lindex $keys 0] eq [lindex $keys 1]}
} -cleanup {
    set bulic::root $saved_root
    set bulic::models::written $saved_written
    bulic::ngspice::forget_models
    file delete -force $order
} -result 1

# The digest is kept for the files a deck names. Two decks that name the
# same files in another order must still each get the key they get alone.
test models-4.3 {a deck's key does not depend on the decks keyed before it} -setup {
    set one [makeFile "* one\n" models_one.spice]
    set two [makeFile "* two\n" models_two.spice]
    bulic::ngspice::forget_models
} -body {
    set forward ".include \"$one\"\n.include \"$two\"\n"
    set backward ".include \"$two\"\n.include \"$one\"\n"
    set alone [bulic::ngspice::key $backward]
    bulic::ngspice::forget_models
    bulic::ngspice::key $forward
    expr {[bulic::ngspice::key $backward] eq $alone}
} -cleanup {
    bulic::ngspice::forget_models
    removeFile models_one.spice
    removeFile models_two.spice
} -result 1

# ---------------------------------------------------------------------------
# Identity with the kit file
# ---------------------------------------------------------------------------

# Both edges of the first arc at the least and greatest kit slew and load,
# and every leakage state with each supply current, as one session
proc identity_deck {cell_name corner variant} {
    set cell [bulic::cells::load $cell_name]
    set kit_cell [bulic::kit::cell [dict get $corner libfile] [bulic::cells::subckt $cell_name]]
    set arc [lindex [dict get $cell arcs] 0]
    lassign [bulic::tables::kit_grid $corner $kit_cell $arc] slews loads
    set points [bulic::tables::sizing_points [dict get $corner header] $slews $loads]
    set groups [list [dict create kind arc arc $arc points $points] \
        [dict create kind leakage points [bulic::measure::states $cell]]]
    set netlist [expr {$variant eq "plain" ? [bulic::netlist::plain $cell] : [bulic::extract::netlist $cell]}]
    return [bulic::decks::session $cell $corner $variant $netlist identity $groups]
}

# The same deck reading the kit file, as decks did before
proc kit_deck {deck corner} {
    set line ".lib \"[dict get $corner models]\" [dict get $corner process]"
    if {![regsub -line {^\.include "\.\./[^"]+"$} $deck $line result]} {
        error "no model include in the deck"
    }
    return $result
}

# Pairs of results that differ in any printed figure, or a point that did
# not pass
proc differences {results pairs} {
    set found {}
    foreach {one two} $pairs {
        set first [dict get $results $one points]
        set second [dict get $results $two points]
        if {[dict keys $first] ne [dict keys $second]} {
            lappend found "$one: other points"
            continue
        }
        dict for {index point} $first {
            set other [dict get $second $index]
            if {[dict get $point status] ne "pass" || [dict get $other status] ne "pass"} {
                lappend found "$one point $index: [dict get $point status] [dict get $other status]"
            } elseif {[dict get $point figures] ne [dict get $other figures]} {
                lappend found "$one point $index: figures differ"
            }
        }
    }
    return $found
}

set shifters {lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1}
set runs {}
foreach corner_name {tt_025C_1v80 ss_100C_1v60 ff_100C_1v95} {
    foreach cell {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_4} {
        lappend runs $cell $corner_name plain
    }
}
foreach cell {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_4} {
    lappend runs $cell tt_025C_1v80 extracted
}
foreach cell $shifters {
    lappend runs $cell tt_025C_1v80_lh plain
}

test models-5.1 {every printed figure is equal with the kit file and the section file} -setup {
    bulic::extract::run {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_4}
    set saved $bulic::ngspice::cache_folder
    set bulic::ngspice::cache_folder [file join $root build tests models-cache]
    file delete -force $bulic::ngspice::cache_folder
} -body {
    set decks [dict create]
    set pairs {}
    foreach {cell corner_name variant} $runs {
        set corner [bulic::tables::corner $corner_name $shifters]
        set deck [identity_deck $cell $corner $variant]
        set name "$cell $corner_name $variant"
        dict set decks "$name section" $deck
        dict set decks "$name kit" [kit_deck $deck $corner]
        lappend pairs "$name section" "$name kit"
    }
    set results [bulic::ngspice::run_all $decks]
    list [llength $pairs] [differences $results $pairs]
} -cleanup {
    file delete -force $bulic::ngspice::cache_folder
    set bulic::ngspice::cache_folder $saved
} -result {20 {}}

# A section file with the fet parameters dropped must show up as a
# difference, so the comparison above can fail
test models-5.2 {a section file with one include dropped differs from the kit file} -setup {
    set saved $bulic::ngspice::cache_folder
    set bulic::ngspice::cache_folder [file join $root build tests models-cache]
    file delete -force $bulic::ngspice::cache_folder
} -body {
    set corner [bulic::tables::corner tt_025C_1v80]
    set deck [identity_deck lpflow_isobufsrc_1 $corner plain]
    set text [bulic::models::section_text $library tt]
    set dropped [regsub -line {^\.include "[^"]*parameters_fet_tt\.spice"\n} $text ""]
    set path [makeFile $dropped models_dropped.spice]
    regsub -line {^\.include "\.\./[^"]+"$} $deck ".include \"$path\"" broken
    if {[catch {bulic::ngspice::run_all [dict create broken $broken kit [kit_deck $deck $corner]]} results]} {
        set found [list "run failed: $results"]
    } else {
        set found [differences $results {broken kit}]
    }
    expr {[llength $found] > 0}
} -cleanup {
    file delete -- [bulic::ngspice::build_dir failed broken.sp] [bulic::ngspice::build_dir failed broken.log] \
        [bulic::ngspice::build_dir failed kit.sp] [bulic::ngspice::build_dir failed kit.log]
    file delete -force $bulic::ngspice::cache_folder
    set bulic::ngspice::cache_folder $saved
} -result 1

# A failed deck is kept in build/failed, one folder nearer the checkout than
# a run folder, so its model section must be named by its full path there
test models-6.1 {a failed deck is kept naming its model section by its full path} -body {
    set deck ".include \"[bulic::models::deck_path $library tt]\"\n.bogus 1 2\n.control\necho \"bulic point 0 begin\"\nquit\n.endc\n.end\n"
    set deck "* models.test saved deck\n* bulic points 1\n$deck"
    set result [dict get [bulic::ngspice::run_all [dict create models_saved $deck]] models_saved]
    set channel [open [bulic::ngspice::build_dir failed models_saved.sp] r]
    set saved [read $channel]
    close $channel
    regexp -line {^\.include "([^"]+)"$} $saved -> path
    list [dict get $result status] [file pathtype $path] \
        [expr {[file normalize $path] eq [bulic::models::write $library tt]}]
} -cleanup {
    file delete -- [bulic::ngspice::build_dir failed models_saved.sp] [bulic::ngspice::build_dir failed models_saved.log]
} -result {error absolute 1}

cleanupTests
