# ---------------------------------------------------------------------------
# cells.tcl : loads the cell descriptions in cells/
# ---------------------------------------------------------------------------

namespace eval bulic::cells {
    variable folder   [file join [bulic::root] cells]
    variable kit      sky130_fd_sc_hd
    variable variants {plain extracted}

    # pg_types the bench handles, and the kit's names of the body pins
    variable pg_types {primary_power backup_power primary_ground nwell pwell}
    variable bodies   {VPB nwell VNB pwell}

    # Keys of each part of a description, required then optional
    variable fields {
        cell          {{name kind ports pg_pins inputs outputs arcs} {isolation level_shifter always_on}}
        pg_pin        {{pg_type voltage_name}                         {related_bias_pin}}
        input         {{power ground}                                 {role}}
        output        {{power ground function power_down}             {}}
        arc           {{from to sense when side}                      {}}
        isolation     {{enable data clamp}                            {}}
        level_shifter {{type data input_rail}                         {}}
    }
}

proc bulic::cells::names {} {
    variable folder
    set names {}
    foreach path [glob -nocomplain -types f -directory $folder *.tcl] {
        set name [file rootname [file tail $path]]
        if {$name ne "sets"} {
            lappend names $name
        }
    }
    return [lsort $names]
}

proc bulic::cells::subckt {name} {
    variable kit
    return ${kit}__$name
}

# Runs a description file in a safe interpreter and returns its dict
proc bulic::cells::description {path what} {
    set child [interp create -safe]
    set status [catch {interp invokehidden $child source $path} result]
    interp delete $child
    if {$status} {
        bulic::fail "$what: [file tail $path] does not load: $result"
    }
    if {[catch {dict size $result}]} {
        bulic::fail "$what: [file tail $path] does not return a dict"
    }
    return $result
}

# Ports of the cell's subckt in the kit CDL, which is the plain netlist
proc bulic::cells::kit_ports {name} {
    variable kit
    return [bulic::netlist::ports [bulic::kit::path $kit cdl] [subckt $name]]
}

proc bulic::cells::Dict {where value} {
    if {[catch {dict size $value} size] || 2 * $size != [llength $value]} {
        bulic::fail "$where is not a dict with distinct keys"
    }
}

# Fails unless the dict holds every required key of its part and no other
proc bulic::cells::Keys {where value part} {
    variable fields
    lassign [dict get $fields $part] required optional
    Dict $where $value
    foreach key [dict keys $value] {
        if {$key ni $required && $key ni $optional} {
            bulic::fail "$where has unknown key $key"
        }
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            bulic::fail "$where has no key $key"
        }
    }
}

