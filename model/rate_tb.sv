// ============================================================================
// rate_tb.sv : time slew and hit efficiency records on the channel model
// ============================================================================

`timescale 1ns / 1ps

// +record=slew prints the leading-edge delay for each charge. +record=rate
// sends Poisson hits at +rate_khz at dead-time setting +dead and prints
// every hit and every edge of out, for scripts/rate.tcl to match; with
// +largest=Q the charges are uniform from +charge to Q fC, and the
// servo's offset at the output is printed before each hit. +record=train sends ten 400 fC
// pulses 2.5 us apart and prints the baseline and the delay of a 20 fC
// probe 2 us after the last, and of a 20 fC hit before them.
module rate_tb;

  parameter real STEP = 200e-12;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic       enable = 1'b1;
  logic [2:0] dead   = 3'd0;
  logic       hit, out;

  always #12.5 clk = ~clk;

  channel_model #(.STEP(STEP)) u_model (
    .clk (clk), .rst_n (rst_n), .enable (enable), .mode (2'b00), .dead (dead),
    .hyst (4'd4), .hit (hit), .out (out)
  );

  string record;
  real   charges [] = '{10, 12, 15, 20, 25, 30, 40, 50, 60, 80, 100, 150, 200, 300, 400};
  real   start, rate_khz, charge_fc, largest_fc, interval, size;
  int    hits, seed, setting;

  real rise = 0.0;
  always @(posedge hit) rise = $realtime;

  always @(out)
    if (record == "rate") $display("%s %0d %.4f", out ? "rise" : "fall", dead, $realtime);

  // Output baseline, the differential shaper output in volts
  function automatic real baseline();
    return u_model.v_stage[3];
  endfunction

  // The servo's trim carried to the output by stage 3's DC gain. Unlike
  // the output itself it holds no pile-up of the pulses before.
  function automatic real servo_offset();
    return u_model.v_trim * u_model.gain[3];
  endfunction

  // Delay of hit after a 20 fC charge, or -1 when hit is already high
  // or does not rise within 200 ns
  task automatic probe(output real delay);
    start = $realtime;
    delay = -1.0;
    if (!hit) begin
      u_model.inject(20.0);
      #198;
      if (rise > start) delay = rise - start;
    end
  endtask

  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "rate_tb: no +record=slew|rate");
    #100 rst_n = 1'b1;

    // ------------------------------------------------------------------------
    // Leading-edge delay against charge
    // ------------------------------------------------------------------------
    if (record == "slew") begin
      foreach (charges[i]) begin
        #5000;
        start = $realtime;
        u_model.inject(charges[i]);
        #200;
        if (rise > start) $display("slew %.1f %.4f", charges[i], rise - start);
        else              $display("slew %.1f none", charges[i]);
      end
    end

    // ------------------------------------------------------------------------
    // Poisson hits at each dead-time setting
    // ------------------------------------------------------------------------
    else if (record == "rate") begin
      if (!$value$plusargs("rate_khz=%f", rate_khz)) rate_khz = 400.0;
      if (!$value$plusargs("hits=%d", hits)) hits = 1000;
      if (!$value$plusargs("charge=%f", charge_fc)) charge_fc = 20.0;
      if (!$value$plusargs("seed=%d", seed)) seed = 1;
      if (!$value$plusargs("dead=%d", setting)) $fatal(1, "rate_tb: no +dead=N");
      if (!$value$plusargs("largest=%f", largest_fc)) largest_fc = charge_fc;
      dead = setting[2:0];
      #5000;
      for (int i = 0; i < hits; i++) begin
        interval = -$ln(1.0 - $dist_uniform(seed, 0, 999999) / 1.0e6) / (rate_khz * 1e-6);
        size = charge_fc;
        if (largest_fc != charge_fc)
          size = charge_fc + (largest_fc - charge_fc) * $dist_uniform(seed, 0, 999999) / 1.0e6;
        #(interval);
        if (largest_fc != charge_fc) $display("base %0d %.4f %.6e", setting, $realtime, servo_offset());
        $display("hit %0d %.4f", setting, $realtime);
        fork
          u_model.inject(size);
        join_none
      end
      #5000;
    end

    // ------------------------------------------------------------------------
    // 400 fC train and a 20 fC probe after it
    // ------------------------------------------------------------------------
    else if (record == "train") begin
      $display("servo %e %e %e %e %e", u_model.servo_crossing, u_model.servo_filter,
               u_model.servo_band, u_model.servo_hold, u_model.servo_range);
      #5000;
      probe(interval);
      $display("reference %.4f", interval);
      #2300;
      for (int i = 0; i < 10; i++) begin
        fork
          u_model.inject(400.0);
        join_none
        if (i < 9) #2500;
      end
      #1995;
      $display("train_baseline %.6e", baseline());
      #5;
      probe(interval);
      $display("train_probe %.4f", interval);
    end
    else $fatal(1, "rate_tb: unknown record %s", record);
    $finish;
  end

endmodule
