// ============================================================================
// discriminator.sv : comparator with hysteresis and overdrive delay
// ============================================================================

`timescale 1ns / 1ps

// Once the shaper output passes the firing point, the overdrive raised to
// delay_power is integrated, and hit rises delay_rise after the integral
// reaches area_rise. A step of overdrive v is thus delayed by
// delay_rise + area_rise / v^delay_power. hit falls delay_fall after the
// output drops below the release point.
module discriminator (
  input  logic tick,
  input  real  step,
  input  real  v_fire,
  input  real  v_release,
  input  real  delay_rise,
  input  real  area_rise,
  input  real  delay_power,
  input  real  delay_fall,
  input  real  v,
  output logic hit
);

  logic fired = 1'b0;
  real  area  = 0.0;
  real  increment, fraction, v_last;

  initial hit = 1'b0;

  // The edge is placed inside the step by interpolation, so its time does
  // not snap to the step grid. A fitted base delay shorter than the step
  // would put the edge in the past, so the wait is never negative.
  function automatic real wait_ns(input real delay, input real early);
    return delay > early ? (delay - early) * 1e9 : 0.0;
  endfunction

  always @(posedge tick) begin
    if (!fired) begin
      if (v > v_fire) begin
        increment = step * (v - v_fire) ** delay_power;
        area      = area + increment;
        if (area >= area_rise) begin
          fraction = (area - area_rise) / increment;
          fired    = 1'b1;
          area     = 0.0;
          hit     <= #(wait_ns(delay_rise, fraction * step)) 1'b1;
        end
      end else begin
        area = 0.0;
      end
    end else if (v < v_release) begin
      fraction = (v_release - v) / (v_last - v);
      fired    = 1'b0;
      hit     <= #(wait_ns(delay_fall, fraction * step)) 1'b0;
    end
    v_last = v;
  end

endmodule
