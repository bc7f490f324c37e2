// ============================================================================
// ctrl_tb.sv : directed self-checking testbench for ctrl
// ============================================================================

`timescale 1ns / 10ps

module ctrl_tb;

  localparam real PERIOD         = 25.0;
  localparam real HALF           = 12.5;
  localparam real HIT_WIDTH      = 30.0;
  localparam real RISE_DELAY_MAX = 5.0;
  localparam real TOT_TOLERANCE  = 3.0;

  logic       hit    = 1'b0;
  logic       clk    = 1'b1;
  logic       rst_n  = 1'b0;
  logic       enable = 1'b0;
  logic [1:0] mode   = 2'b00;
  logic [2:0] dead   = 3'd0;
  wire        out;

  ctrl dut (
    .hit    (hit),
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (enable),
    .mode   (mode),
    .dead   (dead),
    .out    (out)
  );

  // Rising edges fall on multiples of the period
  always #(HALF) clk = ~clk;

  // --------------------------------------------------------------------------
  // Edge record
  // --------------------------------------------------------------------------

  // arm_n is the clear of the capture and keeps its name in the synthesised
  // netlist, so its rising edge marks re-arming in both views.
  real rise_time[$];
  real fall_time[$];
  real rearm_time[$];

  always @(posedge out)       rise_time.push_back($realtime);
  always @(negedge out)       fall_time.push_back($realtime);
  always @(posedge dut.arm_n) rearm_time.push_back($realtime);

  task automatic clear_record;
    rise_time.delete();
    fall_time.delete();
    rearm_time.delete();
  endtask

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;
  int rearm_failed = 0;
  int window_failed = 0;
  string section = "other";

  real width_low  = 1.0e9;
  real width_high = 0.0;
  real rearm_low  = 1.0e9;
  real rearm_high = 0.0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (section == "rearm") rearm_failed++;
      if (section == "window") window_failed++;
      $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  function automatic real dead_min(input int n);
    return (12 + 3 * n) * PERIOD;
  endfunction

  function automatic real dead_max(input int n);
    return (13 + 3 * n) * PERIOD;
  endfunction

  // One output pulse, rising with the hit at start and lasting the dead time
  task automatic check_dead_pulse(input int index, input real start, input int n,
                                  input string label);
    real width, rearm;
    int  found;
    check(rise_time.size() > index && fall_time.size() > index,
          $sformatf("%s: output pulse %0d missing (%0d rises, %0d falls)",
                    label, index, rise_time.size(), fall_time.size()));
    if (rise_time.size() > index && fall_time.size() > index) begin
      check(rise_time[index] >= start && rise_time[index] - start <= RISE_DELAY_MAX,
            $sformatf("%s: out rose %0.2f ns after the hit", label,
                      rise_time[index] - start));
      width = fall_time[index] - rise_time[index];
      width_low  = (width < width_low)  ? width : width_low;
      width_high = (width > width_high) ? width : width_high;
      check(width >= dead_min(n) && width <= dead_max(n),
            $sformatf("%s: out width %0.2f ns (%0.3f periods), window %0d to %0d periods",
                      label, width, width / PERIOD, 12 + 3 * n, 13 + 3 * n));
      // Sampling on both clock edges leaves half a period of margin, which a
      // single-edge synchroniser would use up at the worst hit phase.
      check(width <= dead_min(n) + HALF + RISE_DELAY_MAX,
            $sformatf("%s: out width %0.2f ns exceeds %0d.5 periods plus %0.1f ns",
                      label, width, 12 + 3 * n, RISE_DELAY_MAX));
      found = 0;
      foreach (rearm_time[k])
        if (!found && rearm_time[k] > fall_time[index] - 0.001) begin
          found = 1;
          rearm = rearm_time[k] - start;
        end
      if (found) begin
        rearm_low  = (rearm < rearm_low)  ? rearm : rearm_low;
        rearm_high = (rearm > rearm_high) ? rearm : rearm_high;
      end
      check(found && rearm >= dead_min(n) && rearm <= dead_max(n),
            $sformatf("%s: re-armed %0.2f ns (%0.3f periods) after the hit",
                      label, rearm, rearm / PERIOD));
    end
  endtask

  // One output pulse that follows the time over threshold of a hit
  task automatic check_tot_pulse(input int index, input real start, input real tot,
                                 input string label);
    real width;
    check(rise_time.size() > index && fall_time.size() > index,
          $sformatf("%s: output pulse %0d missing (%0d rises, %0d falls)",
                    label, index, rise_time.size(), fall_time.size()));
    if (rise_time.size() > index && fall_time.size() > index) begin
      check(rise_time[index] >= start && rise_time[index] - start <= RISE_DELAY_MAX,
            $sformatf("%s: out rose %0.2f ns after the hit", label,
                      rise_time[index] - start));
      width = fall_time[index] - rise_time[index];
      check(width >= tot - TOT_TOLERANCE && width <= tot + TOT_TOLERANCE,
            $sformatf("%s: out width %0.2f ns, time over threshold %0.2f ns",
                      label, width, tot));
    end
  endtask

  task automatic check_pulse_count(input int expected, input string label);
    check(rise_time.size() == expected && fall_time.size() == expected,
          $sformatf("%s: %0d rises and %0d falls, expected %0d", label,
                    rise_time.size(), fall_time.size(), expected));
  endtask

  task automatic check_level(input logic expected, input string label);
    check(out === expected,
          $sformatf("%s: out is %b, expected %b", label, out, expected));
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  task automatic pulse(input real width);
    hit = 1'b1;
    #(width);
    hit = 1'b0;
  endtask

  task automatic settle;
    hit = 1'b0;
    repeat (4) @(posedge clk);
    clear_record();
  endtask

  task automatic configure(input logic enable_value, input logic [1:0] mode_value,
                           input int n);
    enable = enable_value;
    mode   = mode_value;
    dead   = n[2:0];
    settle();
  endtask

  // Waits for re-arming, bounded by a count of steps
  task automatic wait_rearm(input int count, input string label);
    int steps = 0;
    while (rearm_time.size() < count && steps < 40 * 64) begin
      #(PERIOD / 64);
      steps++;
    end
    check(rearm_time.size() >= count, $sformatf("%s: no re-arming seen", label));
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  real   start, first, second, third, delay, phase, offset;
  string label;
  int    n;

  int         double_dead[3]    = '{0, 3, 7};
  real        double_offset[3]  = '{2.0, 6.0, 11.0};
  real        tot_offset[2]     = '{150.0, 290.0};
  real        first_phase[4]    = '{0.1, 6.0, 12.4, 24.9};
  real        short_delay[8]    = '{0.1, 0.3, 0.5, 1.0, 2.0, 3.0, 5.0, 7.0};
  real        span_phase[5]     = '{0.1, 6.0, 12.4, 18.0, 24.9};
  logic [1:0] span_mode[2]      = '{2'b00, 2'b01};

  initial begin

    // Reset
    #50.0;
    check_level(1'b0, "reset: out during rst_n");
    rst_n = 1'b1;
    configure(1'b1, 2'b00, 0);
    check_level(1'b0, "reset: out after release");

    // Phase sweep, mode 00, every dead setting
    for (n = 0; n < 8; n++) begin
      configure(1'b1, 2'b00, n);
      width_low  = 1.0e9;
      width_high = 0.0;
      rearm_low  = 1.0e9;
      rearm_high = 0.0;
      for (int k = 1; k < 250; k++) begin
        if (k == 125) continue;
        phase = 0.1 * k;
        label = $sformatf("phase sweep dead=%0d phase=%0.1f ns", n, phase);
        clear_record();
        @(posedge clk);
        #(phase);
        start = $realtime;
        pulse(HIT_WIDTH);
        #((15 + 3 * n) * PERIOD);
        check_pulse_count(1, label);
        check_dead_pulse(0, start, n, label);
      end
      $display("dead=%0d  width %7.3f to %7.3f periods  re-arming %7.3f to %7.3f periods",
               n, width_low / PERIOD, width_high / PERIOD,
               rearm_low / PERIOD, rearm_high / PERIOD);
    end

    // Second pulse inside the dead time, mode 00
    foreach (double_dead[i]) begin
      n = double_dead[i];
      foreach (double_offset[j]) begin
        offset = double_offset[j] * PERIOD + 3.3;
        label = $sformatf("double pulse mode 00 dead=%0d second at %0.1f ns", n, offset);
        configure(1'b1, 2'b00, n);
        @(posedge clk);
        #(7.3);
        start = $realtime;
        pulse(HIT_WIDTH);
        #(offset - HIT_WIDTH);
        pulse(HIT_WIDTH);
        #((15 + 3 * n) * PERIOD);
        check_pulse_count(1, label);
        check_dead_pulse(0, start, n, label);
      end
    end

    // Second pulse inside the dead time, mode 01
    foreach (double_dead[i]) begin
      n = double_dead[i];
      foreach (tot_offset[j]) begin
        offset = tot_offset[j];
        label = $sformatf("double pulse mode 01 dead=%0d second at %0.1f ns", n, offset);
        configure(1'b1, 2'b01, n);
        @(posedge clk);
        #(4.2);
        start = $realtime;
        pulse(37.0);
        #(offset - 37.0);
        pulse(40.0);
        #((15 + 3 * n) * PERIOD);
        check_pulse_count(1, label);
        check_tot_pulse(0, start, 37.0, label);
      end
    end

    // Mode 10
    configure(1'b1, 2'b10, 0);
    check_level(1'b1, "mode 10: out before hit");
    @(posedge clk);
    #(3.0);
    pulse(HIT_WIDTH);
    #(15 * PERIOD);
    check_level(1'b1, "mode 10: out after hit");
    check_pulse_count(0, "mode 10: out stays high");

    // Mode 11, then 00 inside the dead time to show the count running
    for (n = 0; n < 8; n += 7) begin
      label = $sformatf("mode 11 dead=%0d", n);
      configure(1'b1, 2'b11, n);
      check_level(1'b0, {label, ": out before hit"});
      @(posedge clk);
      #(9.9);
      start = $realtime;
      pulse(HIT_WIDTH);
      #(100.0 - HIT_WIDTH);
      check_level(1'b0, {label, ": out after hit"});
      check_pulse_count(0, {label, ": out stays low"});
      mode = 2'b00;
      #1.0;
      check_level(1'b1, {label, ": capture still set in the dead time"});
      #((15 + 3 * n) * PERIOD);
      check(fall_time.size() == 1
            && fall_time[0] - start >= dead_min(n)
            && fall_time[0] - start <= dead_max(n),
            $sformatf("%s: dead time not counted in mode 11 (%0d falls)", label,
                      fall_time.size()));
    end

    // Enable low
    configure(1'b0, 2'b00, 0);
    check_level(1'b0, "enable 0: out before hit");
    @(posedge clk);
    #(5.0);
    pulse(HIT_WIDTH);
    #(15 * PERIOD);
    check_pulse_count(0, "enable 0: out stays low");
    enable = 1'b1;
    #(3 * PERIOD);
    check_pulse_count(0, "enable 0 to 1: no stale capture");
    @(posedge clk);
    #(5.0);
    start = $realtime;
    pulse(HIT_WIDTH);
    #(15 * PERIOD);
    check_pulse_count(1, "enable 0 to 1: first hit");
    check_dead_pulse(0, start, 0, "enable 0 to 1: first hit");

    // Enable falling inside the dead time
    configure(1'b1, 2'b00, 0);
    @(posedge clk);
    #(5.0);
    start = $realtime;
    pulse(HIT_WIDTH);
    #(100.0 - HIT_WIDTH);
    enable = 1'b0;
    #(RISE_DELAY_MAX);
    check_level(1'b0, "enable falls in dead time: out cleared");
    #(50.0 - RISE_DELAY_MAX);
    enable = 1'b1;
    #(50.0);
    check_pulse_count(1, "enable falls in dead time: no new pulse");
    start = $realtime;
    pulse(HIT_WIDTH);
    #(15 * PERIOD);
    check_pulse_count(2, "enable falls in dead time: next hit");
    check_dead_pulse(1, start, 0, "enable falls in dead time: next hit");

    // rst_n inside the dead time
    configure(1'b1, 2'b00, 0);
    @(posedge clk);
    #(5.0);
    pulse(HIT_WIDTH);
    #(100.0 - HIT_WIDTH);
    rst_n = 1'b0;
    #(RISE_DELAY_MAX);
    check_level(1'b0, "rst_n in dead time: out cleared");
    #(30.0 - RISE_DELAY_MAX);
    rst_n = 1'b1;
    #(70.0);
    check_pulse_count(1, "rst_n in dead time: no new pulse");
    start = $realtime;
    pulse(HIT_WIDTH);
    #(15 * PERIOD);
    check_pulse_count(2, "rst_n in dead time: next hit");
    check_dead_pulse(1, start, 0, "rst_n in dead time: next hit");

    // Hit held high beyond the dead time
    configure(1'b1, 2'b00, 0);
    @(posedge clk);
    #(5.0);
    start = $realtime;
    pulse(600.0);
    #(100.0);
    check_pulse_count(1, "long hit: no retrigger without a rising edge");
    check_dead_pulse(0, start, 0, "long hit");
    start = $realtime;
    pulse(HIT_WIDTH);
    #(15 * PERIOD);
    check_pulse_count(2, "long hit: next hit");
    check_dead_pulse(1, start, 0, "long hit: next hit");

    // Second hit after re-arming, from just after it to 15 periods
    section = "rearm";
    foreach (first_phase[i]) begin
      phase = first_phase[i];
      for (int k = 0; k < 60; k++) begin
        delay = (k < 8) ? short_delay[k] : 10.0 + 7.3 * (k - 8);
        label = $sformatf("hit after re-arming, first phase %0.1f ns, second %0.1f ns later",
                          phase, delay);
        configure(1'b1, 2'b00, 0);
        @(posedge clk);
        #(phase);
        first = $realtime;
        pulse(HIT_WIDTH);
        wait_rearm(1, label);
        #(delay);
        second = $realtime;
        pulse(HIT_WIDTH);
        #(16 * PERIOD);
        check_pulse_count(2, label);
        check_dead_pulse(0, first, 0, {label, ", first"});
        check_dead_pulse(1, second, 0, {label, ", second"});
      end
    end

    // Pulse spanning re-arming, then a separate hit
    section = "window";
    foreach (span_mode[i]) begin
      foreach (span_phase[j]) begin
        phase = span_phase[j];
        label = $sformatf("pulse across re-arming mode %b phase %0.1f ns", span_mode[i], phase);
        configure(1'b1, span_mode[i], 0);
        @(posedge clk);
        #(phase);
        first = $realtime;
        pulse(HIT_WIDTH);
        #(290.0 - HIT_WIDTH);
        pulse(40.0);
        #(1000.0 - 330.0);
        third = $realtime;
        pulse(45.0);
        #(15 * PERIOD);
        check_pulse_count(2, label);
        if (span_mode[i] == 2'b00) begin
          check_dead_pulse(0, first, 0, {label, ", first"});
          check_dead_pulse(1, third, 0, {label, ", third"});
        end else begin
          check_tot_pulse(0, first, HIT_WIDTH, {label, ", first"});
          check_tot_pulse(1, third, 45.0, {label, ", third"});
        end
      end
    end

    // Result
    section = "other";
    $display("rearm_failures = %0d", rearm_failed);
    $display("window_failures = %0d", window_failed);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "ctrl_tb: %0d checks failed", failed);
    $finish;
  end

endmodule
