// ============================================================================
// logic_tb.sv : self-checking testbench of ctrl around the channel model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

  localparam real STEP = 50e-12;
  localparam real TICK = STEP * 1e9;

  localparam real PERIOD         = 25.0;
  localparam real HALF           = 12.5;
  localparam real NORMAL_FC      = 20.0;
  localparam real LARGE_FC       = 500.0;
  localparam real RISE_DELAY_MAX = 1.0;
  localparam real TOT_TOLERANCE  = 1.0;
  localparam real WATCHDOG       = 500000.0;

  localparam int NORMAL = 0;
  localparam int LARGE  = 1;

  logic       clk    = 1'b1;
  logic       rst_n  = 1'b0;
  logic       enable = 1'b0;
  logic [1:0] mode   = 2'b00;
  logic [2:0] dead   = 3'd0;
  logic [3:0] hyst   = 4'd4;
  wire        hit;
  wire        out;

  channel_model #(.STEP(STEP)) u_model (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (enable),
    .mode   (mode),
    .dead   (dead),
    .hyst   (hyst),
    .hit    (hit),
    .out    (out)
  );

  // Rising edges fall on multiples of the period
  always #(HALF) clk = ~clk;

  // --------------------------------------------------------------------------
  // Edge record
  // --------------------------------------------------------------------------

  // Re-arming is the rising edge of arm_n, the clear of the capture.
  real hit_rise[$];
  real hit_fall[$];
  real out_rise[$];
  real out_fall[$];
  real rearm_time[$];
  real capture_time[$];

  always @(posedge hit)                   hit_rise.push_back($realtime);
  always @(negedge hit)                   hit_fall.push_back($realtime);
  always @(posedge out)                   out_rise.push_back($realtime);
  always @(negedge out)                   out_fall.push_back($realtime);
  always @(posedge u_model.u_ctrl.arm_n)   rearm_time.push_back($realtime);
  always @(posedge u_model.u_ctrl.capture) capture_time.push_back($realtime);

  task automatic clear_record;
    hit_rise.delete();
    hit_fall.delete();
    out_rise.delete();
    out_fall.delete();
    rearm_time.delete();
    capture_time.delete();
  endtask

  // First re-arming after a time, or -1
  function automatic real rearm_after(input real time_value);
    foreach (rearm_time[k])
      if (rearm_time[k] >= time_value) return rearm_time[k];
    return -1.0;
  endfunction

  // First hit edge at or after a time, or -1
  function automatic real hit_rise_after(input real time_value);
    foreach (hit_rise[k])
      if (hit_rise[k] >= time_value) return hit_rise[k];
    return -1.0;
  endfunction

  function automatic real hit_fall_after(input real time_value);
    foreach (hit_fall[k])
      if (hit_fall[k] >= time_value) return hit_fall[k];
    return -1.0;
  endfunction

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;
  bit setting_met [8];

  real width_low [8];
  real width_high [8];
  real dead_low [8];
  real dead_high [8];

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // A check of the dead time also decides whether its setting is met
  task automatic check_setting(input bit ok, input int n, input string what);
    check(ok, what);
    if (!ok) setting_met[n] = 1'b0;
  endtask

  function automatic real dead_min(input int n);
    return (12 + 3 * n) * PERIOD;
  endfunction

  function automatic real dead_max(input int n);
    return (13 + 3 * n) * PERIOD;
  endfunction

  function automatic string periods(input real time_value);
    return $sformatf("%0.3f ns (%0.4f periods)", time_value, time_value / PERIOD);
  endfunction

  // Out pulse index rises with the hit at start and re-arms after the dead
  // time. In mode 00 its width is the dead time too.
  task automatic check_dead(input int index, input real start, input int n,
                            input bit width_too, input string label);
    real delay, width, rearm, dead_time;
    if (start < 0.0) begin
      check_setting(1'b0, n, {label, ": no hit from the model"});
      return;
    end
    if (out_rise.size() <= index || out_fall.size() <= index) begin
      check_setting(1'b0, n, $sformatf("%s: output pulse %0d missing (%0d rises, %0d falls)",
                                       label, index, out_rise.size(), out_fall.size()));
      return;
    end

    delay = out_rise[index] - start;
    check_setting(delay >= 0.0 && delay <= RISE_DELAY_MAX, n,
                  $sformatf("%s: out rose %0.3f ns after hit", label, delay));

    if (width_too) begin
      width = out_fall[index] - out_rise[index];
      if (width < width_low[n])  width_low[n]  = width;
      if (width > width_high[n]) width_high[n] = width;
      check_setting(width >= dead_min(n) && width <= dead_max(n), n,
                    $sformatf("%s: out width %s, window %0d to %0d periods", label,
                              periods(width), 12 + 3 * n, 13 + 3 * n));
    end

    rearm = rearm_after(out_rise[index]);
    if (rearm < 0.0) begin
      check_setting(1'b0, n, {label, ": no re-arming seen"});
      return;
    end
    dead_time = rearm - out_rise[index];
    if (dead_time < dead_low[n])  dead_low[n]  = dead_time;
    if (dead_time > dead_high[n]) dead_high[n] = dead_time;
    check_setting(dead_time >= dead_min(n) && dead_time <= dead_max(n), n,
                  $sformatf("%s: re-armed %s after out rose, window %0d to %0d periods",
                            label, periods(dead_time), 12 + 3 * n, 13 + 3 * n));
  endtask

  // Out pulse index follows hit pulse hit_index in mode 01
  task automatic check_tot(input int index, input int hit_index, input string label);
    real rise_delay, fall_delay;
    if (hit_rise.size() <= hit_index || hit_fall.size() <= hit_index) begin
      check(1'b0, $sformatf("%s: hit pulse %0d missing from the model", label, hit_index));
      return;
    end
    if (out_rise.size() <= index || out_fall.size() <= index) begin
      check(1'b0, $sformatf("%s: output pulse %0d missing (%0d rises, %0d falls)",
                            label, index, out_rise.size(), out_fall.size()));
      return;
    end
    rise_delay = out_rise[index] - hit_rise[hit_index];
    fall_delay = out_fall[index] - hit_fall[hit_index];
    check(rise_delay >= 0.0 && rise_delay <= RISE_DELAY_MAX,
          $sformatf("%s: out rose %0.3f ns after hit", label, rise_delay));
    check(fall_delay >= -TOT_TOLERANCE && fall_delay <= TOT_TOLERANCE,
          $sformatf("%s: out width %0.3f ns, time over threshold %0.3f ns", label,
                    out_fall[index] - out_rise[index],
                    hit_fall[hit_index] - hit_rise[hit_index]));
  endtask

  task automatic check_out_count(input int expected, input string label);
    check(out_rise.size() == expected,
          $sformatf("%s: %0d output pulses, expected %0d", label, out_rise.size(), expected));
  endtask

  task automatic check_level(input logic expected, input string label);
    check(out === expected, $sformatf("%s: out is %b, expected %b", label, out, expected));
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  // Latency from the first model step that sees the charge to the hit edge,
  // kept for each charge from its last hit. The values below are first
  // guesses for the opening hits.
  real charge_fc [2] = '{NORMAL_FC, LARGE_FC};
  real latency [2]   = '{16.2, 7.6};

  // Time of the first edge of the given phase after a time
  function automatic real at_phase(input real phase, input real after);
    return PERIOD * $ceil((after - phase) / PERIOD) + phase;
  endfunction

  // Injects a charge so that hit rises near target and returns the model
  // step that first sees it. Injection is lined up with the step grid, so
  // the hit lands within half a step of target once the latency is known.
  task automatic place(input real target, input int kind, output real reference);
    real call;
    reference = target - latency[kind];
    if (u_model.running) begin
      @(posedge u_model.tick);
      reference = $realtime + $floor((reference - $realtime) / TICK + 0.5) * TICK;
    end
    call = reference - 0.75 * TICK;
    if (call < $realtime) begin
      check(1'b0, $sformatf("bench: hit at %0.3f ns placed too late", target));
      call = $realtime;
    end
    #(call - $realtime);
    fork
      u_model.inject(charge_fc[kind]);
    join_none
    @(posedge u_model.tick) reference = $realtime;
  endtask

  // Hit edge that follows a placed charge, with the latency updated from it
  function automatic real hit_of(input real reference, input int kind);
    real edge_time;
    edge_time = hit_rise_after(reference);
    if (edge_time >= 0.0 && edge_time - reference < 60.0) begin
      latency[kind] = edge_time - reference;
      return edge_time;
    end
    return -1.0;
  endfunction

  task automatic wait_until(input real time_value);
    if (time_value > $realtime) #(time_value - $realtime);
  endtask

  task automatic configure(input logic enable_value, input logic [1:0] mode_value,
                           input int n);
    enable = enable_value;
    mode   = mode_value;
    dead   = n[2:0];
    #(2 * PERIOD);
    clear_record();
  endtask

  function automatic real phase_of(input real time_value);
    return time_value - PERIOD * $floor(time_value / PERIOD);
  endfunction

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  // Hit phases after the rising edge, four in the last nanosecond before
  // each edge and one just after it
  real sweep_phase [16] = '{0.04, 3.0, 6.0, 9.0,
                            11.6, 12.1, 12.4, 12.46,
                            12.54, 15.5, 18.5, 21.5,
                            24.1, 24.6, 24.9, 24.96};

  int         double_dead [2]   = '{0, 7};
  logic [1:0] pair_mode [2]     = '{2'b00, 2'b01};
  real        span_phase [2]    = '{0.04, 24.96};
  real        change_at [3]     = '{5.0, 150.0, 3.0};
  real        change_length [3] = '{35.0, 50.0, 5.0};

  real   target, first, second, third, reference, phase, offset;
  real   restore, rearm, fall;
  real   near_rising, near_falling;
  int    before_rising, before_falling, cases;
  string label, what;
  int    n, met;

  initial begin
    #(WATCHDOG);
    $display("logic_tb: stopped by the watchdog at %0.1f ns", $realtime);
    $finish;
  end

  initial begin
    foreach (setting_met[i]) begin
      setting_met[i] = 1'b1;
      width_low[i]   = 1.0e9;
      width_high[i]  = 0.0;
      dead_low[i]    = 1.0e9;
      dead_high[i]   = 0.0;
    end

    // Reset
    #(2 * PERIOD);
    check_level(1'b0, "reset: out during rst_n");
    rst_n = 1'b1;
    configure(1'b1, 2'b00, 0);
    check_level(1'b0, "reset: out after release");

    // First hit, which also sets the latency
    target = at_phase(10.0, $realtime + 30.0);
    place(target, NORMAL, reference);
    wait_until(target + dead_max(0) + 2.0);
    first = hit_of(reference, NORMAL);
    check_out_count(1, "first hit");
    check_dead(0, first, 0, 1'b1, "first hit");

    // ------------------------------------------------------------------------
    // Dead time, every setting, hit phase swept
    // ------------------------------------------------------------------------

    for (n = 0; n < 8; n++) begin
      configure(1'b1, 2'b00, n);
      before_rising  = 0;
      before_falling = 0;
      near_rising    = PERIOD;
      near_falling   = PERIOD;
      cases          = 0;
      foreach (sweep_phase[k]) begin
        clear_record();
        target = at_phase(sweep_phase[k], $realtime + 30.0);
        place(target, NORMAL, reference);
        wait_until(target + dead_max(n) + 2.0);
        first = hit_of(reference, NORMAL);
        phase = phase_of(first);
        label = $sformatf("sweep dead=%0d phase %0.3f ns", n, phase);
        check_out_count(1, label);
        check_dead(0, first, n, 1'b1, label);
        if (first >= 0.0) begin
          cases++;
          if (phase >= PERIOD - 1.0) begin
            before_rising++;
            if (PERIOD - phase < near_rising) near_rising = PERIOD - phase;
          end
          if (phase >= HALF - 1.0 && phase < HALF) begin
            before_falling++;
            if (HALF - phase < near_falling) near_falling = HALF - phase;
          end
        end
      end

      // The hit edges come from the model, so the phases reached are checked.
      check_setting(before_rising >= 3 && before_falling >= 3, n,
                    $sformatf("sweep dead=%0d: %0d and %0d hits in the last ns before the rising and falling edges",
                              n, before_rising, before_falling));
      $display("setting %0d: %0d cases, width %0.4f to %0.4f periods, re-arming %0.4f to %0.4f periods",
               n, cases, width_low[n] / PERIOD, width_high[n] / PERIOD,
               dead_low[n] / PERIOD, dead_high[n] / PERIOD);
      $display("setting %0d: %0d hits in the last ns before the rising edge (nearest %0.3f ns), %0d before the falling edge (nearest %0.3f ns)",
               n, before_rising, near_rising, before_falling, near_falling);
    end

    // ------------------------------------------------------------------------
    // Mode 01, time over threshold
    // ------------------------------------------------------------------------

    foreach (charge_fc[kind]) begin
      for (n = 0; n < 8; n += 7) begin
        label = $sformatf("mode 01 dead=%0d %0.0f fC", n, charge_fc[kind]);
        configure(1'b1, 2'b01, n);
        target = at_phase(7.3, $realtime + 30.0);
        place(target, kind, reference);
        wait_until(target + dead_max(n) + 2.0);
        first = hit_of(reference, kind);
        check_out_count(1, label);
        check_tot(0, 0, label);
        check_dead(0, first, n, 1'b0, label);
      end
    end

    // ------------------------------------------------------------------------
    // Mode 10, high
    // ------------------------------------------------------------------------

    configure(1'b1, 2'b10, 0);
    check_level(1'b1, "mode 10: out before hit");
    target = at_phase(3.0, $realtime + 30.0);
    place(target, NORMAL, reference);
    wait_until(target + 5.0);
    check_level(1'b1, "mode 10: out during hit");
    wait_until(target + dead_max(0) + 2.0);
    first = hit_of(reference, NORMAL);
    check(first >= 0.0, "mode 10: no hit from the model");
    check_level(1'b1, "mode 10: out after hit");
    check(out_rise.size() == 0 && out_fall.size() == 0,
          $sformatf("mode 10: out moved (%0d rises, %0d falls)", out_rise.size(),
                    out_fall.size()));

    // ------------------------------------------------------------------------
    // Mode 11, low with the dead time still counted
    // ------------------------------------------------------------------------

    for (n = 0; n < 8; n += 5) begin
      label = $sformatf("mode 11 dead=%0d", n);
      configure(1'b1, 2'b11, n);
      check_level(1'b0, {label, ": out before hit"});
      target = at_phase(21.0, $realtime + 30.0);
      place(target, NORMAL, reference);
      wait_until(target + 5.0);
      check_level(1'b0, {label, ": out during hit"});
      wait_until(target + dead_max(n) + 2.0);
      first = hit_of(reference, NORMAL);
      check_out_count(0, label);
      rearm = rearm_after(first);
      check_setting(first >= 0.0 && rearm >= 0.0 && rearm - first >= dead_min(n)
                    && rearm - first <= dead_max(n), n,
                    $sformatf("%s: re-armed %s after hit", label, periods(rearm - first)));
    end

    // ------------------------------------------------------------------------
    // Disabled
    // ------------------------------------------------------------------------

    for (int m = 0; m < 4; m++) begin
      label = $sformatf("enable 0 mode %b", m[1:0]);
      configure(1'b0, m[1:0], 0);
      check_level(1'b0, {label, ": out before hit"});
      target = at_phase(14.0, $realtime + 30.0);
      place(target, NORMAL, reference);
      wait_until(target + 5.0);
      check_level(1'b0, {label, ": out during hit"});
      wait_until(target + 3 * PERIOD);
      first = hit_of(reference, NORMAL);
      check(first >= 0.0, {label, ": no hit from the model"});
      check_out_count(0, label);
      check(capture_time.size() == 0, {label, ": hit captured"});
      enable = 1'b1;
      #(3 * PERIOD);
      if (m != 2) begin
        check_out_count(0, {label, ", enable back to 1"});
        check_level(1'b0, {label, ", enable back to 1"});
      end else begin
        check_level(1'b1, {label, ", enable back to 1"});
      end
      check(capture_time.size() == 0, {label, ", enable back to 1: stale capture"});
    end

    label = "enable 0 to 1: next hit";
    configure(1'b1, 2'b00, 0);
    target = at_phase(24.96, $realtime + 30.0);
    place(target, NORMAL, reference);
    wait_until(target + dead_max(0) + 2.0);
    first = hit_of(reference, NORMAL);
    check_out_count(1, label);
    check_dead(0, first, 0, 1'b1, label);

    // ------------------------------------------------------------------------
    // Second hit within the dead time
    // ------------------------------------------------------------------------

    // The second charge follows the first hit by a few ns (one merged hit),
    // by 60 ns, and by 40 ns less than the shortest dead time.
    foreach (pair_mode[i]) begin
      foreach (double_dead[j]) begin
        n = double_dead[j];
        for (int k = 0; k < 3; k++) begin
          offset = (k == 0) ? 6.0 : (k == 1) ? 60.0 : dead_min(n) - 40.0;
          label = $sformatf("double hit mode %b dead=%0d second %0.1f ns later", pair_mode[i],
                            n, offset);
          configure(1'b1, pair_mode[i], n);
          target = at_phase(18.2, $realtime + 30.0);
          place(target, NORMAL, reference);
          first = reference;
          place(target + offset, NORMAL, reference);
          wait_until(target + dead_max(n) + 2.0);
          first = hit_of(first, NORMAL);
          if (k > 0) begin
            second = hit_of(reference, NORMAL);
            rearm  = rearm_after(first);
            check(second >= 0.0 && rearm >= 0.0 && second < rearm
                  && hit_fall_after(second) < rearm,
                  {label, ": second hit not inside the dead time"});
          end
          check_out_count(1, label);
          if (pair_mode[i] == 2'b00) begin
            check_dead(0, first, n, 1'b1, label);
          end else begin
            check_tot(0, 0, label);
            check_dead(0, first, n, 1'b0, label);
          end
        end
      end
    end

    // ------------------------------------------------------------------------
    // Large hit spanning re-arming
    // ------------------------------------------------------------------------

    // A saturated hit rises 8 ns before the shortest dead time ends and is
    // still high at re-arming. The next hit waits 250 ns for the undershoot
    // of the large one, which would hold a 20 fC pulse below threshold.
    foreach (pair_mode[i]) begin
      for (n = 0; n < 8; n += 7) begin
        foreach (span_phase[j]) begin
          if (n == 7 && j == 0) continue;
          label = $sformatf("hit across re-arming mode %b dead=%0d phase %0.2f ns",
                            pair_mode[i], n, span_phase[j]);
          configure(1'b1, pair_mode[i], n);
          target = at_phase(span_phase[j], $realtime + 30.0);
          place(target, NORMAL, reference);
          first = reference;
          place(target + dead_min(n) - 8.0, LARGE, reference);
          second = reference;
          third = at_phase(12.46, target + dead_min(n) + 250.0);
          place(third, NORMAL, reference);
          third = reference;
          wait_until(third + dead_max(n) + 20.0);
          first  = hit_of(first, NORMAL);
          second = hit_of(second, LARGE);
          third  = hit_of(third, NORMAL);
          rearm  = rearm_after(first);
          fall   = hit_fall_after(second);
          check(first >= 0.0 && second >= 0.0 && rearm >= 0.0 && second < rearm && fall > rearm,
                $sformatf("%s: large hit %0.3f to %0.3f ns does not span re-arming at %0.3f ns",
                          label, second, fall, rearm));
          check_out_count(2, label);
          if (pair_mode[i] == 2'b00) begin
            check_dead(0, first, n, 1'b1, {label, ", first"});
            check_dead(1, third, n, 1'b1, {label, ", next"});
          end else begin
            check_tot(0, 0, {label, ", first"});
            check_tot(1, 2, {label, ", next"});
            check_dead(1, third, n, 1'b0, {label, ", next"});
          end
        end
      end
    end

    // ------------------------------------------------------------------------
    // enable and rst_n changed during a pulse
    // ------------------------------------------------------------------------

    // Each control goes low during the hit, later in the dead time (mode 00
    // only), or for 5 ns inside the hit, which is then still high when the
    // control returns.
    for (int control = 0; control < 2; control++) begin
      foreach (pair_mode[i]) begin
        foreach (change_at[k]) begin
          if (pair_mode[i] == 2'b01 && k == 1) continue;
          what  = (control == 0) ? "enable" : "rst_n";
          label = $sformatf("%s low %0.0f ns after hit for %0.0f ns, mode %b", what,
                            change_at[k], change_length[k], pair_mode[i]);
          configure(1'b1, pair_mode[i], 0);
          target = at_phase(9.0, $realtime + 30.0);
          place(target, NORMAL, reference);
          wait_until(target + 2.0);
          first = hit_of(reference, NORMAL);
          if (first < 0.0) begin
            check(1'b0, {label, ": no hit from the model"});
            continue;
          end
          wait_until(first + change_at[k]);
          if (control == 0) enable = 1'b0;
          else              rst_n  = 1'b0;
          #(RISE_DELAY_MAX);
          check_level(1'b0, {label, ": out while low"});
          #(change_length[k] - RISE_DELAY_MAX);
          check_out_count(1, {label, ": while low"});
          if (control == 0) enable = 1'b1;
          else              rst_n  = 1'b1;
          restore = $realtime;
          if (k == 2)
            check(hit === 1'b1, {label, ": hit already low at the return"});
          wait_until(((restore > first + 60.0) ? restore : first + 60.0) + 3 * PERIOD);
          check_out_count(1, {label, ": after the return"});
          check_level(1'b0, {label, ": out after the return"});
          check(u_model.u_ctrl.arm_n === 1'b1, {label, ": not armed after the return"});
          check(out_fall.size() == 1 && out_fall[0] >= first + change_at[k]
                && out_fall[0] <= first + change_at[k] + RISE_DELAY_MAX,
                {label, ": out did not fall with the change"});

          target = at_phase(24.96, $realtime + 30.0);
          place(target, NORMAL, reference);
          wait_until(target + dead_max(0) + 2.0);
          second = hit_of(reference, NORMAL);
          check_out_count(2, {label, ", next hit"});
          if (pair_mode[i] == 2'b00) begin
            check_dead(1, second, 0, 1'b1, {label, ", next hit"});
          end else begin
            check_tot(1, hit_rise.size() - 1, {label, ", next hit"});
            check_dead(1, second, 0, 1'b0, {label, ", next hit"});
          end
        end
      end
    end

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------

    met = 0;
    foreach (setting_met[i])
      if (setting_met[i]) met++;
    $display("failures = %0d", failed);
    $display("settings_met = %0d", met);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
