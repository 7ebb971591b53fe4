// ----------------------------------------------------------------------
// small.v    Two-stage chain of the test library small.lib
// ----------------------------------------------------------------------
module small_chain (
  input  in,
  output out
);

  wire n1;
  wire s2_1_y, s2_2_y, s2_3_y;
  wire load_0_y, load_1_y, load_2_y, load_3_y;

  sky130_fd_sc_hd__inv_1 s1_0 (.A(in), .Y(n1));

  sky130_fd_sc_hd__xnor2_1 s2_0 (.A(n1), .B(1'b0), .Y(out));
  sky130_fd_sc_hd__xnor2_1 s2_1 (.A(n1), .B(1'b0), .Y(s2_1_y));
  sky130_fd_sc_hd__xnor2_1 s2_2 (.A(n1), .B(1'b0), .Y(s2_2_y));
  sky130_fd_sc_hd__xnor2_1 s2_3 (.A(n1), .B(1'b0), .Y(s2_3_y));

  sky130_fd_sc_hd__inv_1 load_0 (.A(out), .Y(load_0_y));
  sky130_fd_sc_hd__inv_1 load_1 (.A(out), .Y(load_1_y));
  sky130_fd_sc_hd__inv_1 load_2 (.A(out), .Y(load_2_y));
  sky130_fd_sc_hd__inv_1 load_3 (.A(out), .Y(load_3_y));

endmodule
