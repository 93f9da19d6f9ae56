# ---------------------------------------------------------------------------
# extract.tcl : Magic netlists of the extracted variant
# ---------------------------------------------------------------------------

namespace eval bulic::extract {
    variable kit     sky130_fd_sc_hd
    variable library sky130_fd_pr
    variable script  [file join [bulic::root] extract extract.tcl]

    # build/extracted unless a test moves it
    variable folder  ""

    # Magic lines that fail the extraction, on top of anything on stderr
    variable error_pattern {(?i)\merror\M}

    # largest coupling to signal nets of a floating node that is dropped
    variable stub_limit    1e-17
}

# ===========================================================================
# Files
# ===========================================================================

proc bulic::extract::folder {} {
    variable folder
    if {$folder eq ""} {
        set folder [file join [bulic::root] build extracted]
    }
    return $folder
}

# The file name carries the whole subckt name, because signoff fills
# {cell} in build/extracted/{cell}.spice with it.
proc bulic::extract::path {name} {
    return [file join [folder] [bulic::cells::subckt $name].spice]
}

proc bulic::extract::Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# First executable NAME on PATH. auto_execok is not used, because it
# keeps its answers after PATH changes.
proc bulic::extract::Tool {name} {
    if {[info exists ::env(PATH)]} {
        foreach directory [split $::env(PATH) :] {
            if {$directory eq ""} {
                continue
            }
            set path [file join $directory $name]
            if {[file isfile $path] && [file executable $path]} {
                return $path
            }
        }
    }
    bulic::fail "$name is not on PATH, so no extracted netlist can be made"
}

# ===========================================================================
# Checks of one netlist
# ===========================================================================

# Fails unless TEXT is one subckt of cell NAME with the kit CDL's ports,
# sky130_fd_pr instances, at least one capacitor above zero and no
# floating node. Returns a dict with the number of devices and capacitors.
#
# Magic gives the substrate the name of the net that the layout ties it
# to, VNB by its pwell label, or VGND in lpflow_lsbuf_lh_hl_isowell_tap_1,
# whose own substrate contacts join its pwell to VGND. No VSUBS port
# appears and nothing is renamed, so a VSUBS port fails the port compare.
proc bulic::extract::check {name text} {
    variable library
    set subckt [bulic::cells::subckt $name]
    set where  "extracted netlist of $subckt"

    if {[catch {bulic::netlist::Lines $text} lines]} {
        bulic::fail "$where: $lines"
    }
    set state      before
    set ports      {}
    set devices    0
    set capacitors 0
    set charged    0
    foreach line $lines {
        if {[string index $line 0] eq "*"} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        set word   [string tolower [lindex $tokens 0]]

        # subckt frame
        if {$state eq "before"} {
            if {$word ne ".subckt"} {
                bulic::fail "$where: line before the subckt: $line"
            }
            if {[lindex $tokens 1] ne $subckt} {
                bulic::fail "$where: holds subckt [lindex $tokens 1], not $subckt"
            }
            set ports [lrange $tokens 2 end]
            set state inside
            continue
        }
        if {$state eq "after"} {
            bulic::fail "$where: line after .ends: $line"
        }
        if {$word eq ".ends"} {
            set state after
            continue
        }

        # devices
        switch -- [string index $word 0] {
            x {
                if {[catch {bulic::netlist::Device $line} device]} {
                    bulic::fail "$where: $device"
                }
                lassign $device device_name nodes model parameters
                if {![string match ${library}__* $model]} {
                    bulic::fail "$where: $device_name is not a $library device: $line"
                }
                foreach key {w l} {
                    if {![dict exists $parameters $key]} {
                        bulic::fail "$where: $device_name has no $key: $line"
                    }
                }
                dict for {key value} $parameters {
                    if {[catch {bulic::netlist::Number $value}]} {
                        bulic::fail "$where: $device_name has $key=$value, not a number: $line"
                    }
                }
                incr devices
            }
            c {
                if {[llength $tokens] != 4} {
                    bulic::fail "$where: capacitor line needs two nodes and a value: $line"
                }
                if {[catch {bulic::netlist::Number [lindex $tokens 3]} farads] || $farads < 0} {
                    bulic::fail "$where: capacitor value [lindex $tokens 3] is not a\
                        number of zero or more: $line"
                }
                incr capacitors
                if {$farads > 0} {
                    incr charged
                }
            }
            default {
                bulic::fail "$where: line is neither a $library instance nor a capacitor: $line"
            }
        }
    }

    # whole subckt
    if {$state eq "before"} {
        bulic::fail "$where: no subckt $subckt"
    }
    if {$state eq "inside"} {
        bulic::fail "$where: subckt $subckt has no .ends"
    }
    set expected [bulic::cells::kit_ports $name]
    if {$ports ne $expected} {
        bulic::fail "$where: ports {$ports}, the kit CDL has {$expected}"
    }
    if {$devices == 0} {
        bulic::fail "$where: no $library device"
    }
    if {$charged == 0} {
        bulic::fail "$where: no capacitor above zero"
    }
    set floating [floating $text]
    if {$floating ne {}} {
        bulic::fail "$where: floating [join $floating {, }], held by capacitors alone"
    }
    return [dict create devices $devices capacitors $capacitors]
}

