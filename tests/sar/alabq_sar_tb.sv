// alabq_sar testbench

`timescale 1ns / 1ps

module alabq_sar_tb;

  localparam real PERIOD = 50.0;
  localparam int  CYCLES = 120;
  localparam int  IDLE_CYCLES = 200;
  localparam int  WAIT_CYCLES = 16;
  localparam int  SYNC_CYCLES = 3;
  localparam int  SEARCH_CYCLES = SYNC_CYCLES + WAIT_CYCLES + 5 * 4 - 1;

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
  // rising edges of cmp_clk, so any early or late sampling shows up. A trial
  // that saw cal_en low after its precharge gives 0, as an unpowered replica
  // would.
  int         target;
  logic [3:0] held;
  logic       starved = 1'b0;

  always @(negedge rep_int) held = trim;
  always @(negedge clk)
    if (rep_rst) starved = 1'b0;
    else if (!cal_en) starved = 1'b1;
  always @(posedge cmp_clk) cmp <= #2 !starved && (held <= target);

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
  logic returned;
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

  // Outputs of an undisturbed search in one cycle
  // bias_at is the cycle in which bias_ok rose. The bits after the code are
  // cal_en, rep_rst, rep_int, rep_chop, cmp_clk and cal_done.
  task automatic schedule(input int n, input int bias_at, input int code,
                          output logic [9:0] want, output string phase);
    int first, step;
    logic [3:0] trial, kept;

    first = bias_at + SYNC_CYCLES + WAIT_CYCLES;
    if (n < bias_at + SYNC_CYCLES) begin
      want = RESET_VALUES;
      phase = "before bias_ok";
      return;
    end
    if (n < first) begin
      want = {4'b1000, 6'b110000};
      phase = "settling";
      return;
    end

    // Follow every bit: integrate, reverse, hold, compare, next trial
    kept = 4'b0000;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      trial = kept | (4'b0001 << bit_index);
      step = n - (first + 5 * (3 - bit_index));
      case (step)
        -1: begin want = {trial, 6'b110000}; phase = "precharge"; return; end
        0:  begin want = {trial, 6'b101000}; phase = "integrate"; return; end
        1:  begin want = {trial, 6'b101100}; phase = "integrate reversed"; return; end
        2:  begin want = {trial, 6'b100000}; phase = "hold"; return; end
        3:  begin want = {trial, 6'b100010}; phase = "compare"; return; end
        default: ;
      endcase
      if (trial <= code) kept = trial;
    end
    want = {kept, 6'b010001};
    phase = "done";
  endtask

  // Reset, release, record and check one search
  // bias_cycle is the cycle in which bias_ok rises, 0 when it is already
  // high at release and -1 when it never rises. A dropout takes bias_ok low
  // in drop_cycle for drop_length cycles; drop_cycle -1 means none.
  task automatic run_case(input int code, input int bias_cycle, input int cycles,
                          input int drop_cycle, input int drop_length);
    int bias_at, done_at, restart_at, from, pulses, clocks, done_rises, n;
    logic [9:0] want, got;
    string phase;

    errors = 0;
    duration = -1;
    returned = 1'b0;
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
      if (n == drop_cycle) #7 bias_ok = 1'b0;
      if (drop_cycle >= 0 && n == drop_cycle + drop_length) #7 bias_ok = 1'b1;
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

    // A dropout seen before cal_done restarts the search when bias_ok returns
    bias_at = bias_cycle;
    done_at = bias_cycle + SEARCH_CYCLES;
    restart_at = -1;
    if (drop_cycle >= 0 && drop_cycle + SYNC_CYCLES <= done_at) begin
      restart_at = drop_cycle + SYNC_CYCLES;
      returned = 1'b1;
      done_at = drop_cycle + drop_length + SEARCH_CYCLES;
    end
    if (done_at + 4 > cycles) begin
      record_error($sformatf("%0d cycles are too few, cal_done is due in cycle %0d", cycles, done_at));
      return;
    end

    // Compare every cycle with the schedule
    for (n = 0; n < cycles; n++) begin
      if (restart_at >= 0 && n >= restart_at) bias_at = drop_cycle + drop_length;
      schedule(n, bias_at, code, want, phase);
      if (restart_at >= 0 && n >= restart_at && n < bias_at + SYNC_CYCLES) phase = "bias dropout";
      got = sample(n);
      if (got !== want)
        record_error($sformatf("cycle %0d (%s): trim,en,rst,int,chop,clk,done = %b_%b, want %b_%b",
                               n, phase, got[9:6], got[5:0], want[9:6], want[5:0]));
    end
    schedule(done_at, bias_at, code, want, phase);
    if (want[9:6] !== code[3:0]) record_error($sformatf("reference search gave %b", want[9:6]));
    if (trace_done[done_at] === 1'b1) duration = done_at - bias_at;

    // Check the rules on their own, from the restart if there was one
    from = (restart_at >= 0) ? restart_at + 1 : 1;
    pulses = 0;
    clocks = 0;
    done_rises = 0;
    for (n = from; n < cycles; n++) begin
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
        $display("%-44s pass, cal_done %0d cycles after bias_ok%s", name, duration,
                 returned ? " returned" : "");
      else
        $display("%-44s pass", name);
    end else begin
      failed++;
      $display("%-44s FAIL (%0d errors)", name, errors);
    end
  endtask

  int settling_codes[6] = '{0, 3, 6, 9, 12, 15};
  int lengths[6] = '{1, 2, 3, 4, 2, 6};
  int trial_codes[6] = '{6, 0, 5, 9, 12, 15};

  initial begin
    int first, drop, carried;

    // Every target, with bias_ok arriving at different times
    for (int code = 0; code < 16; code++) begin
      run_case(code, 4 + code % 5, CYCLES, -1, 0);
      report($sformatf("target %2d (%b)", code, code[3:0]));
    end

    // bias_ok already high when the reset is released
    run_case(5, 0, CYCLES, -1, 0);
    report("bias_ok high at reset release");

    // bias_ok never rises
    run_case(9, -1, IDLE_CYCLES, -1, 0);
    report("bias_ok never rises");

    // Dropouts in the settling wait restart the 16 cycles
    // Dropouts shorter than the five-cycle LFSR flush find a count that only a
    // restart clears.
    for (int index = 0; index < 6; index++) begin
      drop = 4 + SYNC_CYCLES + 2 + 2 * index;
      run_case(settling_codes[index], 4, CYCLES, drop, lengths[index]);
      report($sformatf("%0d-cycle settling dropout, target %2d", lengths[index],
                       settling_codes[index]));
    end

    // Three-cycle dropouts seen in each phase of the bit-2 trial
    first = 4 + SYNC_CYCLES + WAIT_CYCLES;
    for (int index = 0; index < 6; index++) begin
      drop = first + 4 - (SYNC_CYCLES - 1) + index % 5;
      run_case(trial_codes[index], 4, CYCLES, drop, 3);
      report($sformatf("bit-2 trial dropout in cycle %0d, target %2d", drop, trial_codes[index]));
    end

    // Three-cycle dropouts starting in every cycle from bias_ok to after cal_done
    for (int code = 6; code <= 9; code += 3) begin
      carried = 0;
      for (drop = 5; drop <= 4 + SEARCH_CYCLES + 4; drop++) begin
        run_case(code, 4, CYCLES, drop, 3);
        if (errors > 0) $display("    (dropout in cycle %0d)", drop);
        carried += errors;
      end
      errors = carried;
      duration = -1;
      report($sformatf("dropout in every cycle, target %2d", code));
    end

    // A dropout after cal_done keeps the code
    run_case(11, 4, CYCLES, 4 + SEARCH_CYCLES + 5, 10);
    report("dropout after cal_done");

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
    carried = errors;
    run_case(11, 0, CYCLES, -1, 0);
    errors += carried;
    report("reset during the search");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
