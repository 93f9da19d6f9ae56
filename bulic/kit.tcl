# ---------------------------------------------------------------------------
# kit.tcl : reads Liberty headers and cell grids of the kit
# ---------------------------------------------------------------------------

namespace eval bulic::kit {
    # Paths are relative to $PDK_ROOT/<pdk>; %s in liberty is the corner.
    variable kits {
        sky130_fd_sc_hd {
            pdk      sky130A
            prefix   sky130_fd_sc_hd__
            liberty  libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib
            spice    libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            cdl      libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
            mag      libs.ref/sky130_fd_sc_hd/mag
            models   libs.tech/combined/sky130.lib.spice
            startup  libs.tech/ngspice/spinit
        }
    }

    # header attributes
    variable numbers {
        input_threshold_pct_rise      input_threshold_pct_fall
        output_threshold_pct_rise     output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
        nom_process                   nom_voltage
        nom_temperature
    }
    variable units {
        time_unit          voltage_unit     current_unit
        leakage_power_unit pulling_resistance_unit
    }

    # table groups
    variable timing_tables {
        cell_rise       cell_fall
        rise_transition fall_transition
        rise_constraint fall_constraint
    }
    variable power_tables {rise_power fall_power power}

    # caches keyed by normalized path
    variable texts   {}
    variable cells   {}
    variable headers {}
}

# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

proc bulic::kit::kits {} {
    variable kits
    return [dict keys $kits]
}

proc bulic::kit::Facts {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        set known [join [dict keys $kits] {, }]
        bulic::fail "unknown kit $kit (known kits: $known)"
    }
    return [dict get $kits $kit]
}

proc bulic::kit::Root {kit} {
    set facts [Facts $kit]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        bulic::fail "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    return [file join $::env(PDK_ROOT) [dict get $facts pdk]]
}

proc bulic::kit::path {kit what} {
    set facts [Facts $kit]
    set kinds {models spice cdl mag startup}
    if {$what ni $kinds} {
        bulic::fail "unknown kit file $what (expected one of:\
            [join $kinds {, }])"
    }
    set path [file join [Root $kit] [dict get $facts $what]]

    if {$what eq "mag"} {
        set found [file isdirectory $path]
    } else {
        set found [file isfile $path]
    }
    if {!$found} {
        bulic::fail "kit $kit has no $what at $path"
    }
    return $path
}

proc bulic::kit::libfile {kit corner} {
    set facts [Facts $kit]
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        bulic::fail "corner name '$corner' is not a plain word"
    }
    set root    [Root $kit]
    set pattern [file join $root [dict get $facts liberty]]
    set path    [string map [list %s $corner] $pattern]
    if {[file isfile $path]} {
        return $path
    }

    set known {}
    foreach file [lsort [glob -nocomplain [string map {%s *} $pattern]]] {
        lappend known [corner_name $file]
    }
    bulic::fail "kit $kit has no Liberty file for corner $corner ($path),\
        corners found: [join $known {, }]"
}

proc bulic::kit::corner_name {libfile} {
    variable kits
    set tail [file tail $libfile]
    dict for {kit facts} $kits {
        set pattern [file tail [dict get $facts liberty]]
        set split   [string first %s $pattern]
        set before  [string range $pattern 0 $split-1]
        set after   [string range $pattern $split+2 end]
        set first   [string length $before]
        set last    [expr {[string length $tail] - [string length $after] - 1}]
        if {$last >= $first
                && [string range $tail 0 $first-1] eq $before
                && [string range $tail $last+1 end] eq $after} {
            return [string range $tail $first $last]
        }
    }
    bulic::fail "$libfile is not named like a Liberty file of a known kit"
}

proc bulic::kit::process {header} {
    if {![dict exists $header default_operating_conditions]} {
        bulic::fail "header has no default_operating_conditions"
    }
    set name [dict get $header default_operating_conditions]
    if {![regexp {^(tt|ss|ff)_} $name -> process]} {
        bulic::fail "operating conditions $name do not start with a tt, ss\
            or ff process"
    }
    return $process
}

# ---------------------------------------------------------------------------
# Text and tokens
# ---------------------------------------------------------------------------

