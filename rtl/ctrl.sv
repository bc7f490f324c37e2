// ============================================================================
// ctrl.sv : channel control logic, dead time and output modes
// ============================================================================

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
  logic       done_rise, done_fall;
  logic [4:0] terminal;
  logic       arm_n;
  logic       done_clear_n;
  logic       window_clear_n;

  // --------------------------------------------------------------------------
  // Clear network
  // --------------------------------------------------------------------------

  // The clears are always_comb rather than assign because always_comb runs
  // at time zero after the flops wait on their edges, so a reset held from
  // time zero still reaches them in simulation.

  // The capture and both synchronisers are cleared together, so no stale
  // sample of the previous hit survives re-arming.
  always_comb arm_n = rst_n & enable & ~(done_rise | done_fall);

  // The done flags hold the clear until the capture and all four
  // synchroniser flops read low. That handshake sets the clear pulse width
  // to a few gate delays, well under half a clock period. It closes a loop
  // through the RESET_B arcs, which timing analysis must break.
  always_comb done_clear_n = rst_n & (capture | sync_rise_1 | sync_rise_2
                                              | sync_fall_1 | sync_fall_2);

  // Held clear while the capture is low, so a pulse that spans re-arming
  // cannot close the window of the next hit.
  always_comb window_clear_n = rst_n & capture;

  // Last count before the clear, (24 + 6n) half periods after the first
  // sampling edge.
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

  always_ff @(posedge clk or negedge done_clear_n)
    if (!done_clear_n) done_rise <= 1'b0;
    else               done_rise <= sync_rise_2 & (count_rise == terminal);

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

  always_ff @(negedge clk or negedge done_clear_n)
    if (!done_clear_n) done_fall <= 1'b0;
    else               done_fall <= sync_fall_2 & (count_fall == terminal);

  // --------------------------------------------------------------------------
  // Output multiplexer
  // --------------------------------------------------------------------------

  always_comb
    case (mode)
      2'b00:   out = enable & capture;
      2'b01:   out = enable & capture & ~window;
      2'b10:   out = enable;
      default: out = 1'b0;
    endcase

endmodule
