# ---------------------------------------------------------------------------
# path_blocked.tcl : a path description whose side input blocks the data
# ---------------------------------------------------------------------------

dict create \
    input_port  IN \
    output_port OUT \
    input_slew  100e-12 \
    output_load 5e-15 \
    stages {
        {instance u1 cell lpflow_lsbuf_lh_isowell_4 from A to X sides {}}
        {instance u2 cell lpflow_isobufsrc_1        from A to X sides {SLEEP 1}}
    } \
    wires {
        in  {resistance 100 capacitance 2e-15}
        n1  {resistance 500 capacitance 5e-15}
        out {resistance 100 capacitance 2e-15}
    }
