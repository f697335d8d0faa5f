// ------------------------------------------------------------------
// chain_and.v    A gate that no inverter or buffer maps
// ------------------------------------------------------------------

module chain_and (a, b, y);
  input  a;
  input  b;
  output y;

  assign y = a & b;
endmodule
