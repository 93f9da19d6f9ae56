# ---------------------------------------------------------------------------
# sets.tcl : cell, corner and variant sets of make lib and CI
# ---------------------------------------------------------------------------

# default is what make lib builds. ci is the fixed sample that every landing
# characterises afresh and hands to signoff.
dict create \
    default {
        corners  {tt_025C_1v80 ss_100C_1v60 ff_100C_1v95}
        variants {plain}
        cells    {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_4}
    } \
    ci {
        corners  {tt_025C_1v80 ss_100C_1v60 ff_100C_1v95}
        variants {plain}
        cells    {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_4}
    }
