// ---------------------------------------------------------------------------
// map.v : small design that Yosys maps onto each BULIC library
// ---------------------------------------------------------------------------

// ABC never places a cell whose function is X = A, so the shifters and the
// always-on buffer are instanced by name, each under a macro that the check
// defines when the library holds the cell. A port pair whose cell is not
// held is wired straight through. ISOLATION is defined when the library
// holds an isolation cell, and ABC maps that logic.
module map (
    input  low_data,
    output high_data,
    input  tap_data,
    output tap_out,
    input  clock_in,
    output clock_out,
    input  data,
    input  sleep,
    input  sleep_b,
    output clamped_low,
    output clamped_high
);

    // level shifters
`ifdef LPFLOW_LSBUF_LH_ISOWELL_4
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shift_up (.A(low_data), .X(high_data));
`else
    assign high_data = low_data;
`endif
`ifdef LPFLOW_LSBUF_LH_HL_ISOWELL_TAP_1
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 shift_tap (.A(tap_data), .X(tap_out));
`else
    assign tap_out = tap_data;
`endif

    // always-on buffer
`ifdef LPFLOW_CLKBUFKAPWR_2
    sky130_fd_sc_hd__lpflow_clkbufkapwr_2 keep_alive (.A(clock_in), .X(clock_out));
`else
    assign clock_out = clock_in;
`endif

    // isolation, clamp 0 on sleep and clamp 1 on sleep_b low
`ifdef ISOLATION
    assign clamped_low  = data & ~sleep;
    assign clamped_high = data | ~sleep_b;
`else
    assign clamped_low  = data;
    assign clamped_high = data;
`endif

endmodule
