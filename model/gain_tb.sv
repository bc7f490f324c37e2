// ============================================================================
// gain_tb.sv : charge gain of the channel model at 20 fC
// ============================================================================

`timescale 1ns / 1ps

module gain_tb;

  logic clk = 1'b0;
  logic hit, out;
  real  top, charge;

  always #12.5 clk = ~clk;

  channel_model u_model (
    .clk (clk), .rst_n (1'b1), .enable (1'b1), .mode (2'b00), .dead (3'd0),
    .hyst (4'd4), .hit (hit), .out (out)
  );

  // Peak of the differential shaper output, as the pulse bench reads it
  always @(u_model.v_stage[3])
    if (u_model.v_stage[3] > top) top = u_model.v_stage[3];

  initial begin
    if (!$value$plusargs("charge=%f", charge)) charge = 20.0;
    top = 0.0;
    #40 u_model.inject(charge);
    #100;
    $display("model_gain_mv_fc = %.6f", top * 1e3 / charge);
    $finish;
  end

endmodule
