# ---------------------------------------------------------------------------
# sets.tcl : cell, corner and variant groups of make lib and CI
# ---------------------------------------------------------------------------

# A set is a dict of groups, and each group is judged by one signoff
# configuration, which takes every cell of the group at every corner of it.
# The kit group holds the corners named by their kit library. The lh and hl
# groups hold the shifted corners and only the shifters that these corners
# are made for. default is what make lib builds, and ci the fixed sample
# that every landing characterises afresh and hands to signoff, one line a
# group. left_out names a library that is not built, because its model
# misses an accuracy bound, with the measured figure from signoff's
# reference check on the libraries of make lib at commit a0ce832, built in
# a scratch copy with nothing left out. signoff/pending gives each cell.
dict create \
    default {
        kit {
            corners  {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}
            variants {plain extracted}
            cells    {lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_inputiso1n_1
                      lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1
                      lpflow_clkbufkapwr_2}
            left_out {
                {extracted ss_100C_1v60 "its delays and slews lie 12.90 % from the kit's tables at the median, over the 10 % bound"}
                {extracted ff_n40C_1v95 "its delays and slews lie 14.99 % from the kit's tables at the median, over the 10 % bound"}
                {extracted ff_100C_1v95 "its delays and slews lie 15.87 % from the kit's tables at the median, over the 10 % bound"}
            }
        }
        lh {
            corners  {tt_025C_1v80_lh}
            variants {plain extracted}
            cells    {lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1}
        }
        hl {
            corners  {tt_025C_1v80_hl}
            variants {plain extracted}
            cells    {lpflow_lsbuf_lh_hl_isowell_tap_1}
        }
    } \
    ci {
        kit {corners tt_025C_1v80                    variants {plain extracted} cells {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_4 lpflow_inputiso1n_1 lpflow_clkbufkapwr_2}}
        hot {corners {ss_100C_1v60 ff_100C_1v95}     variants {plain extracted} cells {lpflow_isobufsrc_1}
             left_out {{extracted ff_100C_1v95 "lpflow_isobufsrc_1 lies 19.1 % from the kit's tables at the median, over the 10 % bound"}}}
        lh  {corners tt_025C_1v80_lh                 variants {plain extracted} cells {lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1}}
        hl  {corners tt_025C_1v80_hl                 variants {plain extracted} cells {lpflow_lsbuf_lh_hl_isowell_tap_1}}
    }
