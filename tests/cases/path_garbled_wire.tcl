# ---------------------------------------------------------------------------
# path_garbled_wire.tcl : a path description with a wire of no number
# ---------------------------------------------------------------------------

dict create \
    input_port  IN \
    output_port OUT \
    input_slew  100e-12 \
    output_load 5e-15 \
    stages {
        {instance u1 cell lpflow_lsbuf_lh_isowell_4 from A to X sides {}}
    } \
    wires {
        in  {resistance 100 capacitance 2e-15}
        out {resistance 1OO capacitance 2e-15}
    }
