// ============================================================================
// ctrl_float.sv : stand-in ctrl whose output is never driven
// ============================================================================

// out is z throughout, so every sample counts as z and none as x.

`timescale 1ns / 10ps

module ctrl (
  input  logic       hit,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [1:0] mode,
  input  logic [2:0] dead,
  output logic       out
);

  assign out = 1'bz;

endmodule
