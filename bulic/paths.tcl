# ---------------------------------------------------------------------------
# paths.tcl : timed crossing path in OpenSTA
# ---------------------------------------------------------------------------

namespace eval bulic::paths {
    variable design crossing

    # seconds that one sta run may take before it counts as hung
    variable sta_limit 300
}

# ---------------------------------------------------------------------------
# Description
# ---------------------------------------------------------------------------

# Path description read from designs/DESIGN.tcl in a safe interpreter, so
# that it can set nothing in the bench
proc bulic::paths::description {{path ""}} {
    variable design
    if {$path eq ""} {
        set path [file join [bulic::root] designs $design.tcl]
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        bulic::fail "path description $path not read: $message"
    }
    set child [interp create -safe]
    set status [catch {interp eval $child $text} description]
    interp delete $child
    if {$status || [catch {dict size $description}]} {
        bulic::fail "path description $path gives no dict: $description"
    }
    return $description
}

# Pins along the path as OpenSTA names them, from the input port to the
# output port
proc bulic::paths::pins {description} {
    set pins [list [dict get $description input_port]]
    foreach stage [dict get $description stages] {
        lappend pins [dict get $stage instance]/[dict get $stage from] \
            [dict get $stage instance]/[dict get $stage to]
    }
    lappend pins [dict get $description output_port]
    return $pins
}

# Side ports and the level each is held at
proc bulic::paths::cases {description} {
    set cases {}
    foreach stage [dict get $description stages] {
        if {[dict exists $stage sides]} {
            foreach {pin level} [dict get $stage sides] {
                if {$level ni {0 1}} {
                    bulic::fail "side pin $pin of [dict get $stage instance] is held at '$level', not 0 or 1"
                }
                dict set cases $pin $level
            }
        }
    }
    return $cases
}

# ---------------------------------------------------------------------------
# OpenSTA run
# ---------------------------------------------------------------------------

# Arrivals of the path in the library of CORNER and VARIANT, as
# {spef {EDGE {PIN SECONDS ...} ...} sdf {...}}, EDGE being the edge at the
# input port. The SPEF is written afresh and the SDF comes from OpenSTA.
proc bulic::paths::sta {corner variant} {
    variable design
    set description [description]
    set folder [file join [bulic::root] build paths]
    set spef [bulic::spef::write $description $design [file join $folder $design.spef]]
    return [timing $description [bulic::liberty::path $corner $variant] $spef \
        [file join $folder $variant $corner]]
}

# Arrivals of path DESCRIPTION in LIBRARY with the parasitics of SPEF, from
# an sta run whose wrapper, log and SDF go to folder RUN
proc bulic::paths::timing {description library spef run} {
    variable design
    foreach key {input_slew output_load} {
        if {![dict exists $description $key]} {
            bulic::fail "path description has no $key"
        }
        set value [dict get $description $key]
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            bulic::fail "path description: $key '$value' is not a positive number"
        }
    }
    foreach {kind path} [list library $library SPEF $spef] {
        if {![file isfile $path]} {
            bulic::fail "no $kind $path"
        }
    }

    set settings [dict create library $library \
        verilog [file join [bulic::root] designs $design.v] design $design \
        spef $spef sdf [file join $run $design.sdf] \
        input_port [dict get $description input_port] \
        output_port [dict get $description output_port] \
        input_slew [dict get $description input_slew] \
        output_load [dict get $description output_load] \
        cases [cases $description]]
    set wrapper [file join $run ${design}_sta.tcl]
    bulic::write $wrapper [join [list \
        "# Written by bulic::paths::timing. Do not edit." \
        [list set bulic_path $settings] \
        [list source [file join [bulic::root] sta $design.tcl]]] \n]\n

    file delete -- [dict get $settings sdf]
    set output [Run $wrapper [file join $run sta.log]]
    return [arrivals $output [pins $description]]
}

# Output of sta on SCRIPT, also written to LOG. A missing tool, a failed
# run and a run past the time limit fail.
proc bulic::paths::Run {script log} {
    variable sta_limit
    foreach tool {sta timeout} {
        if {[auto_execok $tool] eq ""} {
            bulic::fail "$tool is not on PATH, so the path cannot be timed"
        }
    }
    file delete -- $log
    set status [catch {exec timeout $sta_limit sta -no_init -exit $script 2>@1} output options]
    bulic::write $log $output
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && $code == 124} {
            bulic::fail "sta on $script ran past $sta_limit s"
        }
        set lines [split [string trimright $output] \n]
        bulic::fail "sta on $script failed, see $log: [join [lrange $lines end-2 end] { / }]"
    }
    return $output
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Arrivals in the sta OUTPUT of sta/crossing.tcl, which must give every pin
# of PINS in order for both edges in the spef and sdf sections and find
# every delay annotated from the SDF. Any line with a warning or an error
# fails, as does a line in a section that is not an arrival.
proc bulic::paths::arrivals {output pins} {
    set section ""
    set found {}
    set annotation ""
    foreach line [split [string trimright $output] \n] {
        if {[regexp -nocase {warning|error} $line]} {
            bulic::fail "sta reported: [string trim $line]"
        }
        if {$section eq ""} {
            if {[regexp {^section (\S+)$} $line -> section]} {
                if {$section ni {spef sdf} || [dict exists $found $section]} {
                    bulic::fail "sta output has an unexpected section '$section'"
                }
                dict set found $section {}
            } elseif {[regexp {^annotated } $line]} {
                set annotation $line
            }
            continue
        }
        if {$line eq "end $section"} {
            set section ""
            continue
        }
        if {![regexp {^arrival (rise|fall) (\S+) (-?[0-9]+\.[0-9]+)$} $line -> edge pin value]} {
            bulic::fail "sta output, section $section: unparsed line '$line'"
        }
        dict lappend found $section $edge $pin [expr {$value * 1e-9}]
    }
    if {$section ne ""} {
        bulic::fail "sta output: section $section has no end line"
    }
    Annotation $annotation

    set arrivals {}
    foreach name {spef sdf} {
        if {![dict exists $found $name]} {
            bulic::fail "sta output has no section $name"
        }
        dict set arrivals $name [Edges $name [dict get $found $name] $pins]
    }
    return $arrivals
}

# Arrivals by edge from the flat ENTRIES of one section, which must hold
# PINS in order for each edge and nothing more
proc bulic::paths::Edges {name entries pins} {
    set edges {rise {} fall {}}
    foreach {edge pin value} $entries {
        dict lappend edges $edge $pin $value
    }
    dict for {edge values} $edges {
        set order [dict keys $values]
        if {[llength $values] != 2 * [llength $pins] || $order ne $pins} {
            bulic::fail "sta output, section $name, $edge: pins '[dict keys $values]' where '$pins' is expected"
        }
    }
    return $edges
}

proc bulic::paths::Annotation {line} {
    if {![regexp {^annotated (\d+) of (\d+)$} $line -> annotated total]} {
        bulic::fail "sta output gives no count of the delays annotated from the SDF"
    }
    if {$total == 0 || $annotated != $total} {
        bulic::fail "sta annotated $annotated of $total delays from the SDF"
    }
}
