// ============================================================================
// servo_tb.sv : open-loop steps of the model's output servo
// ============================================================================

`timescale 1ns / 1ps

// A 10 mV output for 20 us, then 0.5 V beyond the band, then 10 mV again
// for 2 us inside the hold, then rst_n low. Each phase prints the trim.
module servo_tb;

  logic tick = 1'b0, rst_n = 1'b1;
  real  v = 10e-3, trim, gain, loop_gain;

  always #0.5 tick = ~tick;

  servo u_servo (
    .tick (tick), .step (1e-9), .rst_n (rst_n), .crossing (10e3), .filter (1e-6),
    .loop_gain (loop_gain), .band (0.1), .hold (3e-6), .range (65e-3), .dc_gain (gain), .v (v),
    .trim (trim)
  );

  initial begin
    if (!$value$plusargs("gain=%f", gain)) gain = 1.0;
    if (!$value$plusargs("loop_gain=%f", loop_gain)) loop_gain = 1e12;
    #20000 $display("ramp %.6e", trim);
    v = 0.5;
    #5000 $display("beyond %.6e", trim);
    v = 10e-3;
    #2000 $display("held %.6e", trim);
    #200000 $display("limit %.6e", trim);
    rst_n = 1'b0;
    #10 $display("reset %.6e", trim);
    $finish;
  end

endmodule