# Fails on an error line, on stderr other than Magic's count of warnings,
# and on a warning other than a split rail. extract.tcl prints a line with
# each cell's name, then its number of warnings, then one line for each.
#
# A pg_pin label on pieces of metal that the layout leaves apart (the two
# VGND rails of lpflow_lsbuf_lh_isowell_4) is joined by name into one
# port, as in the kit CDL and as abutment joins it in a row, so that
# warning is passed. A split signal pin fails, because ext2spice would
# join the pieces just the same and hide a broken net.
proc bulic::extract::judge {names stdout stderr} {
    variable error_pattern

    # stderr holds only the total
    set total 0
    foreach line [split [string trim $stderr] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^Total of ([0-9]+) warnings?\.$} $line -> count]} {
            bulic::fail "magic printed on stderr: $line"
        }
        incr total $count
    }

    # warnings of each cell
    set cells {}
    foreach name $names {
        dict set cells [bulic::cells::subckt $name] $name
    }
    set current  ""
    set declared {}
    set seen     {}
    foreach line [split $stdout \n] {
        if {[regexp $error_pattern $line]} {
            bulic::fail "magic printed an error: $line"
        }
        if {[regexp {^extract\.tcl: (\S+)$} $line -> current]} {
            dict set seen $current 0
            continue
        }
        if {[regexp {^extract\.tcl: (\S+) ([0-9]+) warnings$} $line -> subckt count]} {
            dict set declared $subckt $count
            continue
        }
        if {![regexp {^Feedback #[0-9]+: (.*)$} $line -> reason]} {
            continue
        }
        if {![dict exists $cells $current]} {
            bulic::fail "magic warned outside the cells asked for: $line"
        }
        set name [dict get $cells $current]
        if {![regexp {^Label "([^"]+)" attached to more than one unconnected node: \S+$} \
                $reason -> label]
                || $label ni [bulic::cells::kit_ports $name]} {
            bulic::fail "magic warned on $current: $reason"
        }
        if {$label ni [Rails $name]} {
            bulic::fail "magic warned on $current: signal pin $label is split in the\
                layout, and ext2spice would join the pieces by name: $reason"
        }
        dict incr seen $current
    }

    # every warning accounted for
    set sum 0
    foreach name $names {
        set subckt [bulic::cells::subckt $name]
        if {![dict exists $declared $subckt] || ![dict exists $seen $subckt]} {
            bulic::fail "magic gave no count of warnings for $subckt"
        }
        if {[dict get $seen $subckt] != [dict get $declared $subckt]} {
            bulic::fail "magic counted [dict get $declared $subckt] warnings for $subckt\
                and printed [dict get $seen $subckt]"
        }
        incr sum [dict get $declared $subckt]
    }
    if {$sum != $total} {
        bulic::fail "magic gave a total of $total warnings on stderr and $sum by cell"
    }
}

# Nodes that neither a port nor a device terminal touches, held by
# capacitors alone. The nwell stub at the left edge of
# lpflow_lsbuf_lh_isowell_4 (w_n38_261#) is one, which a neighbour's well
# joins in a row.
proc bulic::extract::floating {text} {
    set held  {}
    set nodes {}
    foreach line [bulic::netlist::Lines $text] {
        set tokens [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $tokens 0]] {
            .subckt {
                set touched [lrange $tokens 2 end]
            }
            x* {
                set touched [lrange $tokens 1 4]
            }
            c* {
                lappend nodes {*}[lrange $tokens 1 2]
                continue
            }
            default {
                continue
            }
        }
        foreach node $touched {
            dict set held $node 1
        }
    }
    set result {}
    foreach node [lsort -unique $nodes] {
        if {![dict exists $held $node]} {
            lappend result $node
        }
    }
    return $result
}

