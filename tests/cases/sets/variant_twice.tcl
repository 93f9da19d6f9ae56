# ---------------------------------------------------------------------------
# variant_twice.tcl : a set whose kit group names plain twice
# ---------------------------------------------------------------------------

dict create \
    twice {
        kit {corners tt_025C_1v80 variants {plain extracted plain} cells lpflow_isobufsrc_1}
    }
