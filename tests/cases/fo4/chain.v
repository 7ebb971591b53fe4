// ----------------------------------------------------------------------
// chain.v    Seven-stage fanout-of-four chain, one stage a cell
// ----------------------------------------------------------------------
// Copy 0 of each stage is on the path; copies 1 to 3 load the stage
// before it. Side inputs are tied so that each cell runs one state.
module fo4_chain (
  input  in,
  output out
);

  wire n1, n2, n3, n4, n5, n6;
  wire s2_1_y, s2_2_y, s2_3_y;
  wire s3_1_x, s3_2_x, s3_3_x;
  wire s4_1_y, s4_2_y, s4_3_y;
  wire s5_1_y, s5_2_y, s5_3_y;
  wire s6_1_y, s6_2_y, s6_3_y;
  wire s7_0_sum, s7_1_cout, s7_1_sum, s7_2_cout, s7_2_sum, s7_3_cout, s7_3_sum;
  wire load_0_y, load_1_y, load_2_y, load_3_y;

  // stage 1: inv_1
  sky130_fd_sc_hd__inv_1 s1_0 (.A(in), .Y(n1));

  // stage 2: nand3_2, A with B and C high
  sky130_fd_sc_hd__nand3_2 s2_0 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sky130_fd_sc_hd__nand3_2 s2_1 (.A(n1), .B(1'b1), .C(1'b1), .Y(s2_1_y));
  sky130_fd_sc_hd__nand3_2 s2_2 (.A(n1), .B(1'b1), .C(1'b1), .Y(s2_2_y));
  sky130_fd_sc_hd__nand3_2 s2_3 (.A(n1), .B(1'b1), .C(1'b1), .Y(s2_3_y));

  // stage 3: buf_8
  sky130_fd_sc_hd__buf_8 s3_0 (.A(n2), .X(n3));
  sky130_fd_sc_hd__buf_8 s3_1 (.A(n2), .X(s3_1_x));
  sky130_fd_sc_hd__buf_8 s3_2 (.A(n2), .X(s3_2_x));
  sky130_fd_sc_hd__buf_8 s3_3 (.A(n2), .X(s3_3_x));

  // stage 4: a221oi_1, C1 in the slowest of its states
  sky130_fd_sc_hd__a221oi_1 s4_0 (.A1(1'b1), .A2(1'b0), .B1(1'b1), .B2(1'b0), .C1(n3), .Y(n4));
  sky130_fd_sc_hd__a221oi_1 s4_1 (.A1(1'b1), .A2(1'b0), .B1(1'b1), .B2(1'b0), .C1(n3), .Y(s4_1_y));
  sky130_fd_sc_hd__a221oi_1 s4_2 (.A1(1'b1), .A2(1'b0), .B1(1'b1), .B2(1'b0), .C1(n3), .Y(s4_2_y));
  sky130_fd_sc_hd__a221oi_1 s4_3 (.A1(1'b1), .A2(1'b0), .B1(1'b1), .B2(1'b0), .C1(n3), .Y(s4_3_y));

  // stage 5: mux2i_1, S with A0 high and A1 low
  sky130_fd_sc_hd__mux2i_1 s5_0 (.A0(1'b1), .A1(1'b0), .S(n4), .Y(n5));
  sky130_fd_sc_hd__mux2i_1 s5_1 (.A0(1'b1), .A1(1'b0), .S(n4), .Y(s5_1_y));
  sky130_fd_sc_hd__mux2i_1 s5_2 (.A0(1'b1), .A1(1'b0), .S(n4), .Y(s5_2_y));
  sky130_fd_sc_hd__mux2i_1 s5_3 (.A0(1'b1), .A1(1'b0), .S(n4), .Y(s5_3_y));

  // stage 6: xnor2_1, A with B low
  sky130_fd_sc_hd__xnor2_1 s6_0 (.A(n5), .B(1'b0), .Y(n6));
  sky130_fd_sc_hd__xnor2_1 s6_1 (.A(n5), .B(1'b0), .Y(s6_1_y));
  sky130_fd_sc_hd__xnor2_1 s6_2 (.A(n5), .B(1'b0), .Y(s6_2_y));
  sky130_fd_sc_hd__xnor2_1 s6_3 (.A(n5), .B(1'b0), .Y(s6_3_y));

  // stage 7: fa_1, A to COUT with B low and CIN high
  sky130_fd_sc_hd__fa_1 s7_0 (.A(n6), .B(1'b0), .CIN(1'b1), .COUT(out), .SUM(s7_0_sum));
  sky130_fd_sc_hd__fa_1 s7_1 (.A(n6), .B(1'b0), .CIN(1'b1), .COUT(s7_1_cout), .SUM(s7_1_sum));
  sky130_fd_sc_hd__fa_1 s7_2 (.A(n6), .B(1'b0), .CIN(1'b1), .COUT(s7_2_cout), .SUM(s7_2_sum));
  sky130_fd_sc_hd__fa_1 s7_3 (.A(n6), .B(1'b0), .CIN(1'b1), .COUT(s7_3_cout), .SUM(s7_3_sum));

  // the last stage's load
  sky130_fd_sc_hd__inv_1 load_0 (.A(out), .Y(load_0_y));
  sky130_fd_sc_hd__inv_1 load_1 (.A(out), .Y(load_1_y));
  sky130_fd_sc_hd__inv_1 load_2 (.A(out), .Y(load_2_y));
  sky130_fd_sc_hd__inv_1 load_3 (.A(out), .Y(load_3_y));

endmodule
