// Combinational logic that maps onto inverters, NAND2 and AND-OR-INVERT gates
module map_logic (
  input  wire a,
  input  wire b,
  input  wire c,
  input  wire d,
  input  wire e,
  output wire x,
  output wire y,
  output wire z
);

  // and-or-invert
  assign y = ~((a & b) | c);

  // nand chain
  wire n1 = ~(a & d);
  wire n2 = ~(n1 & e);
  assign z = ~(n2 & b);

  // inverter
  assign x = ~e;

endmodule
