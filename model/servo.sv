// ============================================================================
// servo.sv : output offset servo with a held sense filter
// ============================================================================

`timescale 1ns / 1ps

// The output v passes a first-order filter of time constant filter into
// an integrator, whose output trim is added ahead of a stage of DC gain
// dc_gain. The integrator's rate is scaled by that gain, so the loop
// crosses unity at crossing. The trim is limited to range, referred to
// the output. While |v| is beyond band, and for hold after it returns,
// the filter keeps its value. rst_n low clears the filter and the trim.
module servo (
  input  logic tick,
  input  real  step,
  input  logic rst_n,
  input  real  crossing,
  input  real  filter,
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
      integral = integral - TWO_PI * crossing / dc_gain * sense * step;
      if (integral > limit)  integral = limit;
      if (integral < -limit) integral = -limit;
    end
    trim <= integral;
  end

endmodule
