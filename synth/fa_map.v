// ----------------------------------------------------------------------
// fa_map.v    Yosys $fa cells onto sky130_fd_sc_hd__fa_1
// ----------------------------------------------------------------------
(* techmap_celltype = "$fa" *)
module fa_to_fa_1 (A, B, C, X, Y);
  parameter WIDTH = 1;

  input  [WIDTH-1:0] A;
  input  [WIDTH-1:0] B;
  input  [WIDTH-1:0] C;
  output [WIDTH-1:0] X;
  output [WIDTH-1:0] Y;

  // one cell per bit, X is the carry
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      sky130_fd_sc_hd__fa_1 adder (
        .A    (A[i]),
        .B    (B[i]),
        .CIN  (C[i]),
        .COUT (X[i]),
        .SUM  (Y[i])
      );
    end
  endgenerate

endmodule
