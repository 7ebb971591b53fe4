// ----------------------------------------------------------------------
// adder4.v    Four-bit ripple-carry adder
// ----------------------------------------------------------------------
module adder4 (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  output [3:0] sum,
  output       cout
);

  assign {cout, sum} = a + b + cin;

endmodule
