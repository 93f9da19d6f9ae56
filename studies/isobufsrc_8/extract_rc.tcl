# ---------------------------------------------------------------------------
# extract_rc.tcl : Magic extraction with wire resistance, for the study
# ---------------------------------------------------------------------------

# Magic ends a command-line script with status 0 whatever fails, so every
# step runs under one catch that exits 1.
if {[catch {
    if {![info exists ::env(STUDY_RC_CELLS)] || [string trim $::env(STUDY_RC_CELLS)] eq ""} {
        error "STUDY_RC_CELLS is not set"
    }
    foreach cell $::env(STUDY_RC_CELLS) {
        if {![file isfile $cell.mag]} {
            error "layout copy $cell.mag is missing"
        }
        file delete -- $cell.ext $cell.res.ext $cell.rc.spice
        load $cell
        extract do coupling
        extract all

        # extresist reads the .sim and .nodes files and works on the box
        ext2sim labels on
        ext2sim
        select top cell
        extresist tolerance 1
        extresist all

        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
        ext2spice -o $cell.rc.spice
        if {![file isfile $cell.rc.spice]} {
            error "no netlist written for $cell"
        }
    }
} message]} {
    puts stderr "extract_rc.tcl: $message"
    exit 1
}

quit -noprompt