proc bulic::kit::Text {file} {
    variable texts
    set key [file normalize $file]
    if {[dict exists $texts $key]} {
        return [dict get $texts $key]
    }
    if {![file isfile $file]} {
        bulic::fail "Liberty file $file does not exist"
    }
    set channel [open $file r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    dict set texts $key $text
    return $text
}

proc bulic::kit::Line {text position} {
    return [expr {[regexp -all \n [string range $text 0 $position]] + 1}]
}

# Tokens are quoted strings, comments, punctuation and bare words, each
# kept with its offset for error lines. Backslashes are line continuations
# inside values(...) and are dropped with the white space.
proc bulic::kit::Tokens {text offset} {
    set pattern {"[^"]*"|/\*(?:[^*]|\*+[^*/])*\*+/|[{}();:,"]|[^\s{}();:,"\\]+}
    set tokens {}
    foreach span [regexp -all -indices -inline $pattern $text] {
        lassign $span first last
        set token [string range $text $first $last]
        if {[regexp {^/\*.*\*/$} $token] && [string length $token] > 3} {
            continue
        }
        lappend tokens $token [expr {$first + $offset}]
    }
    return $tokens
}

proc bulic::kit::Unquote {token} {
    if {[string index $token 0] eq "\"" && [string length $token] > 1} {
        return [string range $token 1 end-1]
    }
    return $token
}

# ---------------------------------------------------------------------------
# Statement parser
# ---------------------------------------------------------------------------

# Reads statements from token index until the closing brace of parent or
# the end of the tokens. Each item is {kind name value position}, kind
# being attr, complex or group; a group value is {args items}.
# Returns {items index closed}.
proc bulic::kit::Body {file text tokens index parent} {
    set items {}
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lrange $tokens $index $index+1] token position
        if {$token eq "\}"} {
            return [list $items [expr {$index + 2}] 1]
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $token]} {
            Garbled $file $text $position $token
        }
        set name $token
        set next [lindex $tokens $index+2]

        if {$next eq ":"} {
            set value [lindex $tokens $index+4]
            if {[lindex $tokens $index+6] ne ";"
                    || $value in {; \{ \} ( ) , : \"}} {
                Garbled $file $text $position $name
            }
            lappend items [list attr $name [Unquote $value] $position]
            incr index 8
            continue
        }
        if {$next ne "("} {
            Garbled $file $text $position $name
        }

        # arguments up to the closing parenthesis
        set arguments {}
        set index [expr {$index + 4}]
        while {$index < $count && [lindex $tokens $index] ne ")"} {
            set argument [lindex $tokens $index]
            if {$argument in {( \{ \} ; :}} {
                Garbled $file $text $position $name
            }
            if {$argument ne ","} {
                lappend arguments [Unquote $argument]
            }
            incr index 2
        }
        set after [lindex $tokens $index+2]
        incr index 4

        if {$after eq ";"} {
            lappend items [list complex $name $arguments $position]
        } elseif {$after eq "\{"} {
            if {$name eq "cell" && $parent ne "library"} {
                bulic::fail "$file line [Line $text $position]: unbalanced\
                    braces, cell group opens inside a $parent group"
            }
            lassign [Body $file $text $tokens $index $name] \
                children index closed
            if {!$closed} {
                bulic::fail "$file line [Line $text $position]: unbalanced\
                    braces, $name group is never closed"
            }
            set value [list $arguments $children]
            lappend items [list group $name $value $position]
        } else {
            Garbled $file $text $position $name
        }
    }
    return [list $items $index 0]
}

proc bulic::kit::Garbled {file text position token} {
    bulic::fail "$file line [Line $text $position]: cannot parse the\
        statement at '$token'"
}

proc bulic::kit::Find {items kind name} {
    set found {}
    foreach item $items {
        if {[lindex $item 0] eq $kind && [lindex $item 1] eq $name} {
            lappend found $item
        }
    }
    return $found
}

# Returns the value of a simple attribute, or default when the attribute
# is absent and a default is given.
proc bulic::kit::Attribute {file text items name where args} {
    set found [Find $items attr $name]
    if {[llength $found] > 1} {
        set lines {}
        foreach item $found {
            lappend lines [Line $text [lindex $item 3]]
        }
        bulic::fail "$file: $name is set more than once in $where\
            (lines [join $lines {, }])"
    }
    if {[llength $found] == 0} {
        if {[llength $args]} {
            return [lindex $args 0]
        }
        bulic::fail "$file: $where has no $name"
    }
    return [lindex $found 0 2]
}

proc bulic::kit::Number {file text position name value} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $value]} {
        bulic::fail "$file line [Line $text $position]: $name value\
            '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc bulic::kit::NumberAttribute {file text items name where args} {
    set value [Attribute $file $text $items $name $where {*}$args]
    if {[llength $args] && $value eq [lindex $args 0]} {
        return $value
    }
    set item [lindex [Find $items attr $name] 0]
    return [Number $file $text [lindex $item 3] $name $value]
}

