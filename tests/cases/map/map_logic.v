// Combinational logic that maps onto inverters, NAND2 and AND-OR-INVERT gates, and a
// register with an active-low asynchronous clear
module map_logic (
  input  wire a,
  input  wire b,
  input  wire c,
  input  wire d,
  input  wire e,
  input  wire clk,
  input  wire rst_n,
  output wire x,
  output wire y,
  output wire z,
  output reg  q
);

  // and-or-invert
  assign y = ~((a & b) | c);

  // nand chain
  wire n1 = ~(a & d);
  wire n2 = ~(n1 & e);
  assign z = ~(n2 & b);

  // inverter
  assign x = ~e;

  // register with clear
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else q <= ~(a & c);

endmodule
