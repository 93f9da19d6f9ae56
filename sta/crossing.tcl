# ---------------------------------------------------------------------------
# crossing.tcl : OpenSTA arrivals along the crossing path
# ---------------------------------------------------------------------------

# Run by bulic::paths::sta through a wrapper under build/paths/ that sets
# bulic_path, a dict of library, verilog, design, spef, sdf, input_port,
# output_port, input_slew and output_load (both SI) and cases (port and
# level). sta takes no arguments of its own beyond the script.
if {![info exists bulic_path]} {
    error "bulic_path is not set, so there is no library or design to read"
}

# Design and parasitics
read_liberty [dict get $bulic_path library]
read_verilog [dict get $bulic_path verilog]
link_design  [dict get $bulic_path design]
read_spef    [dict get $bulic_path spef]

# Input ramp, load and held side inputs
set input  [get_ports [dict get $bulic_path input_port]]
set output [get_ports [dict get $bulic_path output_port]]
set_input_transition [sta::time_sta_ui [dict get $bulic_path input_slew]] $input
set_load [sta::capacitance_sta_ui [dict get $bulic_path output_load]] $output
dict for {port level} [dict get $bulic_path cases] {
    set_case_analysis $level [get_ports $port]
}

# Report of both edges, then one line per pin between the section lines,
# arrival EDGE PIN NS, EDGE being the edge at the input port. OpenSTA 3.1
# names the nets field net.
proc arrivals {section input output} {
    foreach edge {rise fall} {
        report_checks -${edge}_from $input -to $output -unconstrained \
            -fields {slew cap input_pins net} -digits 4
    }
    puts "section $section"
    foreach edge {rise fall} {
        set ends [find_timing_paths -${edge}_from $input -to $output -unconstrained]
        if {[llength $ends] != 1} {
            error "[llength $ends] paths found for $edge at the input, where one is expected"
        }
        foreach point [get_property [lindex $ends 0] points] {
            puts [format "arrival %s %s %.6f" $edge [get_full_name [$point pin]] \
                [expr {[$point arrival] * 1e9}]]
        }
    }
    puts "end $section"
}

arrivals spef $input $output

# SDF written by rename, read back and reported again
set sdf [dict get $bulic_path sdf]
write_sdf -digits 6 $sdf.tmp
file rename -force -- $sdf.tmp $sdf
read_sdf $sdf

sta::redirect_string_begin
report_annotated_delay
set table [sta::redirect_string_end]
puts $table
if {![regexp {\n-+\n\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $table -> total annotated missing]} {
    error "report_annotated_delay gave no total line"
}
puts "annotated $annotated of $total"

arrivals sdf $input $output
