// ============================================================================
// rate_tb.sv : time slew and hit efficiency records on the channel model
// ============================================================================

`timescale 1ns / 1ps

// +record=slew prints the leading-edge delay for each charge. +record=rate
// sends Poisson hits at +rate_khz at dead-time setting +dead and prints
// every hit and every edge of out, for scripts/rate.tcl to match.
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
  real   start, rate_khz, charge_fc, interval;
  int    hits, seed, setting;

  real rise = 0.0;
  always @(posedge hit) rise = $realtime;

  always @(out)
    if (record == "rate") $display("%s %0d %.4f", out ? "rise" : "fall", dead, $realtime);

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
      dead = setting[2:0];
      #5000;
      for (int i = 0; i < hits; i++) begin
        interval = -$ln(1.0 - $dist_uniform(seed, 0, 999999) / 1.0e6) / (rate_khz * 1e-6);
        #(interval);
        $display("hit %0d %.4f", setting, $realtime);
        fork
          u_model.inject(charge_fc);
        join_none
      end
      #5000;
    end
    else $fatal(1, "rate_tb: unknown record %s", record);
    $finish;
  end

endmodule
