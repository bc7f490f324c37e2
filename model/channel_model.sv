// ============================================================================
// channel_model.sv : real-number model of the channel around ctrl
// ============================================================================

`timescale 1ns / 1ps

// Parameters come from a file of "name value" lines written by the fit,
// named by the plusarg +model=FILE. Times are in seconds, voltages in
// volts, and the transimpedance in ohms.
module channel_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [1:0] mode,
  input  logic [2:0] dead,
  input  logic [3:0] hyst,
  output logic       hit,
  output logic       out
);

  parameter real STEP = 50e-12;

  // The step clock stops once the chain has been quiet for QUIET_TIME,
  // and an injected hit starts it again, so idle time costs nothing.
  localparam real QUIET_TIME  = 1e-6;
  localparam int  QUIET_TICKS = int'(QUIET_TIME / STEP);
  localparam real QUIET_V     = 1e-4;

  logic tick    = 1'b0;
  logic running = 1'b0;
  int   quiet   = 0;

  always begin
    wait (running);
    #(STEP * 0.5e9) tick = 1'b1;
    #(STEP * 0.5e9) tick = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Fitted parameters
  // --------------------------------------------------------------------------

  real r_in, r_lag, tau_lag;
  real pre_gain, pre_pole_sum, pre_pole_product, pre_high, pre_low;
  real gain [1:3], zero [1:3], pole_sum [1:3], pole_product [1:3], high [1:3], low [1:3];
  real expansion;
  real fire_point [0:15], release_point [0:15];
  real delay_rise, area_rise, delay_power, delay_fall;
  real servo_crossing, servo_filter, servo_loop_gain, servo_band, servo_hold, servo_range;

  string names [$];
  real   values [$];

  function automatic real value_of(input string name);
    foreach (names[i])
      if (names[i] == name) return values[i];
    $fatal(1, "channel_model: no parameter %s", name);
  endfunction

  // Parameter files written before the servo was modelled lack its lines.
  function automatic real value_or(input string name, input real fallback);
    foreach (names[i])
      if (names[i] == name) return values[i];
    return fallback;
  endfunction

  task automatic load(input string path);
    int    file, count;
    string name, line;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "channel_model: cannot read %s", path);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "channel_model: unreadable line in %s: %s", path, line);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);
  endtask

  // Trip points at codes 0, 4 and 15, straight between them
  function automatic real code_point(input string kind, input int code);
    real low_code, high_code;
    int  from, to;
    from = code <= 4 ? 0 : 4;
    to   = code <= 4 ? 4 : 15;
    low_code  = value_of($sformatf("%s_code%0d", kind, from));
    high_code = value_of($sformatf("%s_code%0d", kind, to));
    return low_code + (high_code - low_code) * (code - from) / (to - from);
  endfunction

  string path;

  initial begin
    if (!$value$plusargs("model=%s", path)) $fatal(1, "channel_model: no +model=FILE");
    load(path);
    r_in       = value_of("r_in");
    r_lag      = value_of("r_lag");
    tau_lag    = value_of("tau_lag");
    pre_gain   = value_of("pre_gain");
    pre_pole_sum     = value_of("pre_pole_sum");
    pre_pole_product = value_of("pre_pole_product");
    pre_high   = value_of("pre_high");
    pre_low    = value_of("pre_low");
    for (int stage = 1; stage <= 3; stage++) begin
      gain[stage]   = value_of($sformatf("stage%0d_gain", stage));
      zero[stage]   = value_of($sformatf("stage%0d_zero", stage));
      pole_sum[stage]     = value_of($sformatf("stage%0d_pole_sum", stage));
      pole_product[stage] = value_of($sformatf("stage%0d_pole_product", stage));
      high[stage]   = value_of($sformatf("stage%0d_high", stage));
      low[stage]    = value_of($sformatf("stage%0d_low", stage));
    end
    expansion = value_of("stage3_expansion");
    for (int code = 0; code < 16; code++) begin
      fire_point[code]    = code_point("fire", code);
      release_point[code] = code_point("release", code);
    end
    delay_rise  = value_of("delay_rise");
    area_rise   = value_of("area_rise");
    delay_power = value_of("delay_power");
    delay_fall  = value_of("delay_fall");

    // servo, with the values of the unheld servo for older files
    servo_crossing  = value_or("servo_crossing", 10e3);
    servo_filter    = value_or("servo_filter", 1e-6);
    servo_loop_gain = value_or("servo_loop_gain", 1e12);
    servo_band      = value_or("servo_band", 1e3);
    servo_hold      = value_or("servo_hold", 0.0);
    servo_range     = value_or("servo_range", 65e-3);
  end

  // --------------------------------------------------------------------------
  // Charge from the tube
  // --------------------------------------------------------------------------

  // A hit is a triangle of current with 1 ns edges, as in the benches.
  // Hits may overlap and add.
  real i_charge = 0.0;

  // The current returns to exactly zero once no hit is in flight, so
  // rounding cannot keep the step clock running.
  localparam int EDGE_STEPS = int'(1e-9 / STEP);
  int in_flight = 0;

  task automatic inject(input real charge_fc);
    real peak;
    peak    = charge_fc * 1e-15 / 1e-9;
    running = 1'b1;
    in_flight++;
    repeat (EDGE_STEPS) begin
      i_charge += peak / EDGE_STEPS;
      #(STEP * 1e9);
    end
    repeat (EDGE_STEPS) begin
      i_charge -= peak / EDGE_STEPS;
      #(STEP * 1e9);
    end
    in_flight--;
    if (in_flight == 0) i_charge = 0.0;
  endtask

  // --------------------------------------------------------------------------
  // Analog chain
  // --------------------------------------------------------------------------

  real i_in, v_pre, v_stage [1:3];
  real v_trimmed, v_trim;
  real none = 0.0;

  tube_network u_tube (
    .tick (tick), .step (STEP), .r_in (r_in), .r_lag (r_lag), .tau_lag (tau_lag),
    .i_charge (i_charge), .i_in (i_in)
  );

  section u_preamp (
    .tick (tick), .step (STEP), .gain (pre_gain), .tau_zero (none),
    .pole_sum (pre_pole_sum), .pole_product (pre_pole_product),
    .expansion (none), .swing_high (pre_high), .swing_low (pre_low), .x (i_in), .y (v_pre)
  );

  section u_stage_1 (
    .tick (tick), .step (STEP), .gain (gain[1]), .tau_zero (zero[1]),
    .pole_sum (pole_sum[1]), .pole_product (pole_product[1]),
    .expansion (none), .swing_high (high[1]), .swing_low (low[1]), .x (v_pre), .y (v_stage[1])
  );

  section u_stage_2 (
    .tick (tick), .step (STEP), .gain (gain[2]), .tau_zero (zero[2]),
    .pole_sum (pole_sum[2]), .pole_product (pole_product[2]),
    .expansion (none), .swing_high (high[2]), .swing_low (low[2]), .x (v_stage[1]),
    .y (v_stage[2])
  );

  section u_stage_3 (
    .tick (tick), .step (STEP), .gain (gain[3]), .tau_zero (zero[3]),
    .pole_sum (pole_sum[3]), .pole_product (pole_product[3]),
    .expansion (expansion), .swing_high (high[3]), .swing_low (low[3]), .x (v_trimmed),
    .y (v_stage[3])
  );

  // --------------------------------------------------------------------------
  // Output servo
  // --------------------------------------------------------------------------

  // The trim is added to the stage-2 output, as the servo's trim pair.
  servo u_servo (
    .tick (tick), .step (STEP), .rst_n (rst_n), .crossing (servo_crossing),
    .filter (servo_filter), .loop_gain (servo_loop_gain), .band (servo_band), .hold (servo_hold),
    .range (servo_range), .dc_gain (gain[3]), .v (v_stage[3]), .trim (v_trim)
  );

  always @* v_trimmed = v_stage[2] + v_trim;

  always @(negedge tick) begin
    if (i_charge == 0.0 && $abs(v_pre) < QUIET_V && $abs(v_stage[1]) < QUIET_V
        && $abs(v_stage[2]) < QUIET_V && $abs(v_stage[3]) < QUIET_V
        && $abs(v_trim) < QUIET_V)
      quiet = quiet + 1;
    else
      quiet = 0;
    if (quiet >= QUIET_TICKS) begin
      running = 1'b0;
      quiet   = 0;
    end
  end

  // --------------------------------------------------------------------------
  // Discriminator and control logic
  // --------------------------------------------------------------------------

  real v_fire, v_release;
  always @* v_fire    = fire_point[hyst];
  always @* v_release = release_point[hyst];

  discriminator u_discriminator (
    .tick (tick), .step (STEP), .v_fire (v_fire), .v_release (v_release),
    .delay_rise (delay_rise), .area_rise (area_rise),
    .delay_power (delay_power), .delay_fall (delay_fall),
    .v (v_stage[3]), .hit (hit)
  );

  ctrl u_ctrl (
    .hit (hit), .clk (clk), .rst_n (rst_n), .enable (enable),
    .mode (mode), .dead (dead), .out (out)
  );

endmodule

// ============================================================================
// servo : output offset servo with a held sense filter
// ============================================================================

// The output v passes a first-order filter of time constant filter into
// an integrator, whose output trim is added ahead of a stage of DC gain
// dc_gain. The integrator's rate is scaled by that gain, so the loop
// crosses unity at crossing. It leaks at crossing / loop_gain, which
// limits the loop's DC gain to loop_gain. The trim is limited to range,
// referred to the output. While |v| is beyond band, and for hold after
// it returns, the filter keeps its value. rst_n low clears the filter
// and the trim.
module servo (
  input  logic tick,
  input  real  step,
  input  logic rst_n,
  input  real  crossing,
  input  real  filter,
  input  real  loop_gain,
  input  real  band,
  input  real  hold,
  input  real  range,
  input  real  dc_gain,
  input  real  v,
  output real  trim
);

  localparam real TWO_PI = 6.283185307179586;

  real sense = 0.0, integral = 0.0, held_for = 0.0;
  real limit;

  initial trim = 0.0;

  always @(posedge tick) begin
    if (dc_gain == 0.0) $fatal(1, "servo: stage gain of zero");
    limit = range / $abs(dc_gain);
    if (!rst_n) begin
      sense    = 0.0;
      integral = 0.0;
      held_for = 0.0;
    end
    else begin
      if ($abs(v) > band)
        held_for = hold;
      else if (held_for > 0.0)
        held_for = held_for - step;
      else
        sense = sense + (v - sense) * (1.0 - $exp(-step / filter));
      integral = integral - TWO_PI * crossing * (sense / dc_gain + integral / loop_gain) * step;
      if (integral > limit)  integral = limit;
      if (integral < -limit) integral = -limit;
    end
    trim <= integral;
  end

endmodule
