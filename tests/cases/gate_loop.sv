// ============================================================================
// gate_loop.sv : set-reset pair built from two gates
// ============================================================================

module gate_loop (
  input  logic set_n,
  input  logic reset_n,
  output logic out
);

  logic out_n;

  assign out   = ~(set_n & out_n);
  assign out_n = ~(reset_n & out);

endmodule
