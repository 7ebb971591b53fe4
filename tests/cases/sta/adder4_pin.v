// ----------------------------------------------------------------------
// adder4_pin.v    Adder netlist with a misnamed carry pin
// ----------------------------------------------------------------------
module adder4 (a, b, cin, sum, cout);
  input  [3:0] a;
  input  [3:0] b;
  input        cin;
  output [3:0] sum;
  output       cout;

  wire carry1;
  wire carry2;
  wire carry3;

  sky130_fd_sc_hd__fa_1 adder0 (.A(a[0]), .B(b[0]), .CIN(cin),    .COUT(carry1), .SUM(sum[0]));
  sky130_fd_sc_hd__fa_1 adder1 (.A(a[1]), .B(b[1]), .CI(carry1),  .COUT(carry2), .SUM(sum[1]));
  sky130_fd_sc_hd__fa_1 adder2 (.A(a[2]), .B(b[2]), .CIN(carry2), .COUT(carry3), .SUM(sum[2]));
  sky130_fd_sc_hd__fa_1 adder3 (.A(a[3]), .B(b[3]), .CIN(carry3), .COUT(cout),   .SUM(sum[3]));

endmodule