proc bulic::cells::load {name} {
    variable folder

    set path [file join $folder $name.tcl]
    if {![file isfile $path]} {
        bulic::fail "cell $name has no description ($path)"
    }
    set cell  [description $path "cell $name"]
    set where "cell $name: [file tail $path]"

    # keys
    Keys $where $cell cell
    if {[dict get $cell name] ne $name} {
        bulic::fail "$where is named [dict get $cell name]"
    }
    foreach {group part} {pg_pins pg_pin inputs input outputs output} {
        Dict "$where $group" [dict get $cell $group]
        dict for {pin facts} [dict get $cell $group] {
            Keys "$where $part $pin" $facts $part
        }
    }
    if {[catch {llength [dict get $cell arcs]}]} {
        bulic::fail "$where arcs is not a list"
    }
    set number 0
    foreach arc [dict get $cell arcs] {
        Keys "$where arc [incr number]" $arc arc
    }
    foreach part {isolation level_shifter} {
        if {[dict exists $cell $part]} {
            Keys "$where $part" [dict get $cell $part] $part
        }
    }

    # ports against the kit
    set ports [dict get $cell ports]
    if {[catch {lrange $ports 0 end} ports]} {
        bulic::fail "$where ports is not a list"
    }
    set expected [kit_ports $name]
    if {$ports ne $expected} {
        bulic::fail "$where lists ports {$ports}, the kit CDL has {$expected}"
    }

    # one class per port
    foreach {group part} {pg_pins pg_pin inputs input outputs output} {
        foreach pin [dict keys [dict get $cell $group]] {
            if {$pin ni $ports} {
                bulic::fail "$where $part $pin is not a port"
            }
        }
    }
    foreach port $ports {
        set classes {}
        foreach {group part} {pg_pins pg_pin inputs input outputs output} {
            if {[dict exists $cell $group $port]} {
                lappend classes $part
            }
        }
        if {[llength $classes] == 0} {
            bulic::fail "$where port $port is no pg_pin, input or output"
        }
        if {[llength $classes] > 1} {
            bulic::fail "$where port $port is listed as [join $classes { and }]"
        }
    }

    # rails of the signal pins
    foreach {group part} {inputs input outputs output} {
        dict for {pin facts} [dict get $cell $group] {
            foreach rail {power ground} {
                if {![dict exists $cell pg_pins [dict get $facts $rail]]} {
                    bulic::fail "$where $part $pin has $rail\
                        [dict get $facts $rail], which is not a pg_pin"
                }
            }
        }
    }

    # always-on supply
    if {[dict exists $cell always_on]} {
        set backup [dict get $cell always_on]
        if {![dict exists $cell pg_pins $backup]} {
            bulic::fail "$where always_on names $backup, which is not a pg_pin"
        }
        if {[dict get $cell pg_pins $backup pg_type] ne "backup_power"} {
            bulic::fail "$where always_on names $backup, whose pg_type is\
                [dict get $cell pg_pins $backup pg_type], not backup_power"
        }
    }

    PgTypes $where $cell
    return $cell
}

# Fails on a pg_type that does not fit its pin. A pin that signal pins take
# as power is a supply (primary_power or backup_power), and one they take
# as ground is primary_ground. The related_bias_pin of a supply is a PMOS
# body, so nwell, and that of a ground an NMOS body, so pwell. A pin or
# voltage named as one of the kit's body pins (VPB, VNB) must be that body
# whatever names it, and a well that nothing above places fails, because
# its body cannot be told.
proc bulic::cells::PgTypes {where cell} {
    variable pg_types
    variable bodies
    set pins [dict get $cell pg_pins]
    dict for {pin facts} $pins {
        set type [dict get $facts pg_type]
        if {$type ni $pg_types} {
            bulic::fail "$where pg_pin $pin has pg_type $type, which is none of [join $pg_types {, }]"
        }
    }

    # types that each pin's part allows, with the part
    set parts {}
    foreach {group part} {inputs input outputs output} {
        dict for {pin facts} [dict get $cell $group] {
            lappend parts [dict get $facts power] {primary_power backup_power} "the power of $part $pin"
            lappend parts [dict get $facts ground] primary_ground "the ground of $part $pin"
        }
    }
    dict for {pin facts} $pins {
        if {![dict exists $facts related_bias_pin]} {
            continue
        }
        set bias [dict get $facts related_bias_pin]
        if {![dict exists $pins $bias]} {
            bulic::fail "$where pg_pin $pin has related_bias_pin $bias, which is not a pg_pin"
        }
        switch -- [dict get $facts pg_type] {
            primary_power - backup_power {
                lappend parts $bias nwell "the related_bias_pin of supply $pin"
            }
            primary_ground {
                lappend parts $bias pwell "the related_bias_pin of ground $pin"
            }
            default {
                bulic::fail "$where pg_pin $pin is [dict get $facts pg_type], so it has no related_bias_pin"
            }
        }
    }
    dict for {pin facts} $pins {
        foreach name [lsort -unique [list $pin [dict get $facts voltage_name]]] {
            if {[dict exists $bodies $name]} {
                lappend parts $pin [dict get $bodies $name] "a body named $name"
            }
        }
    }

    set placed {}
    foreach {pin types part} $parts {
        set type [dict get $pins $pin pg_type]
        if {$type ni $types} {
            bulic::fail "$where pg_pin $pin has pg_type $type, but as $part it must be [join $types { or }]"
        }
        lappend placed $pin
    }
    dict for {pin facts} $pins {
        if {[dict get $facts pg_type] in {nwell pwell} && $pin ni $placed} {
            bulic::fail "$where pg_pin $pin is [dict get $facts pg_type], but no supply or ground\
                names it as related_bias_pin and its name is no body pin of the kit"
        }
    }
}