# ---------------------------------------------------------------------------
# Library header
# ---------------------------------------------------------------------------

proc bulic::kit::header {libfile} {
    variable headers
    variable numbers
    variable units

    set key [file normalize $libfile]
    if {[dict exists $headers $key]} {
        return [dict get $headers $key]
    }
    set text [Text $libfile]

    # header text up to the first cell group
    if {![regexp -indices {\mcell\s*\(} $text found]} {
        bulic::fail "$libfile has no cell group, so it is not a usable\
            Liberty library"
    }
    set end    [expr {[lindex $found 0] - 1}]
    set tokens [Tokens [string range $text 0 $end] 0]

    if {[lindex $tokens 0] ne "library" || [lindex $tokens 2] ne "("
            || [lindex $tokens 6] ne ")" || [lindex $tokens 8] ne "\{"} {
        bulic::fail "$libfile is not a Liberty library (no library group\
            at its start)"
    }
    set library [Unquote [lindex $tokens 4]]
    lassign [Body $libfile $text $tokens 10 library] items index closed
    if {$closed} {
        set position [lindex $tokens $index-1]
        bulic::fail "$libfile line [Line $text $position]: unbalanced\
            braces, the library group closes before the first cell group"
    }
    set where "the library header"
    set header [dict create library $library]

    # thresholds, derate and nominal values
    foreach name $numbers {
        dict set header $name \
            [NumberAttribute $libfile $text $items $name $where]
    }
    Thresholds $libfile $text $items $header

    # units
    foreach name $units {
        set value [Attribute $libfile $text $items $name $where]
        if {![regexp {^[0-9]*\.?[0-9]+[A-Za-z]+$} $value]} {
            set position [lindex [Find $items attr $name] 0 3]
            bulic::fail "$libfile line [Line $text $position]: $name value\
                '$value' is not a unit"
        }
        dict set header $name $value
    }
    set found [Find $items complex capacitive_load_unit]
    if {[llength $found] != 1} {
        bulic::fail "$libfile: $where needs one capacitive_load_unit,\
            found [llength $found]"
    }
    lassign [lindex $found 0] - name arguments position
    lassign $arguments scale unit
    if {[llength $arguments] != 2 || ![regexp {^[A-Za-z]+$} $unit]} {
        bulic::fail "$libfile line [Line $text $position]: $name value\
            '[join $arguments {, }]' is not a number and a unit"
    }
    dict set header capacitive_load_unit \
        [list [Number $libfile $text $position $name $scale] $unit]

    # operating conditions
    set conditions [dict create]
    foreach item [Find $items group operating_conditions] {
        lassign $item - - value position
        lassign $value arguments children
        set name [lindex $arguments 0]
        set group "operating_conditions $name"
        set entry [dict create]
        foreach field {voltage process temperature} {
            dict set entry $field \
                [NumberAttribute $libfile $text $children $field $group]
        }
        dict set entry tree_type \
            [Attribute $libfile $text $children tree_type $group]
        dict set conditions $name $entry
    }
    if {[dict size $conditions] == 0} {
        bulic::fail "$libfile: $where has no operating_conditions"
    }
    dict set header operating_conditions $conditions

    set name [Attribute $libfile $text $items default_operating_conditions \
        $where]
    if {![dict exists $conditions $name]} {
        bulic::fail "$libfile: default_operating_conditions $name has no\
            operating_conditions group"
    }
    dict set header default_operating_conditions $name

    # supply voltages, in file order
    set map [dict create]
    foreach item [Find $items complex voltage_map] {
        lassign $item - - arguments position
        lassign $arguments name volts
        if {[llength $arguments] != 2} {
            bulic::fail "$libfile line [Line $text $position]: voltage_map\
                needs a name and a voltage"
        }
        if {[dict exists $map $name]} {
            bulic::fail "$libfile line [Line $text $position]: voltage_map\
                $name is given twice"
        }
        dict set map $name [Number $libfile $text $position voltage_map $volts]
    }
    if {[dict size $map] == 0} {
        bulic::fail "$libfile: $where has no voltage_map"
    }
    dict set header voltage_map $map

    dict set headers $key $header
    return $header
}

# A bad threshold or derate is caught here, because ngspice would only
# report measures that never trigger.
proc bulic::kit::Thresholds {libfile text items header} {
    foreach edge {rise fall} {
        set lower slew_lower_threshold_pct_$edge
        set upper slew_upper_threshold_pct_$edge
        foreach name [list input_threshold_pct_$edge \
                output_threshold_pct_$edge $lower $upper] {
            set value [dict get $header $name]
            if {$value < 0.0 || $value > 100.0} {
                bulic::fail "[AttributeLine $libfile $text $items $name]:\
                    $name $value is outside 0 to 100 %"
            }
        }
        if {[dict get $header $lower] >= [dict get $header $upper]} {
            bulic::fail "[AttributeLine $libfile $text $items $lower]:\
                $lower [dict get $header $lower] is not below\
                $upper [dict get $header $upper]"
        }
    }
    set name slew_derate_from_library
    if {[dict get $header $name] <= 0.0} {
        bulic::fail "[AttributeLine $libfile $text $items $name]:\
            $name [dict get $header $name] is not positive"
    }
}

proc bulic::kit::AttributeLine {libfile text items name} {
    set position [lindex [Find $items attr $name] 0 3]
    return "$libfile line [Line $text $position]"
}

# ---------------------------------------------------------------------------
# Cell grids
# ---------------------------------------------------------------------------

# Offsets of every cell group in the file, found in one pass.
proc bulic::kit::CellIndex {libfile} {
    variable cells
    set key [file normalize $libfile]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set text  [Text $libfile]
    set index [dict create]
    set pattern {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{}
    foreach {span name} [regexp -all -indices -inline $pattern $text] {
        set name [string range $text {*}$name]
        if {[dict exists $index $name]} {
            bulic::fail "$libfile line [Line $text [lindex $span 0]]: cell\
                $name is defined twice"
        }
        dict set index $name [lindex $span 0]
    }
    dict set cells $key $index
    return $index
}

# Finds the brace that closes the group opening at or after start.
# Braces inside strings and comments are not counted.
proc bulic::kit::BlockEnd {libfile text start} {
    set depth    0
    set position $start
    while {[regexp -start $position -indices {[{}"]|/\*} $text found]} {
        set at [lindex $found 0]
        switch -- [string index $text $at] {
            "\{" {
                incr depth
                set position [expr {$at + 1}]
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $at
                }
                set position [expr {$at + 1}]
            }
            "\"" {
                set close [string first "\"" $text [expr {$at + 1}]]
                if {$close < 0} {
                    bulic::fail "$libfile line [Line $text $at]: string is\
                        never closed"
                }
                set position [expr {$close + 1}]
            }
            default {
                set close [string first "*/" $text [expr {$at + 2}]]
                if {$close < 0} {
                    bulic::fail "$libfile line [Line $text $at]: comment is\
                        never closed"
                }
                set position [expr {$close + 2}]
            }
        }
    }
    bulic::fail "$libfile line [Line $text $start]: unbalanced braces, the\
        group is never closed"
}

proc bulic::kit::Index {libfile text position table children} {
    set grids [dict create]
    foreach axis {index_1 index_2 index_3} {
        set found [Find $children complex $axis]
        if {[llength $found] == 0} {
            continue
        }
        lassign [lindex $found 0] - - arguments at
        set values {}
        foreach value [split [join $arguments ,] ,] {
            set value [string trim $value]
            lappend values [Number $libfile $text $at $axis $value]
        }
        dict set grids $axis $values
    }
    if {[dict exists $grids index_2] && ![dict exists $grids index_1]} {
        bulic::fail "$libfile line [Line $text $position]: $table has\
            index_2 without index_1"
    }
    return $grids
}

proc bulic::kit::Table {libfile text item base} {
    lassign $item - group value position
    lassign $value arguments children
    set template [lindex $arguments 0]
    set table [dict merge $base [dict create group $group template $template]]

    # A table without its own index takes it from the template; only the
    # scalar template, which has no index, is accepted that way.
    set grids [Index $libfile $text $position $group $children]
    if {![dict exists $grids index_1]} {
        if {$template ne "scalar"} {
            bulic::fail "$libfile line [Line $text $position]: $group uses\
                the index of template $template, which is not read"
        }
        dict set grids index_1 {}
    }
    set table [dict merge $table $grids]
    set found [Find $children complex values]
    if {[llength $found]} {
        dict set table values [Values $libfile $text [lindex $found 0] $table]
    }
    return $table
}

# Rows of a table along index_1, each along index_2. A table with one index
# has one row, and a scalar one value. A row count or length that the index
# does not give fails on the line.
proc bulic::kit::Values {libfile text item table} {
    lassign $item - - arguments at
    set where "$libfile line [Line $text $at]: values of [dict get $table group]"
    set rows {}
    foreach argument $arguments {
        set row {}
        foreach value [split $argument ,] {
            lappend row [Number $libfile $text $at values [string trim $value]]
        }
        lappend rows $row
    }
    set columns [llength [dict get $table index_1]]
    set expected 1
    if {[dict exists $table index_2]} {
        set expected $columns
        set columns [llength [dict get $table index_2]]
    }
    set columns [expr {max($columns, 1)}]
    if {[llength $rows] != $expected} {
        bulic::fail "$where has [llength $rows] rows, not $expected"
    }
    foreach row $rows {
        if {[llength $row] != $columns} {
            bulic::fail "$where has a row of [llength $row] values, not $columns"
        }
    }
    return $rows
}

proc bulic::kit::Range {libfile text items name} {
    set found [Find $items complex $name]
    if {[llength $found] == 0} {
        return {}
    }
    lassign [lindex $found 0] - - arguments position
    if {[llength $found] > 1 || [llength $arguments] != 2} {
        bulic::fail "$libfile line [Line $text $position]: $name needs one\
            low and one high voltage"
    }
    lassign $arguments low high
    set low  [Number $libfile $text $position $name $low]
    set high [Number $libfile $text $position $name $high]
    if {$low >= $high} {
        bulic::fail "$libfile line [Line $text $position]: $name low $low\
            is not below high $high"
    }
    return [list $low $high]
}

proc bulic::kit::cell {libfile cell} {
    variable timing_tables
    variable power_tables

    set index [CellIndex $libfile]
    if {![dict exists $index $cell]} {
        bulic::fail "cell $cell not in $libfile"
    }
    set text  [Text $libfile]
    set start [dict get $index $cell]
    set end   [BlockEnd $libfile $text $start]

    set tokens [Tokens [string range $text $start $end] $start]
    lassign [Body $libfile $text $tokens 0 library] items
    set items [lindex $items 0 2 1]
    set where "cell $cell"

    set result [dict create name $cell]
    dict set result area [NumberAttribute $libfile $text $items area $where]
    foreach name {input_voltage_range output_voltage_range} {
        dict set result $name [Range $libfile $text $items $name]
    }

    foreach group {bus bundle} {
        if {[llength [Find $items group $group]]} {
            bulic::fail "$libfile: $where has $group groups, which are not read"
        }
    }

    set capacitance [dict create]
    set transition  [dict create]
    set tables      {}
    foreach item [Find $items group pin] {
        lassign $item - - value
        lassign $value names children
        foreach pin $names {
            set where "pin $pin of cell $cell"
            set limit [NumberAttribute $libfile $text $children \
                max_capacitance $where {}]
            if {$limit ne ""} {
                dict set capacitance $pin $limit
            }
            set limit [NumberAttribute $libfile $text $children \
                max_transition $where {}]
            if {$limit ne ""} {
                dict set transition $pin $limit
            }

            # timing arcs and constraints
            foreach arc [Find $children group timing] {
                set arc [lindex $arc 2 1]
                set base [dict create kind timing pin $pin \
                    related_pin [Attribute $libfile $text $arc related_pin \
                        "a timing group of $where"] \
                    timing_type [Attribute $libfile $text $arc timing_type \
                        $where {}]]
                set when [Attribute $libfile $text $arc when $where {}]
                if {$when ne ""} {
                    dict set base when $when
                }
                # Noise and CCS groups in a timing group are not grids the
                # bench uses, so only the NLDM tables are taken.
                foreach table $arc {
                    if {[lindex $table 0] eq "group"
                            && [lindex $table 1] in $timing_tables} {
                        lappend tables [Table $libfile $text $table $base]
                    }
                }
            }

            # Internal power of an input pin has no related_pin, so it is
            # returned with an empty one.
            foreach power [Find $children group internal_power] {
                set power [lindex $power 2 1]
                set base [dict create kind power pin $pin \
                    related_pin [Attribute $libfile $text $power related_pin \
                        $where {}]]
                foreach name {related_pg_pin when} {
                    set value [Attribute $libfile $text $power $name $where {}]
                    if {$value ne ""} {
                        dict set base $name $value
                    }
                }
                foreach table $power {
                    if {[lindex $table 0] eq "group"
                            && [lindex $table 1] in $power_tables} {
                        lappend tables [Table $libfile $text $table $base]
                    }
                }
            }
        }
    }
    dict set result max_capacitance $capacitance
    dict set result max_transition  $transition
    dict set result tables          $tables
    return $result
}
