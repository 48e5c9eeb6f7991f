// alabq_sar testbench

`timescale 1ns / 1ps

module alabq_sar_tb;

  localparam real PERIOD = 50.0;
  localparam int  CYCLES = 120;
  localparam int  IDLE_CYCLES = 200;
  localparam int  WAIT_CYCLES = 16;
  localparam int  SYNC_CYCLES = 3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bias_ok = 1'b0;
  logic       cmp;
  logic [3:0] trim;
  logic       cal_en, rep_rst, rep_int, rep_chop, cmp_clk, cal_done;

  alabq_sar dut (
    .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .cmp(cmp),
    .trim(trim), .cal_en(cal_en), .rep_rst(rep_rst), .rep_int(rep_int),
    .rep_chop(rep_chop), .cmp_clk(cmp_clk), .cal_done(cal_done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Replica and comparator stand-in
  // The replica holds the code it integrated with, and the comparator says 1
  // when that code is at or below the target. Its output holds between
  // rising edges of cmp_clk, so any early or late sampling shows up.
  int         target;
  logic [3:0] held;

  always @(negedge rep_int) held = trim;
  always @(posedge cmp_clk) cmp <= #2 (held <= target);

  // Recorded outputs, one sample per clock cycle
  logic [3:0] trace_trim [IDLE_CYCLES];
  logic       trace_en   [IDLE_CYCLES];
  logic       trace_rst  [IDLE_CYCLES];
  logic       trace_int  [IDLE_CYCLES];
  logic       trace_chop [IDLE_CYCLES];
  logic       trace_clk  [IDLE_CYCLES];
  logic       trace_done [IDLE_CYCLES];

  int errors;
  int duration;
  int seed = 20261219;
  int passed = 0;
  int failed = 0;

  task automatic record_error(input string message);
    if (errors < 4) $display("    error: %s", message);
    errors++;
  endtask

  function automatic logic [9:0] outputs();
    return {trim, cal_en, rep_rst, rep_int, rep_chop, cmp_clk, cal_done};
  endfunction

  function automatic logic [9:0] sample(input int n);
    return {trace_trim[n], trace_en[n], trace_rst[n], trace_int[n], trace_chop[n], trace_clk[n],
            trace_done[n]};
  endfunction

  localparam logic [9:0] RESET_VALUES = 10'b1000_0_1_0_0_0_0;

  // Compare one cycle's outputs
  task automatic expect_cycle(input int n, input logic [3:0] code, input logic enable,
                              input logic reset, input logic integrate, input logic chop,
                              input logic compare, input logic done, input string phase);
    logic [9:0] want, got;
    want = {code, enable, reset, integrate, chop, compare, done};
    got = sample(n);
    for (int b = 0; b < 10; b++)
      if (got[b] !== want[b]) begin
        record_error($sformatf("cycle %0d (%s): trim,en,rst,int,chop,clk,done = %b_%b, want %b_%b",
                               n, phase, got[9:6], got[5:0], want[9:6], want[5:0]));
        break;
      end
  endtask

  // Reset, release, record and check one search
  // bias_cycle is the cycle in which bias_ok rises, 0 when it is already
  // high at release and -1 when it never rises.
  task automatic run_case(input int code, input int bias_cycle, input int cycles);
    int rise, first, done_at, pulses, clocks, done_rises, n;
    logic [3:0] trial, kept;

    errors = 0;
    duration = -1;
    target = code;
    cmp = $random(seed) & 1;
    rst_n = 1'b0;
    bias_ok = (bias_cycle == 0);

    // Check the reset values
    repeat (3) @(negedge clk);
    if (outputs() !== RESET_VALUES)
      record_error($sformatf("outputs in reset %b, want %b", outputs(), RESET_VALUES));

    // Release the reset between clock edges and record
    @(posedge clk);
    #10 rst_n = 1'b1;
    for (n = 0; n < cycles; n++) begin
      @(negedge clk);
      {trace_trim[n], trace_en[n], trace_rst[n], trace_int[n], trace_chop[n], trace_clk[n],
       trace_done[n]} = outputs();
      if ((^outputs()) === 1'bx)
        record_error($sformatf("cycle %0d: unknown output %b", n, outputs()));
      if (n == bias_cycle) #7 bias_ok = 1'b1;
    end

    // Without bias_ok nothing moves
    if (bias_cycle < 0) begin
      for (n = 0; n < cycles; n++)
        if (sample(n) !== RESET_VALUES) begin
          record_error($sformatf("cycle %0d: outputs moved without bias_ok", n));
          break;
        end
      return;
    end

    // Nothing moves before bias_ok is through its synchroniser
    rise = bias_cycle + SYNC_CYCLES;
    for (n = 0; n < rise; n++)
      expect_cycle(n, 4'b1000, 0, 1, 0, 0, 0, 0, "before bias_ok");

    // Wait with the replica precharged
    for (n = rise; n < rise + WAIT_CYCLES; n++)
      expect_cycle(n, 4'b1000, 1, 1, 0, 0, 0, 0, "settling");

    // Follow every bit: integrate, reverse, hold, compare, next trial
    kept = 4'b0000;
    first = rise + WAIT_CYCLES;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      n = first + 5 * (3 - bit_index);
      trial = kept | (4'b0001 << bit_index);
      expect_cycle(n - 1, trial, 1, 1, 0, 0, 0, 0, "precharge");
      expect_cycle(n,     trial, 1, 0, 1, 0, 0, 0, "integrate");
      expect_cycle(n + 1, trial, 1, 0, 1, 1, 0, 0, "integrate reversed");
      expect_cycle(n + 2, trial, 1, 0, 0, 0, 0, 0, "hold");
      expect_cycle(n + 3, trial, 1, 0, 0, 0, 1, 0, "compare");
      if (trial <= code) kept = trial;
    end

    // Finish with the result and stay there
    done_at = first + 5 * 4 - 1;
    for (n = done_at; n < cycles; n++)
      expect_cycle(n, kept, 0, 1, 0, 0, 0, 1, "done");
    if (kept !== code[3:0]) record_error($sformatf("reference search gave %b", kept));
    if (trace_done[done_at] === 1'b1) duration = done_at - bias_cycle;

    // Check the rules on their own, independent of the schedule above
    pulses = 0;
    clocks = 0;
    done_rises = 0;
    for (n = 1; n < cycles; n++) begin
      if (trace_int[n] && !trace_int[n - 1]) begin
        pulses++;
        if (!(n + 2 < cycles && trace_int[n + 1] && !trace_int[n + 2]
              && !trace_chop[n] && trace_chop[n + 1]))
          record_error($sformatf("cycle %0d: rep_int pulse or rep_chop reversal wrong", n));
      end
      if (trace_clk[n] && !trace_clk[n - 1]) begin
        clocks++;
        if (trace_int[n] || trace_int[n - 1])
          record_error($sformatf("cycle %0d: cmp_clk rose near rep_int", n));
      end
      if (trace_done[n] && !trace_done[n - 1]) begin
        done_rises++;
        if (trace_en[n] || !trace_en[n - 1])
          record_error($sformatf("cycle %0d: cal_en did not fall with cal_done", n));
      end
      if (trace_trim[n] !== trace_trim[n - 1] && !trace_clk[n - 1])
        record_error($sformatf("cycle %0d: trim moved outside a decision", n));
    end
    if (pulses != 4) record_error($sformatf("%0d rep_int pulses, want 4", pulses));
    if (clocks != 4) record_error($sformatf("%0d cmp_clk pulses, want 4", clocks));
    if (done_rises != 1) record_error($sformatf("cal_done rose %0d times, want 1", done_rises));
    if (trace_trim[cycles - 1] !== code[3:0])
      record_error($sformatf("final trim %b, want %b", trace_trim[cycles - 1], code[3:0]));
  endtask

  task automatic report(input string name);
    if (errors == 0) begin
      passed++;
      if (duration > 0)
        $display("%-34s pass, cal_done %0d cycles after bias_ok", name, duration);
      else
        $display("%-34s pass", name);
    end else begin
      failed++;
      $display("%-34s FAIL (%0d errors)", name, errors);
    end
  endtask

  initial begin
    // Every target, with bias_ok arriving at different times
    for (int code = 0; code < 16; code++) begin
      run_case(code, 4 + code % 5, CYCLES);
      report($sformatf("target %2d (%b)", code, code[3:0]));
    end

    // bias_ok already high when the reset is released
    run_case(5, 0, CYCLES);
    report("bias_ok high at reset release");

    // bias_ok never rises
    run_case(9, -1, IDLE_CYCLES);
    report("bias_ok never rises");

    // Reset during the search, then a full search
    errors = 0;
    rst_n = 1'b0;
    bias_ok = 1'b1;
    target = 11;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (30) @(negedge clk);
    if (!(rep_int || rep_chop || cmp_clk || trim != 4'b1000))
      record_error("search not under way before the reset");
    #5 rst_n = 1'b0;
    #3 if (outputs() !== RESET_VALUES)
      record_error($sformatf("outputs %b right after the reset, want %b", outputs(), RESET_VALUES));
    begin
      int carried;
      carried = errors;
      run_case(11, 0, CYCLES);
      errors += carried;
    end
    report("reset during the search");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
