// ============================================================================
// ctrl_hang.sv : stand-in ctrl that never lets time advance
// ============================================================================

// From 100 ns a loop without delay holds the simulation at one time.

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

  logic spin = 1'b0;

  assign out = 1'b0;

  initial begin
    #100;
    forever spin = ~spin;
  end

endmodule
