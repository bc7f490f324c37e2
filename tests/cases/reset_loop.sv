// ============================================================================
// reset_loop.sv : clear handshake looped through two reset pins
// ============================================================================

module reset_loop (
  input  logic hit,
  input  logic clk,
  input  logic rst_n,
  output logic out
);

  logic capture;
  logic done;
  logic arm_n;
  logic done_clear_n;

  always_comb arm_n        = rst_n & ~done;
  always_comb done_clear_n = rst_n & capture;

  always_ff @(posedge hit or negedge arm_n)
    if (!arm_n) capture <= 1'b0;
    else        capture <= 1'b1;

  always_ff @(posedge clk or negedge done_clear_n)
    if (!done_clear_n) done <= 1'b0;
    else               done <= capture;

  assign out = capture;

endmodule
