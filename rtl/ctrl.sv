// ============================================================================
// ctrl.sv : channel control logic, dead time and output modes
// ============================================================================

// The release of arm_n at the capture's RESET_B is the one asynchronous
// crossing. arm_n is released on a clk edge while the capture is clocked by
// hit, so a hit inside the capture's recovery-removal window can leave it
// metastable and delay the leading edge of out. The capture's path into the
// clk domain goes through the two-flop synchronisers, which have a full
// period to settle.
//
// The window is the tt Liberty recovery plus removal of RESET_B against CLK
// on sky130_fd_sc_hd__dfrtp_1. The Liberty gives no tau, so 50 ps is assumed.
//
//   window, 10 ps slews           0.07 ns
//   window, 0.5 ns slews          0.31 ns (used below)
//   hit and re-arming rates       400 kHz each
//   hits inside the window        0.31 ns x 400 kHz x 400 kHz = 50 /s
//   MTBF, out late by > 1 ns      exp(1 ns / 50 ps) / 50 /s = 1e7 s
//   MTBF, out late by > 2 ns      exp(2 ns / 50 ps) / 50 /s = 5e15 s

module ctrl (
  input  logic       hit,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [1:0] mode,
  input  logic [2:0] dead,
  output logic       out
);

  logic       capture;
  logic       window;
  logic       sync_rise_1, sync_rise_2;
  logic       sync_fall_1, sync_fall_2;
  logic [4:0] count_rise, count_fall;
  logic       expired_rise, expired_fall;
  logic       released_rise, released_fall;
  logic       clearing;
  logic [4:0] terminal;
  logic       arm_n;
  logic       window_clear_n;

  // --------------------------------------------------------------------------
  // Clear network
  // --------------------------------------------------------------------------

  // The clears are always_comb rather than assign because always_comb runs
  // at time zero after the flops wait on their edges, so a reset held from
  // time zero still reaches them in simulation.

  // Each term is high for half a period, from the edge that sees the terminal
  // count to the next edge of the other polarity. Only one of its inputs
  // changes on any edge, so the clear cannot glitch.
  always_comb clearing = (expired_rise & ~released_rise)
                       | (expired_fall & ~released_fall);

  // The capture and both synchronisers are cleared together, so no stale
  // sample of the previous hit survives re-arming.
  always_comb arm_n = rst_n & enable & ~clearing;

  // Held clear while the capture is low, so a pulse that spans re-arming
  // cannot close the window of the next hit.
  always_comb window_clear_n = rst_n & capture;

  // Count seen by the opposite edge, (23 + 6n) half periods after the first
  // sampling edge. Re-arming follows half a period later.
  assign terminal = 5'd10 + 5'd3 * {2'b00, dead};

  // --------------------------------------------------------------------------
  // Capture and time-over-threshold window
  // --------------------------------------------------------------------------

  always_ff @(posedge hit or negedge arm_n)
    if (!arm_n) capture <= 1'b0;
    else        capture <= enable;

  always_ff @(negedge hit or negedge window_clear_n)
    if (!window_clear_n) window <= 1'b0;
    else                 window <= enable;

  // --------------------------------------------------------------------------
  // Rising-edge synchroniser and counter
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge arm_n)
    if (!arm_n) begin
      sync_rise_1 <= 1'b0;
      sync_rise_2 <= 1'b0;
    end else begin
      sync_rise_1 <= capture;
      sync_rise_2 <= sync_rise_1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)           count_rise <= '0;
    else if (sync_rise_2) count_rise <= count_rise + 5'd1;
    else                  count_rise <= '0;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) expired_rise <= 1'b0;
    else        expired_rise <= sync_rise_2 & (count_rise == terminal);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) released_rise <= 1'b0;
    else        released_rise <= expired_rise;

  // --------------------------------------------------------------------------
  // Falling-edge synchroniser and counter
  // --------------------------------------------------------------------------

  always_ff @(negedge clk or negedge arm_n)
    if (!arm_n) begin
      sync_fall_1 <= 1'b0;
      sync_fall_2 <= 1'b0;
    end else begin
      sync_fall_1 <= capture;
      sync_fall_2 <= sync_fall_1;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)           count_fall <= '0;
    else if (sync_fall_2) count_fall <= count_fall + 5'd1;
    else                  count_fall <= '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) expired_fall <= 1'b0;
    else        expired_fall <= sync_fall_2 & (count_fall == terminal);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) released_fall <= 1'b0;
    else        released_fall <= expired_fall;

  // --------------------------------------------------------------------------
  // Output multiplexer
  // --------------------------------------------------------------------------

  // In mode 00 the clear holds out, so out falls on the edge that re-arms.
  // Both follow clearing, and a hit just after re-arming still waits for the
  // capture's clock-to-output delay, so out falls before it can rise again.
  always_comb
    case (mode)
      2'b00:   out = enable & (capture | clearing);
      2'b01:   out = enable & capture & ~window;
      2'b10:   out = enable;
      default: out = 1'b0;
    endcase

endmodule