# A named set from cells/sets.tcl: a dict of groups, each one signoff
# configuration with its corners, variants and cells. A corner belongs to
# one group of a set, because its library holds the cells of one group.
proc bulic::cells::set_named {name} {
    variable folder
    variable variants
    set path [file join $folder sets.tcl]
    if {![file readable $path]} {
        bulic::fail "cell sets file $path not found"
    }
    set sets [description $path "cell sets"]
    if {![dict exists $sets $name]} {
        bulic::fail "no cell set named $name"
    }
    set groups [dict get $sets $name]
    Dict "cell set $name" $groups
    if {[dict size $groups] == 0} {
        bulic::fail "cell set $name has no group"
    }
    set owners {}
    set result {}
    dict for {group entry} $groups {
        set where "cell set $name group $group"
        if {![regexp {^[a-z]+$} $group]} {
            bulic::fail "cell set $name: group name '$group' is not lower-case letters"
        }
        Dict $where $entry
        foreach key [dict keys $entry] {
            if {$key ni {corners variants cells left_out}} {
                bulic::fail "$where has unknown key $key"
            }
        }
        foreach key {corners variants cells} {
            if {![dict exists $entry $key] || [dict get $entry $key] eq {}} {
                bulic::fail "$where has no $key"
            }
            if {[catch {lrange [dict get $entry $key] 0 end} values]} {
                bulic::fail "$where: $key is not a list"
            }
            foreach value [lsort $values] next [lrange [lsort $values] 1 end] {
                if {$value eq $next} {
                    bulic::fail "$where names [string trimright $key s] $value twice"
                }
            }
            dict set entry $key $values
        }
        foreach variant [dict get $entry variants] {
            if {$variant ni $variants} {
                bulic::fail "$where names unknown variant $variant (the variants are\
                    [join $variants { and }])"
            }
        }
        foreach corner [dict get $entry corners] {
            if {[dict exists $owners $corner]} {
                bulic::fail "cell set $name holds corner $corner in groups\
                    [dict get $owners $corner] and $group"
            }
            dict set owners $corner $group
        }
        dict set result $group [dict create corners [dict get $entry corners] \
            variants [dict get $entry variants] cells [dict get $entry cells]]
        if {[dict exists $entry left_out]} {
            dict set result $group left_out [LeftOut $where $entry]
        }
    }
    return $result
}

# Libraries of a group that are not built, each {variant corner reason}:
# a model that misses its accuracy bound is left out and named with its
# measured error
proc bulic::cells::LeftOut {where entry} {
    if {[catch {lrange [dict get $entry left_out] 0 end} items]} {
        bulic::fail "$where: left_out is not a list"
    }
    set seen {}
    foreach item $items {
        if {[catch {llength $item} count] || $count != 3} {
            bulic::fail "$where: left_out item '$item' is not {variant corner reason}"
        }
        lassign $item variant corner reason
        if {$variant ni [dict get $entry variants]} {
            bulic::fail "$where: left_out names variant $variant, which the group does not hold"
        }
        if {$corner ni [dict get $entry corners]} {
            bulic::fail "$where: left_out names corner $corner, which the group does not hold"
        }
        if {[string trim $reason] eq ""} {
            bulic::fail "$where: left_out $variant $corner gives no reason"
        }
        if {"$variant $corner" in $seen} {
            bulic::fail "$where: left_out names $variant $corner twice"
        }
        lappend seen "$variant $corner"
    }
    return $items
}

# Corners of a group that are built on VARIANT, and the reason a library
# is left out, or an empty string
proc bulic::cells::built_corners {entry variant} {
    return [lmap corner [dict get $entry corners] {
        if {[left_out_reason $entry $variant $corner] ne ""} continue
        set corner
    }]
}

