// alabq_sar reset testbench

`timescale 1ns / 1ps

module alabq_sar_reset_tb;

  localparam real PERIOD = 50.0;
  localparam real CLOCK_START = 100.0;
  localparam int  RESET_CYCLES = 8;
  localparam int  SEARCH_CYCLES = 80;
  localparam int  LATE_BIAS_CYCLES = 4;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       bias_ok = 1'bx;
  logic       cmp = 1'bx;
  logic [3:0] trim;
  logic       cal_en, rep_rst, rep_int, rep_chop, cmp_clk, cal_done;

  alabq_sar dut (
    .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .cmp(cmp),
    .trim(trim), .cal_en(cal_en), .rep_rst(rep_rst), .rep_int(rep_int),
    .rep_chop(rep_chop), .cmp_clk(cmp_clk), .cal_done(cal_done)
  );

  // Hold the clock unknown, then toggle at 20 MHz
  initial begin
    #(CLOCK_START);
    forever begin
      clk = 1'b0;
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2);
    end
  end

  // Comparator stand-in
  // The replica holds the code it integrated with, and the comparator gives 1
  // when that code is at or below the target. It only drives cmp once the
  // testbench has let go of it, so cmp stays unknown through the reset.
  int         target;
  logic [3:0] held;
  logic       driving = 1'b0;

  always @(negedge rep_int) held = trim;
  always @(posedge cmp_clk) if (driving) cmp <= #2 (held <= target);

  // Sample the outputs in the middle of every clock phase
  // The count is of output bits seen X or Z, summed over the samples. It
  // starts at the first clock edge, before which the clock itself is unknown.
  int samples = 0;
  int unknown_bits = 0;
  int unknown_samples = 0;

  function automatic logic [9:0] outputs();
    return {trim, cal_en, rep_rst, rep_int, rep_chop, cmp_clk, cal_done};
  endfunction

  task automatic check_outputs();
    logic [9:0] seen;
    int bits;

    seen = outputs();
    bits = 0;
    for (int index = 0; index < 10; index++)
      if ($isunknown(seen[index])) bits++;
    samples++;
    if (bits > 0) begin
      if (unknown_samples < 8)
        $display("reset tb: unknown outputs at %0.1f ns: trim,en,rst,int,chop,clk,done %b_%b",
                 $realtime, seen[9:6], seen[5:0]);
      unknown_samples++;
      unknown_bits += bits;
    end
  endtask

  always @(clk) if ($time >= CLOCK_START) #(PERIOD / 4) check_outputs();

  // Release the reset with known inputs
  task automatic leave_reset(input int code, input int bias_delay);
    target = code;
    @(negedge clk);
    cmp = 1'b0;
    bias_ok = (bias_delay == 0);
    driving = 1'b1;
    #10 rst_n = 1'b1;
    if (bias_delay > 0) begin
      repeat (bias_delay) @(negedge clk);
      #7 bias_ok = 1'b1;
    end
  endtask

  // Assert the reset between clock edges and let the inputs go unknown
  task automatic assert_reset();
    @(posedge clk);
    #12 rst_n = 1'b0;
    #2 begin
      bias_ok = 1'bx;
      cmp = 1'bx;
      driving = 1'b0;
    end
    repeat (RESET_CYCLES) @(negedge clk);
  endtask

  // Wait for cal_done
  int calibrations = 0;
  int finished = 0;

  task automatic wait_done();
    calibrations++;
    for (int cycle = 0; cycle < SEARCH_CYCLES; cycle++) begin
      @(negedge clk);
      if (cal_done === 1'b1) break;
    end
    if (cal_done === 1'b1) begin
      finished++;
      $display("reset tb: calibration %0d done, trim %0d, target %0d", calibrations, trim, target);
    end else begin
      $display("reset tb: calibration %0d not done after %0d cycles", calibrations, SEARCH_CYCLES);
    end
  endtask

  initial begin
    // Start in reset with every other input unknown
    #1 rst_n = 1'b0;
    @(posedge clk);
    repeat (RESET_CYCLES) @(negedge clk);
    leave_reset(9, 0);
    wait_done();

    // Reset after cal_done, then again in the middle of a search
    assert_reset();
    leave_reset(4, 0);
    repeat (30) @(negedge clk);
    $display("reset tb: search at trim %b when the reset is asserted", trim);
    assert_reset();
    leave_reset(12, LATE_BIAS_CYCLES);
    wait_done();

    repeat (4) @(negedge clk);
    $display("reset tb: %0d unknown output bits in %0d samples (%0d samples with any), %0d of %0d calibrations done",
             unknown_bits, samples, unknown_samples, finished, calibrations);
    $finish;
  end

endmodule
