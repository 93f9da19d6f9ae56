# ---------------------------------------------------------------------------
# paths.tcl : the timed crossing path in OpenSTA and in ngspice
# ---------------------------------------------------------------------------

namespace eval bulic::paths {
    variable design crossing

    # seconds that one sta run may take before it counts as hung
    variable sta_limit 300

    # whole path delay, share of the transistor run
    variable bound_pct 10.0

    # edges at the input port
    variable edges {rise fall}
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
    set text [bulic::read $path "path description"]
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

# The path description, or that of PATH, checked: every stage names an
# instance, a cell, its data pins and its side levels, and there is one
# wire more than there are stages, from the input port to the output port.
proc bulic::paths::facts {{path ""}} {
    variable design
    set path_facts [description $path]
    if {$path eq ""} {
        set path $design.tcl
    }
    foreach key {input_port output_port input_slew output_load stages wires} {
        if {![dict exists $path_facts $key]} {
            bulic::fail "path description [file tail $path] has no $key"
        }
    }
    foreach key {input_slew output_load} {
        if {![string is double -strict [dict get $path_facts $key]] || [dict get $path_facts $key] <= 0} {
            bulic::fail "path description [file tail $path]: $key '[dict get $path_facts $key]' is no positive number"
        }
    }
    set stages [dict get $path_facts stages]
    foreach stage $stages {
        foreach key {instance cell from to sides} {
            if {[catch {dict get $stage $key}]} {
                bulic::fail "path description [file tail $path]: stage '$stage' has no $key"
            }
        }
    }
    set wires [dict get $path_facts wires]
    if {[catch {dict size $wires} count] || $count != [llength $stages] + 1} {
        bulic::fail "path description [file tail $path] needs one wire more than its\
            [llength $stages] stages"
    }
    dict for {wire facts} $wires {
        foreach key {resistance capacitance} {
            if {[catch {dict get $facts $key} value] || ![string is double -strict $value] || $value <= 0} {
                bulic::fail "path description [file tail $path]: wire $wire has no positive $key"
            }
        }
    }
    return $path_facts
}

# SPICE node of a pin or port
proc bulic::paths::node {pin} {
    return [string tolower [string map {/ _} $pin]]
}

# Each stage's cell and whether its output follows its data input (1) or
# inverts it (0) with the side inputs at their levels
proc bulic::paths::stages {path_facts} {
    set result {}
    foreach stage [dict get $path_facts stages] {
        set cell [bulic::cells::load [dict get $stage cell]]
        set to [dict get $stage to]
        set from [dict get $stage from]
        if {![dict exists $cell outputs $to] || ![dict exists $cell inputs $from]} {
            bulic::fail "stage [dict get $stage instance]: [dict get $stage cell] has no arc $from to $to"
        }
        set function [dict get $cell outputs $to function]
        set sides [dict get $stage sides]
        set low [bulic::cells::evaluate $function [dict merge $sides [dict create $from 0]]]
        set high [bulic::cells::evaluate $function [dict merge $sides [dict create $from 1]]]
        if {$low == $high} {
            bulic::fail "stage [dict get $stage instance]: $to of [dict get $stage cell] does not follow $from at $sides"
        }
        lappend result [dict create stage $stage cell $cell follows $high]
    }
    return $result
}

# Every pin of the path with its node, its ground and power levels, its
# threshold kind (input or output) and whether its edge follows the
# input port's edge
proc bulic::paths::layout {path_facts corner} {
    set stages [stages $path_facts]
    set first [lindex $stages 0]
    lassign [bulic::decks::pin_swing [dict get $first cell] $corner [dict get $first stage from]] low high
    set port [dict get $path_facts input_port]
    set result [list [dict create pin $port node [node $port] low $low high $high kind input follows 1]]
    set follows 1
    foreach entry $stages {
        set cell [dict get $entry cell]
        set instance [dict get $entry stage instance]
        foreach kind {input output} key {from to} {
            set pin [dict get $entry stage $key]
            lassign [bulic::decks::pin_swing $cell $corner $pin] low high
            if {$kind eq "output"} {
                set follows [expr {$follows == [dict get $entry follows]}]
            }
            lappend result [dict create pin $instance/$pin node [node $instance/$pin] \
                low $low high $high kind $kind follows $follows]
        }
    }
    set port [dict get $path_facts output_port]
    lappend result [dict create pin $port node [node $port] low $low high $high kind output follows $follows]
    return $result
}

# Edge of a pin when the input port has EDGE
proc bulic::paths::pin_edge {pin edge} {
    if {[dict get $pin follows]} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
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

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The path at transistor level: every cell on its own rail sources, the
# side inputs held, one pi section a wire, the load and the input ramp
proc bulic::paths::deck {path_facts corner variant timing} {
    set stages [stages $path_facts]
    set pins [layout $path_facts $corner]

    set netlists {}
    set rails {}
    set sides {}
    set cells {}
    foreach entry $stages {
        set cell [dict get $entry cell]
        set name [dict get $cell name]
        if {![dict exists $netlists $name]} {
            dict set netlists $name [string trim [bulic::tables::netlist_text $cell $variant]]
        }
        set instance [dict get $entry stage instance]
        set levels [dict get $entry stage sides]
        dict for {pg_pin volts} [bulic::decks::rail_voltages $cell $corner] {
            set rail [node $instance/$pg_pin]
            lappend rails [format "v%-15s %-15s 0 %s" $rail $rail $volts]
        }
        dict for {pin level} $levels {
            lassign [bulic::decks::pin_swing $cell $corner $pin] low high
            set side [node $instance/$pin]
            lappend sides [format "v%-15s %-15s 0 %s" $side $side [expr {$level ? $high : $low}]]
        }
        set connections [lmap port [dict get $cell ports] {
            if {$port ni [list [dict get $entry stage from] [dict get $entry stage to]]
                    && ![dict exists $cell pg_pins $port] && ![dict exists $levels $port]} {
                bulic::fail "stage $instance leaves pin $port of $name unconnected"
            }
            node $instance/$port
        }]
        lappend cells "x$instance [join $connections] [bulic::cells::subckt $name]"
    }

    set wires {}
    set nodes [lmap pin $pins {dict get $pin node}]
    foreach {wire facts} [dict get $path_facts wires] {start end} $nodes {
        set half [bulic::decks::round [expr {[dict get $facts capacitance] / 2.0}] 6]
        lappend wires "r$wire $start $end [dict get $facts resistance]" \
            "c${wire}_a $start 0 $half" "c${wire}_b $end 0 $half" ""
    }

    set input [lindex $pins 0]
    dict with timing {
        set wave [format "0 %s %s %s %.9e %s %s %s %.9e %s" [dict get $input low] $rise_start \
            [dict get $input low] [expr {$rise_start + $rise_ramp}] [dict get $input high] \
            $fall_start [dict get $input high] [expr {$fall_start + $fall_ramp}] [dict get $input low]]
    }
    return [bulic::decks::fill [bulic::decks::template path] [dict create \
        corner      [dict get $corner name] \
        variant     $variant \
        process     [dict get $corner process] \
        models      [bulic::models::deck_path [dict get $corner models] [dict get $corner process]] \
        temperature [dict get $corner temperature] \
        options     $bulic::decks::options \
        netlists    [join [dict values $netlists] \n\n] \
        rails       [join $rails \n] \
        sides       [expr {$sides eq {} ? "* none" : [join $sides \n]}] \
        input       "vin [dict get $input node] 0 pwl($wave)" \
        cells       [join $cells \n] \
        wires       [string trim [join $wires \n]] \
        output      [dict get [lindex $pins end] node] \
        load        [dict get $path_facts output_load] \
        step        [dict get $timing step] \
        stop        [dict get $timing stop] \
        measures    [measures $pins [dict get $corner header] $timing]]]
}

# Crossing time of every pin at its delay threshold, its slew and its
# level at the end of each window, each after the window starts. The
# session passes the point only when every figure is there and every pin
# has settled within the arc decks' share of its swing.
proc bulic::paths::measures {pins header timing} {
    variable edges
    set names {}
    set lines {}
    set conditions {}
    set ends [list [dict get $timing fall_start] [expr {[dict get $timing stop] - [dict get $timing step]}]]
    foreach edge $edges end $ends {
        set start [dict get $timing ${edge}_start]
        foreach pin $pins {
            set node [dict get $pin node]
            set pin_edge [pin_edge $pin $edge]
            set low [dict get $pin low]
            set high [dict get $pin high]
            set level [bulic::measure::level $low $high \
                [dict get $header [dict get $pin kind]_threshold_pct_$pin_edge]]
            set lower [bulic::measure::level $low $high [dict get $header slew_lower_threshold_pct_$pin_edge]]
            set upper [bulic::measure::level $low $high [dict get $header slew_upper_threshold_pct_$pin_edge]]
            if {$pin_edge eq "fall"} {
                lassign [list $upper $lower] lower upper
            }
            lappend lines \
                [format "meas tran at_%s_%s when v(%s)=%.6g td=%.9e %s=1" $edge $node $node $level $start $pin_edge] \
                [format "meas tran slew_%s_%s trig v(%s) val=%.6g td=%.9e %s=1 targ v(%s) val=%.6g td=%.9e %s=1" \
                    $edge $node $node $lower $start $pin_edge $node $upper $start $pin_edge] \
                [format "meas tran end_%s_%s find v(%s) at=%.9e" $edge $node $node $end]
            lappend names at_${edge}_$node slew_${edge}_$node end_${edge}_$node
            set settled [expr {$pin_edge eq "rise" ? $high : $low}]
            lappend conditions [format "abs(end_%s_%s - %.6g) >= %.6g" $edge $node $settled \
                [bulic::measure::settle_tolerance $low $high]]
        }
    }

    lappend lines "let found = 0"
    foreach name $names {
        lappend lines "if length($name) > 0" "    let found = found + 1" "end"
    }
    lappend lines "let unsettled = 1" "if found = [llength $names]" "    let unsettled = 0"
    foreach condition $conditions {
        lappend lines "    if $condition" "        let unsettled = unsettled + 1" "    end"
    }
    lappend lines "end"
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "if unsettled = 0" "    echo \"bulic point 0 pass\"" "else" \
        "    echo \"bulic point 0 fail\"" "end"
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Step and stop
# ---------------------------------------------------------------------------

# Delay and output slew of every stage for EDGE at the input port, in
# seconds, from the library's own tables at each stage's lumped load (wire
# capacitance and the next pin, or the output load). The wire resistance
# is left out, so this is an estimate for the run's window and step.
proc bulic::paths::estimate {path_facts library edge} {
    set time [dict get $library time]
    set farad [dict get $library load]
    set stages [stages $path_facts]
    set wires [dict values [dict get $path_facts wires]]
    set slew [dict get $path_facts input_slew]
    set pin_edge $edge
    set result {}
    foreach entry $stages next [lrange $stages 1 end] wire [lrange $wires 1 end] {
        set name [dict get $entry cell name]
        set arc [dict get $entry stage from]_[dict get $entry stage to]
        if {![dict get $entry follows]} {
            set pin_edge [expr {$pin_edge eq "rise" ? "fall" : "rise"}]
        }
        set load [dict get $wire capacitance]
        if {$next eq ""} {
            set load [expr {$load + [dict get $path_facts output_load]}]
        } else {
            set load [expr {$load + [PinCapacitance $library $next $pin_edge]}]
        }
        set figures {}
        foreach group [list cell_$pin_edge ${pin_edge}_transition] {
            set key [list $name $arc $group]
            if {![dict exists $library tables $key]} {
                bulic::fail "the library has no $group of $name $arc"
            }
            dict with library tables $key {
                lappend figures [expr {$time * [bulic::tables::interpolate $index_1 $index_2 $values \
                    [expr {$slew / $time}] [expr {$load / $farad}]]}]
            }
        }
        lassign $figures delay slew
        lappend result [dict create delay $delay slew $slew load $load edge $pin_edge]
    }
    return $result
}

# Capacitance of the data pin of stage ENTRY on EDGE, in farads
proc bulic::paths::PinCapacitance {library entry edge} {
    set name [dict get $entry cell name]
    set pin [dict get $entry stage from]
    foreach key [list ${edge}_capacitance capacitance] {
        if {[dict exists $library facts $name pins $pin $key]} {
            return [expr {[dict get $library facts $name pins $pin $key] * [dict get $library load]}]
        }
    }
    bulic::fail "the library gives no capacitance of $name $pin"
}

# The arc decks' rule over the whole path: each window holds the input
# ramp, the stage delays and seven time constants of the slowest stage
# output, times the estimate gain, and the step is a twentieth of the
# fastest ramp or stage slew
proc bulic::paths::spice_timing {path_facts corner library} {
    set header [dict get $corner header]
    set derate [dict get $header slew_derate_from_library]
    set slew [dict get $path_facts input_slew]
    set timing [dict create]
    set fastest {}
    foreach edge {rise fall} {
        set ramp [bulic::decks::ramp $header $slew $edge]
        dict set timing ${edge}_ramp $ramp
        lappend fastest $ramp
        set delays 0.0
        set slowest 0.0
        foreach stage [estimate $path_facts $library $edge] {
            set delays [expr {$delays + max([dict get $stage delay], 0.0)}]
            set tau [bulic::decks::time_constant $header [dict get $stage slew] [dict get $stage edge]]
            set slowest [expr {max($slowest, $tau)}]
            lappend fastest [expr {[dict get $stage slew] * $derate}]
        }
        dict set timing ${edge}_window [expr {$ramp + $bulic::decks::estimate_gain
            * ($delays + $bulic::decks::settle_tau * $slowest)}]
    }
    set step [bulic::decks::round [expr {[tcl::mathfunc::min {*}$fastest] / $bulic::decks::steps_per_edge}] 3]
    set rise_start [bulic::decks::round $bulic::decks::lead_time 3]
    set fall_start [bulic::decks::round [expr {$rise_start + [dict get $timing rise_window]}] 3]
    set stop [bulic::decks::round [expr {$fall_start + [dict get $timing fall_window]}] 3]
    return [dict create step $step stop $stop rise_start $rise_start fall_start $fall_start \
        rise_ramp [dict get $timing rise_ramp] fall_ramp [dict get $timing fall_ramp]]
}

# ---------------------------------------------------------------------------
# Transistor run
# ---------------------------------------------------------------------------

# Arrival and slew at every pin of the path for each edge at the input
# port, {arrivals {EDGE {PIN SECONDS ...}} slews {...}}, from one ngspice
# run on the VARIANT netlists at CORNER, timed from LIBRARY_PATH
proc bulic::paths::spice {path_facts corner_name variant library_path} {
    set corner [bulic::tables::corner $corner_name \
        [lmap stage [dict get $path_facts stages] {dict get $stage cell}]]
    set library [bulic::report::library $library_path]
    set timing [spice_timing $path_facts $corner $library]
    set deck [deck $path_facts $corner $variant $timing]
    set name "path $corner_name $variant"
    set result [dict get [bulic::ngspice::run_all [dict create $name $deck]] $name]
    if {[dict get $result status] ne "ok"} {
        bulic::fail "ngspice run of the path at $corner_name ($variant) failed:\
            [join [dict get $result errors] {; }]"
    }
    lassign [bulic::ngspice::point $result 0] verdict figures
    if {$verdict ne "pass"} {
        set reason [expr {$figures eq {} ? "the session did not pass it" : [join $figures {; }]}]
        bulic::fail "ngspice run of the path at $corner_name ($variant) failed: $reason"
    }
    return [spice_arrivals [layout $path_facts $corner] $figures]
}

# Arrivals and slews from the printed figures of a run, each pin's
# crossing less the input port's. A missing or garbled figure, or a pin
# that has not settled within the share of its swing, fails.
proc bulic::paths::spice_arrivals {pins figures} {
    variable edges
    set result [dict create arrivals {} slews {}]
    foreach edge $edges {
        set port [dict get [lindex $pins 0] node]
        set start [bulic::measure::figure $figures at_${edge}_$port]
        foreach pin $pins {
            set node [dict get $pin node]
            set low [dict get $pin low]
            set high [dict get $pin high]
            set settled [expr {[pin_edge $pin $edge] eq "rise" ? $high : $low}]
            set level [bulic::measure::figure $figures end_${edge}_$node]
            if {abs($level - $settled) >= [bulic::measure::settle_tolerance $low $high]} {
                bulic::fail "[dict get $pin pin] is at $level V at the end of the input $edge,\
                    not settled at $settled V"
            }
            dict set result arrivals $edge [dict get $pin pin] \
                [expr {[bulic::measure::figure $figures at_${edge}_$node] - $start}]
            dict set result slews $edge [dict get $pin pin] [bulic::measure::figure $figures slew_${edge}_$node]
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# OpenSTA's arrivals STA against ngspice's SPICE (each EDGE -> PIN ->
# seconds from the input port) on the pins of PATH_FACTS: per edge the
# path delay, the arrival at each stage output and each stage's delay
# with its error, and the worst edge of the path with its verdict. Every
# edge and pin must be in both as a number.
proc bulic::paths::compare {path_facts sta spice} {
    variable edges
    variable bound_pct
    set pins [pins $path_facts]
    foreach {tool arrivals} [list OpenSTA $sta ngspice $spice] {
        foreach edge $edges {
            foreach pin $pins {
                if {[catch {dict get $arrivals $edge $pin} value]} {
                    bulic::fail "$tool gives no arrival at $pin for the input $edge"
                }
                if {![string is double -strict $value]} {
                    bulic::fail "$tool arrival at $pin for the input $edge is not a number: $value"
                }
            }
        }
    }

    set port [lindex $pins 0]
    set out [lindex $pins end]
    set result [dict create edges {} worst "" error "" verdict ""]
    foreach edge $edges {
        set delays {}
        foreach {tool arrivals} [list sta $sta spice $spice] {
            dict set delays $tool [expr {[dict get $arrivals $edge $out] - [dict get $arrivals $edge $port]}]
        }
        if {[dict get $delays spice] <= 0} {
            bulic::fail "ngspice path delay for the input $edge is not positive: [dict get $delays spice] s"
        }
        set error [Error [dict get $delays sta] [dict get $delays spice]]
        dict set result edges $edge [dict create sta [dict get $delays sta] \
            spice [dict get $delays spice] error $error stages [StageRows $path_facts $edge $sta $spice]]
        if {[dict get $result worst] eq "" || abs($error) > abs([dict get $result error])} {
            dict set result worst $edge
            dict set result error $error
        }
    }
    dict set result verdict [expr {abs([dict get $result error]) <= $bound_pct ? "PASS" : "FAIL"}]
    return $result
}

# Error of A against B in percent
proc bulic::paths::Error {value reference} {
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# Each stage of one edge: arrival at its output and its own delay in both
# tools, with their errors. A stage delay that is not positive in ngspice
# has no error.
proc bulic::paths::StageRows {path_facts edge sta spice} {
    set port [lindex [pins $path_facts] 0]
    set rows {}
    foreach stage [dict get $path_facts stages] {
        set instance [dict get $stage instance]
        set from $instance/[dict get $stage from]
        set to $instance/[dict get $stage to]
        set row [dict create instance $instance cell [dict get $stage cell]]
        foreach {tool arrivals} [list sta $sta spice $spice] {
            set start [dict get $arrivals $edge $port]
            dict set row ${tool}_arrival [expr {[dict get $arrivals $edge $to] - $start}]
            dict set row ${tool}_delay [expr {[dict get $arrivals $edge $to] - [dict get $arrivals $edge $from]}]
        }
        foreach what {arrival delay} {
            set reference [dict get $row spice_$what]
            dict set row ${what}_error [expr {$reference > 0 ? [Error [dict get $row sta_$what] $reference] : ""}]
        }
        lappend rows $row
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# bin/bulic check paths [--set NAME] [--corner CORNERS] [--report FILE].
# Returns 1 when a path misses. Anything that cannot run fails, and the
# report is removed first, so a broken run leaves none behind.
proc bulic::paths::check {args} {
    set options [bulic::inputs::options "check paths" $args {set ci corner {} report {}} {set report}]
    set report [dict get $options report]
    if {$report ne ""} {
        file delete -- $report
    }

    set path_facts [facts]
    set libraries [libraries [dict get $options set] [dict get $options corner] $path_facts]
    set figures {}
    foreach library $libraries {
        lassign $library corner variant path
        set spice [dict get [spice $path_facts $corner $variant $path] arrivals]
        set figure [compare $path_facts [sta_arrivals $corner $variant] $spice]
        lappend figures [dict merge $figure [dict create corner $corner variant $variant path $path]]
    }

    lassign [summary $figures] text failed
    puts $text
    if {$report ne ""} {
        bulic::write $report [report_text $path_facts $figures [Command $options] [bulic::commit] \
            [dict get $options set]]
    }
    return [expr {$failed > 0}]
}

proc bulic::paths::Command {options} {
    return [bulic::inputs::check_command paths $options {corner report}]
}

# Built libraries of set SET_NAME, narrowed to CORNERS, whose group holds
# every cell of the path at a kit corner, each {corner variant path}. The
# shifted corners hold the shifters alone. A set with no such library
# fails, and so does a library of one that is not there.
proc bulic::paths::libraries {set_name corners path_facts} {
    set needed [lmap stage [dict get $path_facts stages] {dict get $stage cell}]
    set groups [bulic::cells::set_chosen $set_name [dict create \
        group {} corners $corners variants {} cells {}]]
    set found {}
    dict for {group entry} $groups {
        if {[llength [lmap cell $needed {if {$cell in [dict get $entry cells]} continue; set cell}]]} {
            continue
        }
        foreach corner [dict get $entry corners] {
            if {[regexp {_(lh|hl)$} $corner]} {
                continue
            }
            foreach variant [dict get $entry variants] {
                if {[bulic::cells::left_out_reason $entry $variant $corner] ne ""} {
                    continue
                }
                set path [bulic::liberty::path $corner $variant]
                if {![file isfile $path]} {
                    bulic::fail "library $path does not exist, so the path at $corner ($variant) cannot be checked"
                }
                lappend found [list $corner $variant $path]
            }
        }
    }
    if {$found eq {}} {
        bulic::fail "set $set_name holds no built library with every cell of the path at a kit corner"
    }
    return $found
}

# OpenSTA's arrivals at every pin of the path, timed with the bench's SPEF
proc bulic::paths::sta_arrivals {corner variant} {
    return [dict get [sta $corner $variant] spef]
}

# ---------------------------------------------------------------------------
# Summary and report
# ---------------------------------------------------------------------------

proc bulic::paths::Picoseconds {value} {
    return [format "%.1f ps" [expr {$value * 1e12}]]
}

proc bulic::paths::Percent {value} {
    if {$value eq ""} {
        return "-"
    }
    return [format "%+.1f %%" $value]
}

# One line a path and a line a stage and edge, and the closing line.
# Returns the text and the count of failed paths.
proc bulic::paths::summary {figures} {
    variable bound_pct
    set lines {}
    set failed 0
    foreach figure $figures {
        set worst [dict get $figure worst]
        set edge [dict get $figure edges $worst]
        lappend lines [format "%s %-9s path worst on the input %s: OpenSTA %s, ngspice %s, error %s (bound %g %%) %s" \
            [dict get $figure corner] [dict get $figure variant] $worst [Picoseconds [dict get $edge sta]] \
            [Picoseconds [dict get $edge spice]] [Percent [dict get $figure error]] $bound_pct \
            [dict get $figure verdict]]
        dict for {name edge} [dict get $figure edges] {
            foreach row [dict get $edge stages] {
                lappend lines [format "    %-4s %-3s %-26s delay OpenSTA %9s, ngspice %9s, error %s" \
                    $name [dict get $row instance] [dict get $row cell] [Picoseconds [dict get $row sta_delay]] \
                    [Picoseconds [dict get $row spice_delay]] [Percent [dict get $row delay_error]]]
            }
        }
        if {[dict get $figure verdict] ne "PASS"} {
            incr failed
        }
    }
    lappend lines "bulic check paths: [llength $figures] paths, $failed failed"
    return [list [join $lines \n] $failed]
}

# The path table of every library
proc bulic::paths::report_text {path_facts figures command commit set_name} {
    variable bound_pct
    set stages [dict get $path_facts stages]
    set cells [join [lmap stage $stages {string cat [dict get $stage instance] " (" [dict get $stage cell] ")"}] {, }]
    set lines {}
    lappend lines "# Timed crossing path" ""
    lappend lines "Generated by `$command` at commit $commit on set $set_name. Do not edit." ""
    lappend lines "The path runs from [dict get $path_facts input_port] through $cells to\
        [dict get $path_facts output_port], with every side input at the level that lets the data\
        through. Each wire is one pi section. ngspice runs the cells' netlists of the library's\
        variant with every pg_pin on its own source at the corner's rails, and OpenSTA times the\
        library with the same wires as SPEF. Arrivals are taken from the crossing of\
        [dict get $path_facts input_port] at its delay threshold, on a ramp of\
        [Picoseconds [dict get $path_facts input_slew]] library slew, into\
        [format %g [expr {[dict get $path_facts output_load] * 1e15}]] fF at\
        [dict get $path_facts output_port]. The path delay must lie within [format %g $bound_pct] % of the\
        ngspice run on both edges. Stage delays, from a cell's input pin to its output pin, are\
        reported and not judged."
    set section 0
    foreach figure $figures {
        lappend lines "" "## [incr section] [dict get $figure corner], [dict get $figure variant] netlist" ""
        lappend lines "The table below gives [file tail [dict get $figure path]][bulic::unseen::Built [dict get $figure path]]\
            against ngspice. The path\
            is worst on the input [dict get $figure worst], [Percent [dict get $figure error]]\
            ([dict get $figure verdict])."
        lappend lines "" "| Edge at IN | Stage | Cell | OpenSTA arrival | ngspice arrival | Error | OpenSTA stage delay | ngspice stage delay | Stage error |"
        lappend lines "|---|---|---|---|---|---|---|---|---|"
        dict for {edge facts} [dict get $figure edges] {
            foreach row [dict get $facts stages] {
                lappend lines "| $edge | [dict get $row instance] | [dict get $row cell] |\
                    [Picoseconds [dict get $row sta_arrival]] | [Picoseconds [dict get $row spice_arrival]] |\
                    [Percent [dict get $row arrival_error]] | [Picoseconds [dict get $row sta_delay]] |\
                    [Picoseconds [dict get $row spice_delay]] | [Percent [dict get $row delay_error]] |"
            }
            lappend lines "| $edge | path | [dict get $path_facts output_port] | [Picoseconds [dict get $facts sta]] |\
                [Picoseconds [dict get $facts spice]] | [Percent [dict get $facts error]] | | | |"
        }
    }
    return "[join $lines \n]\n"
}
