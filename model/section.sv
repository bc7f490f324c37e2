// ============================================================================
// section.sv : second-order transfer function, bilinear transform
// ============================================================================

`timescale 1ns / 1ps

// H(s) = gain (1 + s tau_zero) / (1 + s pole_sum + s^2 pole_product)
//
// For two real poles, pole_sum and pole_product are the sum and product of
// their time constants. Times are in seconds. The linear output u is then
// scaled by exp(expansion |u|), with expansion in 1/V, and limited to the
// swing between swing_low and swing_high with a fourth-order knee, so a
// signal at a quarter of the swing loses 0.1%.
module section (
  input  logic tick,
  input  real  step,
  input  real  gain,
  input  real  tau_zero,
  input  real  pole_sum,
  input  real  pole_product,
  input  real  expansion,
  input  real  swing_high,
  input  real  swing_low,
  input  real  x,
  output real  y
);

  real x_1 = 0.0, x_2 = 0.0;
  real u_1 = 0.0, u_2 = 0.0;
  real u;

  function automatic real limit(input real value, input real high, input real low);
    real bound;
    bound = value >= 0.0 ? high : -low;
    return value / (1.0 + (value / bound) ** 4) ** 0.25;
  endfunction

  // Tustin coefficients, s = k (1 - 1/z) / (1 + 1/z)
  real k, b0, b1, a0, a1, a2;
  real n0, n1, n2, d0, d1, d2;

  always @* begin
    k  = 2.0 / step;
    b0 = gain;
    b1 = gain * tau_zero;
    a0 = 1.0;
    a1 = pole_sum;
    a2 = pole_product;
    n0 = b0 + b1 * k;
    n1 = 2.0 * b0;
    n2 = b0 - b1 * k;
    d0 = a0 + a1 * k + a2 * k * k;
    d1 = 2.0 * a0 - 2.0 * a2 * k * k;
    d2 = a0 - a1 * k + a2 * k * k;
  end

  always @(posedge tick) begin
    u   = (n0 * x + n1 * x_1 + n2 * x_2 - d1 * u_1 - d2 * u_2) / d0;
    x_2 = x_1;
    x_1 = x;
    u_2 = u_1;
    u_1 = u;
    y  <= limit(u * $exp(expansion * $abs(u)), swing_high, swing_low);
  end

endmodule