# The cell's pg_pins, the rails and wells
proc bulic::extract::Rails {name} {
    return [dict keys [dict get [bulic::cells::load $name] pg_pins]]
}

# Floating nodes of cell NAME whose capacitors may be removed. Fails on a
# node whose capacitance to nets other than the pg_pins exceeds the stub
# limit, because dropping it would take series load off a signal net.
proc bulic::extract::stubs {name text} {
    variable stub_limit
    set floating [floating $text]
    if {$floating eq {}} {
        return {}
    }
    set rails  [Rails $name]
    set signal {}
    foreach node $floating {
        dict set signal $node 0.0
    }
    foreach line [bulic::netlist::Lines $text] {
        if {[string toupper [string index $line 0]] ne "C"} {
            continue
        }
        lassign [regexp -all -inline {\S+} $line] capacitor first second value
        foreach {node other} [list $first $second $second $first] {
            if {$node ni $floating || $other in $rails} {
                continue
            }
            if {[catch {bulic::netlist::Number $value} farads]} {
                bulic::fail "extracted netlist of [bulic::cells::subckt $name]:\
                    capacitor value $value is not a number: $line"
            }
            dict set signal $node [expr {[dict get $signal $node] + $farads}]
        }
    }
    foreach node $floating {
        set farads [dict get $signal $node]
        if {$farads > $stub_limit} {
            bulic::fail [format "extracted netlist of %s: floating %s has %.4g fF to\
                signal nets, more than the %.4g fF that may be dropped" \
                [bulic::cells::subckt $name] $node [expr {$farads * 1e15}] \
                [expr {$stub_limit * 1e15}]]
        }
    }
    return $floating
}

# Text as the bench and signoff read it, with every device line as Magic
# wrote it.
#
# The capacitors of floating stubs are removed, because ngspice finds no
# operating point for a node held by capacitors alone (singular matrix).
# The stub of lpflow_lsbuf_lh_isowell_4 loses 0.38 fF, nearly all of it to
# the rails, and couples under 0.005 fF to signal nets.
#
# Magic writes the capacitors, and the two nodes of each, in the order of
# a hash table, which moves between runs. The nodes of each are therefore
# put in order, the lines sorted and numbered afresh, so one layout gives
# one text and one cache key.
proc bulic::extract::canonical {name text} {
    set floating [stubs $name $text]
    set lines  {}
    set slots  {}
    set bodies {}
    foreach line [split $text \n] {
        if {[string toupper [string index $line 0]] eq "C"} {
            set body [lrange [regexp -all -inline {\S+} $line] 1 end]
            if {[lindex $body 0] in $floating || [lindex $body 1] in $floating} {
                continue
            }
            set nodes [lsort [lrange $body 0 1]]
            lappend slots [llength $lines]
            lappend bodies [join [concat $nodes [lrange $body 2 end]]]
        }
        lappend lines $line
    }
    set number 0
    foreach slot $slots body [lsort $bodies] {
        lset lines $slot "C$number $body"
        incr number
    }
    return [join $lines \n]
}

# ===========================================================================
# Extraction
# ===========================================================================

