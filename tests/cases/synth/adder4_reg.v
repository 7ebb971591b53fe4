// ----------------------------------------------------------------------
// adder4_reg.v    Adder with a registered sum
// ----------------------------------------------------------------------
module adder4 (
  input            clk,
  input      [3:0] a,
  input      [3:0] b,
  input            cin,
  output reg [3:0] sum,
  output reg       cout
);

  // the library holds no flip-flop, so the registers cannot be mapped
  always @(posedge clk)
    {cout, sum} <= a + b + cin;

endmodule
