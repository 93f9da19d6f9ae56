// ---------------------------------------------------------------------------
// crossing.v : the timed crossing path for OpenSTA
// ---------------------------------------------------------------------------

// The wires in and out of the path description are the nets of the ports
// IN and OUT, because OpenSTA merges a net joined to a port by assign, and
// the SPEF names them so. SLEEP and SLEEP_B are held by set_case_analysis.
module crossing (IN, SLEEP, SLEEP_B, OUT);
  input  IN;
  input  SLEEP;
  input  SLEEP_B;
  output OUT;

  wire n1;
  wire n2;
  wire n3;

  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 u1 (.A(IN), .X(n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_1        u2 (.A(n1), .SLEEP(SLEEP), .X(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2      u3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__lpflow_inputiso1n_1       u4 (.A(n3), .SLEEP_B(SLEEP_B), .X(OUT));
endmodule
