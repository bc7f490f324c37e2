// ============================================================================
// ctrl_glitch.sv : stand-in ctrl whose output glitches to x on hits
// ============================================================================

// out is x until the first rising edge of hit, at 90 ns, and then goes x
// for 10 ps at each rising edge. Under tb/ctrl_reset_tb.sv the 20 samples
// from 70.25 ns to 89.25 ns are x, and the 76 later rising edges count as
// x changes. Edges fall on tenths of a nanosecond and samples at a quarter
// past, so no sample sees a glitch.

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

  logic glitch;

  always @(posedge hit) begin
    glitch = 1'b1;
    #0.01 glitch = 1'b0;
  end

  assign out = glitch ? 1'bx : 1'b0;

endmodule
