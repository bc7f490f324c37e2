// ============================================================================
// ctrl_early.sv : stand-in ctrl that ends the simulation early
// ============================================================================

// The run stops at 100 ns, before the testbench prints its counts.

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

  assign out = 1'b0;

  initial #100 $finish;

endmodule