proc bulic::cells::left_out_reason {entry variant corner} {
    if {[dict exists $entry left_out]} {
        foreach item [dict get $entry left_out] {
            if {[lindex $item 0] eq $variant && [lindex $item 1] eq $corner} {
                return [lindex $item 2]
            }
        }
    }
    return ""
}

# The groups of set NAME that FILTERS (group, corners, variants, cells, each
# a list, empty for all) leave, each narrowed to what the filters name. A
# filter value that no group holds fails.
proc bulic::cells::set_chosen {name filters} {
    set groups [set_named $name]
    set chosen {}
    dict for {group entry} $groups {
        if {[dict get $filters group] ne {} && $group ni [dict get $filters group]} {
            continue
        }
        foreach key {corners variants cells} {
            set wanted [dict get $filters $key]
            if {$wanted ne {}} {
                dict set entry $key [lmap value [dict get $entry $key] {
                    if {$value ni $wanted} continue
                    set value
                }]
            }
        }
        if {[dict get $entry corners] ne {} && [dict get $entry variants] ne {}
                && [dict get $entry cells] ne {}} {
            dict set chosen $group $entry
        }
    }
    foreach key {group corners variants cells} {
        set held [dict keys $groups]
        if {$key ne "group"} {
            set held [lsort -unique [concat {*}[lmap entry [dict values $groups] {dict get $entry $key}]]]
        }
        foreach value [dict get $filters $key] {
            if {$value ni $held} {
                bulic::fail "unknown [string trimright $key s] $value: cell set $name holds\
                    [join $held {, }]"
            }
            set found 0
            dict for {group entry} $chosen {
                if {$key eq "group" ? $group eq $value : $value in [dict get $entry $key]} {
                    set found 1
                }
            }
            if {!$found} {
                bulic::fail "no group of cell set $name holds [string trimright $key s] $value\
                    with the other choices"
            }
        }
    }
    return $chosen
}

# signoff configuration of a group: the kit corners have the project's own,
# every other group one named after it
proc bulic::cells::configuration {group} {
    if {$group eq "kit"} {
        return signoff/bulic.toml
    }
    return signoff/bulic-$group.toml
}

# ---------------------------------------------------------------------------
# Function and hidden states
# ---------------------------------------------------------------------------

# Value, 0 or 1, of a Liberty function of the inputs at LEVELS (pin -> 0
# or 1). Knows &, |, +, ^, !, parentheses, 0 and 1; every pin named must
# have a level.
proc bulic::cells::evaluate {function levels} {
    if {![regexp {^[A-Za-z0-9_&|+^!() ]*$} $function] || [string trim $function] eq ""} {
        bulic::fail "function '$function' holds a character that is no Liberty operator or name"
    }
    set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
    set expression $function
    foreach name [lsort -unique $names] {
        if {![dict exists $levels $name]} {
            bulic::fail "function '$function' names $name, which has no level"
        }
        set expression [regsub -all "\\m$name\\M" $expression [dict get $levels $name]]
    }
    set expression [string map {& " && " | " || " + " || " ^ " ^ "} $expression]
    if {[catch {expr "!!($expression)"} value]} {
        bulic::fail "function '$function' does not parse"
    }
    return $value
}

# Input states in which the output ignores an input: {pin PIN side SIDE}
# for every input and every level of the other inputs at which the output
# is the same with PIN low and high
proc bulic::cells::hidden_states {cell} {
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set function [dict get $cell outputs $output function]
    set inputs [dict keys [dict get $cell inputs]]
    set result {}
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        set sides {{}}
        foreach other $others {
            set grown {}
            foreach side $sides {
                lappend grown [dict merge $side [dict create $other 0]] \
                              [dict merge $side [dict create $other 1]]
            }
            set sides $grown
        }
        foreach side $sides {
            set low [evaluate $function [dict merge $side [dict create $pin 0]]]
            set high [evaluate $function [dict merge $side [dict create $pin 1]]]
            if {$low == $high} {
                lappend result [dict create pin $pin side $side]
            }
        }
    }
    return $result
}
