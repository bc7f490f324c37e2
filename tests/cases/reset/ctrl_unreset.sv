// ============================================================================
// ctrl_unreset.sv : stand-in ctrl whose output flop has no reset
// ============================================================================

// out is loaded on the first clk edge in mode 11 and is unknown until then.
// Under tb/ctrl_reset_tb.sv that edge is at 8222.5 ns, so the 8153 samples
// from 70.25 ns to 8222.25 ns are x and nothing else counts.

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

  always_ff @(posedge clk)
    if (mode == 2'b11) out <= enable;

endmodule
