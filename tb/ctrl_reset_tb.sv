// ============================================================================
// ctrl_reset_tb.sv : unknown outputs of ctrl after reset
// ============================================================================

// Every flop starts unknown, as Icarus starts regs and the kit's UDP flops,
// and stays so until rst_n is asserted: the clock starts with the assertion
// and hit stays low, since either would resolve some flops beforehand
// through the simulator's optimism about x. From SETTLE after the
// assertion to the end, through the release and every enable, mode and dead
// setting with hits, out is sampled every STEP and on every change. A sample
// or a change that is x or z counts. out must also be unknown 1 ns in, or
// the flops did not start unknown and the run shows nothing. The closing
// line counts these two checks.

`timescale 1ns / 10ps

module ctrl_reset_tb;

  localparam real PERIOD = 25.0;
  localparam real HALF   = 12.5;
  localparam real ASSERT = 60.0;   // rst_n falls and clk starts
  localparam real SETTLE = 10.0;   // ten unit delays of the netlist's cells
  localparam real STEP   = 1.0;
  localparam real OFFSET = 0.25;   // samples off the whole nanoseconds

  logic       hit    = 1'b0;
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       enable = 1'b1;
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

  initial begin
    #(ASSERT);
    forever #(HALF) clk = ~clk;
  end

  // --------------------------------------------------------------------------
  // Counts
  // --------------------------------------------------------------------------

  bit sampling = 1'b0;
  int samples  = 0;
  int x_samples = 0;
  int z_samples = 0;
  int x_events  = 0;
  int z_events  = 0;

  initial begin
    #(ASSERT + SETTLE + OFFSET);
    sampling = 1'b1;
    forever begin
      samples++;
      if (out === 1'bx) x_samples++;
      if (out === 1'bz) z_samples++;
      #(STEP);
    end
  end

  bit unknown_at_start;

  initial begin
    #(1.0);
    unknown_at_start = (out !== 1'b0 && out !== 1'b1);
  end

  always @(out)
    if (sampling) begin
      if (out === 1'bx) x_events++;
      if (out === 1'bz) z_events++;
    end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  task automatic pulse(input real width);
    hit = 1'b1;
    #(width);
    hit = 1'b0;
  endtask

  int n;
  int failed;
  int dead_list[3] = '{0, 4, 7};

  initial begin

    // Flops unknown, no reset yet
    #(ASSERT);

    // Reset asserted, hits and settings changing under it
    rst_n = 1'b0;
    #(30.0);
    pulse(20.0);
    #(10.0);
    mode = 2'b10;
    #(30.0);
    mode = 2'b01;
    pulse(7.0);
    #(13.3);

    // Released off the clock edges, then every setting with hits
    rst_n = 1'b1;
    for (int en = 0; en < 2; en++) begin
      for (int m = 0; m < 4; m++) begin
        foreach (dead_list[i]) begin
          n      = dead_list[i];
          enable = en[0];
          mode   = m[1:0];
          dead   = n[2:0];
          #(2 * PERIOD + 3.7);
          pulse(30.0);                         // first hit
          #(2.0 * PERIOD);
          pulse(8.0);                          // second, inside the dead time
          #((13 + 3 * n) * PERIOD);
          pulse(40.0 + 3.0 * n);               // after re-arming
          #(4.0 * PERIOD + 1.1);
        end
      end
    end

    // Enable dropped and raised inside the dead time, hit held across it
    enable = 1'b1;
    mode   = 2'b00;
    dead   = 3'd3;
    #(PERIOD);
    hit = 1'b1;
    #(3.0 * PERIOD);
    enable = 1'b0;
    #(PERIOD + 6.0);
    enable = 1'b1;
    #(2.0 * PERIOD);
    hit = 1'b0;
    #(25.0 * PERIOD);

    // Reset asserted again in the dead time, then released
    pulse(30.0);
    #(3.0 * PERIOD);
    rst_n = 1'b0;
    #(2.0 * PERIOD + 4.4);
    rst_n = 1'b1;
    #(2.0 * PERIOD);
    pulse(30.0);
    #(25.0 * PERIOD);

    // Result
    $display("samples = %0d", samples);
    $display("x_samples = %0d", x_samples);
    $display("z_samples = %0d", z_samples);
    $display("x_events = %0d", x_events);
    $display("z_events = %0d", z_events);
    $display("unknown_outputs = %0d", x_samples + z_samples + x_events + z_events);
    $display("unknown_at_start = %0d", unknown_at_start);
    failed = (x_samples + z_samples + x_events + z_events != 0) + !unknown_at_start;
    $display("%0d passed, %0d failed", 2 - failed, failed);
    if (!unknown_at_start)
      $display("FAIL: out was known 1 ns in, so the flops did not start unknown");
    if (failed != 0)
      $fatal(1, "ctrl_reset_tb: %0d checks failed", failed);
    $finish;
  end

endmodule
