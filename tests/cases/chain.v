// ------------------------------------------------------------------
// chain.v    Inverter and buffer chain for the mapping test
// ------------------------------------------------------------------

// Each stage is a module of its own, so that synthesis keeps the
// double inversion that it would otherwise fold away.
(* keep_hierarchy *)
module chain_inverter (a, y);
  input  a;
  output y;

  assign y = ~a;
endmodule

(* keep_hierarchy *)
module chain_buffer (a, y);
  input  a;
  output y;

  assign y = a;
endmodule

module chain (a, y);
  input  a;
  output y;
  wire   n1, n2, n3;

  chain_inverter stage1 (.a(a),  .y(n1));
  chain_inverter stage2 (.a(n1), .y(n2));
  chain_buffer   stage3 (.a(n2), .y(n3));
  chain_inverter stage4 (.a(n3), .y(y));
endmodule
