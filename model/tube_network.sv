// ============================================================================
// tube_network.sv : drift tube, termination and coupling into the preamplifier
// ============================================================================

`timescale 1ns / 1ps

// The charge current is drawn out of the anode, as in the benches. The
// preamplifier input is a virtual ground behind the fitted impedance
// r_in + r_lag / (1 + s tau_lag), whose lag term carries the voltage v_lag.
module tube_network (
  input  logic tick,
  input  real  step,
  input  real  r_in,
  input  real  r_lag,
  input  real  tau_lag,
  input  real  i_charge,
  output real  i_in
);

  // bench parts
  localparam real C_TUBE   = 60e-12;
  localparam real R_TERM   = 380.0;
  localparam real C_TERM   = 470e-12;
  localparam real R_FEED   = 1e6;
  localparam real C_COUPLE = 470e-12;

  // anode, termination capacitor, coupling capacitor and input lag voltages
  real v_anode = 0.0, v_term = 0.0, v_couple = 0.0, v_lag = 0.0;

  real d_anode [2], d_term [2], d_couple [2], d_lag [2];

  task automatic slopes(input real anode, input real term, input real couple, input real lag,
                        output real d_a, output real d_t, output real d_c, output real d_l);
    real i_term, i_feed, i_input;
    i_term  = (anode - term) / R_TERM;
    i_feed  = anode / R_FEED;
    i_input = (anode - couple - lag) / r_in;
    d_a = (-i_charge - i_term - i_feed - i_input) / C_TUBE;
    d_t = i_term / C_TERM;
    d_c = i_input / C_COUPLE;
    d_l = (r_lag * i_input - lag) / tau_lag;
  endtask

  // Heun's method, second order
  always @(posedge tick) begin
    slopes(v_anode, v_term, v_couple, v_lag, d_anode[0], d_term[0], d_couple[0], d_lag[0]);
    slopes(v_anode + step * d_anode[0], v_term + step * d_term[0],
           v_couple + step * d_couple[0], v_lag + step * d_lag[0],
           d_anode[1], d_term[1], d_couple[1], d_lag[1]);
    v_anode  = v_anode  + 0.5 * step * (d_anode[0]  + d_anode[1]);
    v_term   = v_term   + 0.5 * step * (d_term[0]   + d_term[1]);
    v_couple = v_couple + 0.5 * step * (d_couple[0] + d_couple[1]);
    v_lag    = v_lag    + 0.5 * step * (d_lag[0]    + d_lag[1]);
    i_in    <= (v_anode - v_couple - v_lag) / r_in;
  end

endmodule