# Layouts of cells NAMES, Magic and its startup file, all of which must
# be there before anything is removed
proc bulic::extract::sources {names} {
    variable kit
    variable script
    set folder [bulic::kit::path $kit mag]
    set layouts {}
    foreach name $names {
        set layout [file join $folder [bulic::cells::subckt $name].mag]
        if {![file isfile $layout]} {
            bulic::fail "kit $kit has no layout $layout"
        }
        dict set layouts $name $layout
    }
    set magic  [Tool magic]
    set root   [bulic::kit::Root $kit]
    set rcfile [file join $root libs.tech magic [file tail $root].magicrc]
    if {![file isfile $rcfile]} {
        bulic::fail "kit $kit has no Magic startup file $rcfile"
    }
    if {![file isfile $script]} {
        bulic::fail "Magic script $script is missing"
    }
    return [dict create magic $magic rcfile $rcfile layouts $layouts]
}

# Extracts cells NAMES in one Magic run and writes each netlist by rename
# once every one has passed its check. Each target is removed first, so a
# failed extraction leaves no netlist behind.
proc bulic::extract::run {names} {
    if {$names eq {}} {
        return
    }
    foreach name $names {
        file delete -- [path $name] [path $name].tmp
    }
    set sources [sources $names]
    set targets {}
    dict for {name layout} [dict get $sources layouts] {
        lappend targets $name [path $name] $layout
    }
    set magic  [dict get $sources magic]
    set rcfile [dict get $sources rcfile]

    # The work folder goes whatever the outcome, so a half-made netlist
    # in it is never taken for one of the variant.
    set work [file join [folder] work]
    file delete -force -- $work
    bulic::signals::unfinished $work
    try {
        Magic $magic $rcfile $work $targets
    } finally {
        file delete -force -- $work
        bulic::signals::finished $work
    }
}

# Runs Magic on copies of the layouts in WORK, checks every netlist that
# it writes and then renames each into place.
proc bulic::extract::Magic {magic rcfile work targets} {
    variable script
    variable error_pattern

    # layout copies, because Magic writes each .ext beside its layout
    set subckts {}
    foreach {name target layout} $targets {
        set subckt [bulic::cells::subckt $name]
        file mkdir [file join $work $subckt]
        file copy -- $layout [file join $work $subckt]
        lappend subckts $subckt
    }

    # one Magic run for every cell
    puts stderr "bulic extract: [llength $subckts] cells with Magic"
    set output [file join $work magic.log]
    set errors [file join $work magic.err]
    set ::env(BULIC_EXTRACT_WORK)  $work
    set ::env(BULIC_EXTRACT_CELLS) $subckts
    set status [catch {
        exec $magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > $output 2> $errors
    } message options]
    unset ::env(BULIC_EXTRACT_WORK) ::env(BULIC_EXTRACT_CELLS)

    # exit status and printed errors
    set stderr [Read $errors]
    set stdout [Read $output]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            bulic::fail "magic exited with status [lindex $code 2]:\n[string trim $stderr]"
        }
        bulic::fail "magic did not run: $message"
    }
    judge [lmap {name target layout} $targets {set name}] $stdout $stderr

    # every netlist checked before any is written
    set texts  {}
    set counts {}
    foreach {name target layout} $targets {
        set subckt  [bulic::cells::subckt $name]
        set written [file join $work $subckt $subckt.spice]
        if {![file isfile $written]} {
            bulic::fail "magic wrote no netlist for $subckt"
        }
        set text [Read $written]
        dict set texts $name [canonical $name $text]
        dict set counts $name [check $name [dict get $texts $name]]
        dict set counts $name floating [floating $text]
    }
    foreach {name target layout} $targets {
        bulic::write $target [dict get $texts $name]
        set line [format "bulic extract: %s, %d devices, %d capacitors" [file tail $target] \
            [dict get $counts $name devices] [dict get $counts $name capacitors]]
        if {[dict get $counts $name floating] ne {}} {
            append line ", without floating [join [dict get $counts $name floating] {, }]"
        }
        puts stderr $line
    }
}

# ===========================================================================
# Netlist for the bench
# ===========================================================================

# The file as signoff includes it, under one comment line
proc bulic::extract::netlist {cell} {
    set name   [dict get $cell name]
    set target [path $name]
    if {![file isfile $target]} {
        bulic::fail "extracted netlist $target is missing, and bulic lib\
            --variant extracted makes it"
    }
    set text [Read $target]
    check $name $text
    return "* [bulic::cells::subckt $name] extracted by Magic ([file tail $target])\n$text"
}
