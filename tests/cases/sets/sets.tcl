# ---------------------------------------------------------------------------
# sets.tcl : small sets for the set file tests
# ---------------------------------------------------------------------------

# small has a kit group, whose extracted library at ss_100C_1v60 is left
# out, and an lh group. ci holds the lh group alone, so its
# file carries the samples that CI compares. broken puts an isolation cell
# at the LH corner, which has no rail to move for it.
dict create \
    small {
        kit {corners {tt_025C_1v80 ss_100C_1v60} variants {plain extracted} cells {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_4}
             left_out {{extracted ss_100C_1v60 "a library left out for the test"}}}
        lh  {corners tt_025C_1v80_lh             variants plain             cells lpflow_lsbuf_lh_isowell_4}
    } \
    ci {
        lh  {corners tt_025C_1v80_lh             variants plain             cells lpflow_lsbuf_lh_isowell_4}
    } \
    broken {
        kit {corners tt_025C_1v80                variants plain             cells lpflow_isobufsrc_1}
        lh  {corners tt_025C_1v80_lh             variants plain             cells {lpflow_lsbuf_lh_isowell_4 lpflow_isobufsrc_1}}
    }
