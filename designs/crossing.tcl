# ---------------------------------------------------------------------------
# crossing.tcl : the timed crossing path, its cells and wires
# ---------------------------------------------------------------------------

# The path runs from port IN, on the shifter's input rail, through four
# cells to port OUT. Each wire is one pi section (half its capacitance at
# each end, its resistance between), named as the net it carries. The wire
# n2 has more resistance than the drive of lpflow_isobufsrc_1, about
# 12.7 kOhm rising and 3.1 kOhm falling at tt, so the effective capacitance
# of that stage is well below its total load. Side inputs are held at the
# level that lets the data through.
dict create \
    input_port  IN \
    output_port OUT \
    input_slew  100e-12 \
    output_load 5e-15 \
    stages {
        {instance u1 cell lpflow_lsbuf_lh_isowell_4 from A to X sides {}}
        {instance u2 cell lpflow_isobufsrc_1        from A to X sides {SLEEP 0}}
        {instance u3 cell lpflow_clkbufkapwr_2      from A to X sides {}}
        {instance u4 cell lpflow_inputiso1n_1       from A to X sides {SLEEP_B 1}}
    } \
    wires {
        in  {resistance 100   capacitance 2e-15}
        n1  {resistance 500   capacitance 5e-15}
        n2  {resistance 15000 capacitance 10e-15}
        n3  {resistance 300   capacitance 4e-15}
        out {resistance 100   capacitance 2e-15}
    }
