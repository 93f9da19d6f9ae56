# ---------------------------------------------------------------------------
# extract.tcl : Magic extraction of kit layouts with coupling
# ---------------------------------------------------------------------------

# Magic reports a failed command on stderr and carries on, and a Tcl error
# in a script given on its command line ends in exit status 0. Every step
# therefore runs under one catch that exits 1.
if {[catch {
    foreach name {BULIC_EXTRACT_WORK BULIC_EXTRACT_CELLS} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "$name is not set"
        }
    }
    set work  [file normalize $::env(BULIC_EXTRACT_WORK)]
    set cells $::env(BULIC_EXTRACT_CELLS)

    # extraction options
    extract do coupling
    ext2spice lvs
    ext2spice cthresh 0

    foreach cell $cells {
        set folder [file join $work $cell]
        set layout [file join $folder $cell.mag]
        set netlist [file join $folder $cell.spice]

        # Magic makes an empty cell of a name it cannot read, and the
        # search path would find the kit's own copy, so the copy is checked.
        if {![file isfile $layout]} {
            error "layout copy $layout is missing"
        }
        file delete -- $netlist [file join $folder $cell.ext]

        # extract beside the copy
        cd $folder
        puts "extract.tcl: $cell"
        load $cell
        extract all

        # Each warning is printed on its own line (Feedback #N: reason) for
        # the bench to judge, because Magic gives only their count on stderr.
        set warnings [feedback count]
        puts "extract.tcl: $cell $warnings warnings"
        for {set index 1} {$index <= $warnings} {incr index} {
            feedback find $index
        }
        feedback clear

        ext2spice -o $netlist
    }
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}

quit -noprompt
