// alabq_sar testbench around the channel model

`timescale 1ns / 1ps

module alabq_sar_logic_tb;

  localparam real PERIOD = 50.0;
  localparam real VDD_ON = 1.8;
  localparam real VDD_LOW = 1.0;
  localparam real DIP_NS = 200.0;
  localparam real TARGET_BW_HZ = 150.0e6;
  localparam int  RESET_CYCLES = 12;
  localparam int  CASE_CYCLES = 240;
  localparam int  TAIL_CYCLES = 12;

  // cal_done rises with the 38th rising clock edge after bias_ok rises: two
  // edges through the synchroniser, one to raise cal_en, fifteen more for the
  // settling count to reach 5'b11101, then four trials of five edges. The
  // count is held exactly, because a settling count or a synchroniser one
  // cycle short ends one edge early with the right code. bias_ok must rise at
  // least EDGE_GAP_NS away from a rising clock edge, so that the count does
  // not hang on the order of two events at one time step.
  localparam int  DONE_EDGES = 38;
  localparam real EDGE_GAP_NS = 1.0;

  real  vdd = VDD_LOW;
  real  vss = 0.0;
  real  inp = 0.0;
  real  inn = 0.0;
  real  vocm = 1.0;
  real  outp, outn;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_done;

  // The calibration path never sees the input, so the input noise is left out.
  alabq_channel #(.DT(0.1e-9), .NOISE_PA(0.0)) dut (
    .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vocm(vocm),
    .clk(clk), .rst_n(rst_n), .cal_done(cal_done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Record the search
  // The counts that follow a search are cleared when bias_ok rises, so after
  // a restart they describe the last search alone.
  logic       watching = 1'b0;
  int         edges_since_bias, trials, decisions, starved;
  int         bias_rises, falls_before_done, falls_after_done, done_rises;
  int         done_edges, done_decisions, late_moves, restarts, missed_restarts;
  realtime    done_at, last_decision_at, cal_en_fall_at, bias_edge_gap;
  logic [3:0] done_code;

  task automatic clear_record();
    edges_since_bias = 0;
    trials = 0;
    decisions = 0;
    starved = 0;
    bias_rises = 0;
    falls_before_done = 0;
    falls_after_done = 0;
    done_rises = 0;
    done_edges = -1;
    done_decisions = -1;
    late_moves = 0;
    restarts = 0;
    missed_restarts = 0;
    done_at = -1.0;
    last_decision_at = -1.0;
    cal_en_fall_at = -1.0;
    bias_edge_gap = PERIOD;
    done_code = 4'bxxxx;
  endtask

  always @(posedge clk) if (watching) edges_since_bias++;

  // Time from t to the nearest rising clock edge, at PERIOD / 2 and every PERIOD after
  function automatic real edge_gap(input realtime t);
    real phase;
    phase = t - PERIOD / 2.0 - PERIOD * $floor((t - PERIOD / 2.0) / PERIOD);
    return phase < PERIOD - phase ? phase : PERIOD - phase;
  endfunction

  always @(posedge dut.bias_ok) if (watching) begin
    if (falls_before_done > 0 && cal_done !== 1'b1) begin
      if (dut.trim === 4'b1000 && dut.rep_rst === 1'b1 && dut.cal_en === 1'b0) restarts++;
      else missed_restarts++;
    end
    bias_rises++;
    bias_edge_gap = edge_gap($realtime);
    edges_since_bias = 0;
    trials = 0;
    decisions = 0;
    starved = 0;
  end

  always @(negedge dut.bias_ok) if (watching) begin
    if (cal_done === 1'b1) falls_after_done++;
    else falls_before_done++;
  end

  always @(posedge dut.rep_int) if (watching) trials++;

  always @(posedge dut.cmp_clk) if (watching) begin
    decisions++;
    last_decision_at = $realtime;
    if (dut.cal_en !== 1'b1) starved++;
    if (cal_done === 1'b1) late_moves++;
  end

  always @(negedge dut.cal_en) if (watching) cal_en_fall_at = $realtime;
  always @(posedge dut.cal_en) if (watching && cal_done === 1'b1) late_moves++;

  always @(posedge cal_done) if (watching) begin
    done_rises++;
    done_edges = edges_since_bias;
    done_decisions = decisions;
    done_at = $realtime;
  end

  // Take the code a little after cal_done, once the last bit has settled
  always @(posedge cal_done) if (watching) #5 done_code = dut.trim;
  always @(dut.trim) if (watching && done_at >= 0.0 && $realtime > done_at + 5.0) late_moves++;

  // Dip the supply
  int dips = 0;

  task automatic dip();
    vdd = VDD_LOW;
    #(DIP_NS) vdd = VDD_ON;
    dips++;
  endtask

  // Dropouts, each at a point of the search
  typedef enum {
    NONE, SETTLING_EARLY, SETTLING_LATE, BIT3, BIT2, BIT1, BIT0, TWICE, AFTER_DONE
  } dropout_t;

  task automatic dropout(input dropout_t when);
    case (when)
      SETTLING_EARLY: begin
        @(posedge dut.cal_en);
        repeat (3) @(negedge clk);
        dip();
      end
      SETTLING_LATE: begin
        @(posedge dut.cal_en);
        repeat (13) @(negedge clk);
        dip();
      end
      BIT3: begin
        wait (trials == 1);
        dip();
      end
      BIT2: begin
        wait (trials == 2);
        dip();
      end
      BIT1: begin
        wait (decisions == 2);
        dip();
      end
      BIT0: begin
        wait (decisions == 3);
        dip();
      end
      TWICE: begin
        wait (trials == 1);
        dip();
        wait (bias_rises == 2 && trials == 3);
        dip();
      end
      AFTER_DONE: begin
        wait (cal_done === 1'b1);
        repeat (4) @(negedge clk);
        dip();
      end
      default: ;
    endcase
  endtask

  // Expected code from the model
  // An ideal search keeps each trial bit whose decision is 1. Where decision
  // is monotone in the code, this is the largest code that decides 1.
  function automatic int ideal_code();
    int code;
    code = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--)
      if (dut.analog.decision(code | (1 << bit_index))) code = code | (1 << bit_index);
    return code;
  endfunction

  function automatic int largest_code();
    for (int code = 15; code >= 0; code--)
      if (dut.analog.decision(code)) return code;
    return 0;
  endfunction

  function automatic int nearest_bw_code();
    int best;
    best = 0;
    for (int code = 1; code < 16; code++)
      if ($abs(dut.analog.bw_hz(code) - TARGET_BW_HZ) < $abs(dut.analog.bw_hz(best) - TARGET_BW_HZ))
        best = code;
    return best;
  endfunction

  // Distance of the closest trial from its threshold, in codes
  // The comparator offset that flips each trial of the ideal search is found
  // by bisection on decision, so a miss by a hair can be told from a real one.
  function automatic real closest_trial(input real lsb_volts);
    real offset, low, high, closest;
    int  code, trial;
    logic keep;

    offset = dut.analog.cmp_offset;
    closest = 1.0e9;
    code = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      trial = code | (1 << bit_index);
      keep = dut.analog.decision(trial);
      low = offset - 0.5;
      high = offset + 0.5;
      for (int step = 0; step < 40; step++) begin
        dut.analog.cmp_offset = (low + high) / 2.0;
        if (dut.analog.decision(trial)) high = (low + high) / 2.0;
        else low = (low + high) / 2.0;
      end
      dut.analog.cmp_offset = offset;
      if ($abs(offset - high) / lsb_volts < closest) closest = $abs(offset - high) / lsb_volts;
      if (keep) code = trial;
    end
    return closest;
  endfunction

  // Pick the cases to run
  // +case=NAME runs that case alone, so that a test can run one case quickly.
  string selected = "";
  initial if (!$value$plusargs("case=%s", selected)) selected = "";

  // Collect the problems of a case
  int    cases = 0;
  int    failures = 0;
  string problems;

  // Icarus returns an empty string from ?: on strings, so this uses if.
  task automatic fail(input string message);
    if (problems == "") problems = message;
    else problems = {problems, "; ", message};
  endtask

  // Run one case
  // Offsets are given in codes. A comparator offset of VREF * REP_LSB moves
  // the threshold by about one code. A replica offset of REP_LSB would move
  // it by about one code if the chopping did not cancel it.
  task automatic run_case(input string name, input real spread, input real rep_codes,
                          input real cmp_codes, input dropout_t when);
    int    expected, largest, nearest, cycle, tail;
    real   closest;
    string note;

    if (selected != "" && selected != name) return;

    // Hold the reset with the supply low, then set the spread and offsets
    @(negedge clk);
    #5 rst_n = 1'b0;
    vdd = VDD_LOW;
    watching = 1'b0;
    dut.analog.spread = spread;
    dut.analog.rep_offset = rep_codes * dut.analog.REP_LSB;
    dut.analog.cmp_offset = cmp_codes * dut.analog.VREF * dut.analog.REP_LSB;
    repeat (RESET_CYCLES) @(negedge clk);

    expected = ideal_code();
    largest = largest_code();
    closest = closest_trial(dut.analog.VREF * dut.analog.REP_LSB);
    problems = "";
    if (largest != expected)
      fail($sformatf("decision is not monotone, largest code %0d", largest));
    clear_record();
    dips = 0;
    watching = 1'b1;

    // Release the reset, raise the supply and run
    #10 rst_n = 1'b1;
    repeat (2) @(negedge clk);
    #3 vdd = VDD_ON;
    fork
      dropout(when);
    join_none
    tail = 0;
    for (cycle = 0; cycle < CASE_CYCLES && tail < TAIL_CYCLES; cycle++) begin
      @(negedge clk);
      if (cal_done === 1'b1 && vdd == VDD_ON && dut.bias_ok === 1'b1 && (when != AFTER_DONE || dips > 0))
        tail++;
      else
        tail = 0;
    end
    disable fork;
    vdd = VDD_ON;

    // Check the code and the timing of the last search
    if (done_rises != 1) fail($sformatf("cal_done rose %0d times", done_rises));
    if (cal_done !== 1'b1) fail($sformatf("cal_done %b at the end", cal_done));
    if (dut.trim !== expected[3:0]) fail($sformatf("code %0d, want %0d", dut.trim, expected));
    if (done_rises > 0) begin
      if (bias_edge_gap < EDGE_GAP_NS)
        fail($sformatf("bias_ok rose %0.2f ns from a rising clock edge, %0.1f ns or more needed",
                       bias_edge_gap, EDGE_GAP_NS));
      if (done_edges != DONE_EDGES)
        fail($sformatf("cal_done %0d edges after bias_ok, want %0d", done_edges, DONE_EDGES));
      if (done_decisions != 4) fail($sformatf("%0d decisions after bias_ok, want 4", done_decisions));
      if (!(cal_en_fall_at >= last_decision_at && cal_en_fall_at >= done_at - 1.0))
        fail("cal_en did not fall after the last decision");
    end
    if (dut.cal_en !== 1'b0) fail($sformatf("cal_en %b after cal_done", dut.cal_en));
    if (starved > 0) fail($sformatf("%0d decisions with cal_en low", starved));

    // Check the dropouts
    if (when != NONE && dips == 0) fail("the supply dip never came");
    if (when != NONE && when != AFTER_DONE) begin
      if (falls_before_done == 0) fail("bias_ok did not drop before cal_done");
      if (missed_restarts > 0 || restarts == 0)
        fail($sformatf("%0d of %0d dropouts did not restart the search", missed_restarts,
                       missed_restarts + restarts));
    end
    if (when == AFTER_DONE) begin
      if (falls_after_done == 0 || falls_before_done > 0) fail("bias_ok did not drop after cal_done alone");
      if (dut.trim !== done_code) fail($sformatf("code %0d after the dropout, %0d at cal_done", dut.trim, done_code));
    end
    if (late_moves > 0) fail($sformatf("%0d moves of trim, cal_en or cmp_clk after cal_done", late_moves));

    // Report
    note = $sformatf("code %0d, expected %0d, closest trial %0.2f codes from its threshold, cal_done %0d edges after bias_ok",
                     dut.trim, expected, closest, done_edges);
    if (rep_codes == 0.0 && cmp_codes == 0.0) begin
      nearest = nearest_bw_code();
      note = {note, $sformatf(", %0.1f MHz bandwidth, code %0d nearest 150 MHz (%0.1f MHz)",
                              dut.analog.bw_hz(expected) / 1.0e6, nearest,
                              dut.analog.bw_hz(nearest) / 1.0e6)};
    end
    cases++;
    if (problems == "") begin
      $display("logic tb: pass %s %s", name, note);
    end else begin
      failures++;
      $display("logic tb: MISS %s %s: %s", name, note, problems);
    end
  endtask

  real spreads[9] = '{-0.30, -0.20, -0.10, -0.05, 0.0, 0.05, 0.10, 0.20, 0.30};
  real offsets[6] = '{-3.0, -1.0, -0.3, 0.3, 1.0, 3.0};

  initial begin
    // Spread of f0 and of the replica rate
    foreach (spreads[index])
      run_case($sformatf("spread_%+0.0f%%", 100.0 * spreads[index]), spreads[index], 0.0, 0.0, NONE);

    // Comparator and replica offsets
    foreach (offsets[index])
      run_case($sformatf("cmp_offset_%+0.1f_codes", offsets[index]), 0.0, 0.0, offsets[index], NONE);
    foreach (offsets[index])
      run_case($sformatf("rep_offset_%+0.1f_codes", offsets[index]), 0.0, offsets[index], 0.0, NONE);
    run_case("mixed_slow", -0.15, -3.0, 1.0, NONE);
    run_case("mixed_fast", 0.25, 1.0, -3.0, NONE);

    // Bias dropouts before, during and after the search
    run_case("dropout_settling_early", 0.12, 0.0, 0.0, SETTLING_EARLY);
    run_case("dropout_settling_late", -0.10, 0.0, 0.0, SETTLING_LATE);
    run_case("dropout_bit3", 0.20, 0.0, 0.0, BIT3);
    run_case("dropout_bit2", -0.20, 0.0, 0.0, BIT2);
    run_case("dropout_bit1", 0.05, 0.0, 0.0, BIT1);
    run_case("dropout_bit0", -0.05, 0.0, 1.0, BIT0);
    run_case("dropout_twice", 0.18, 1.0, 0.0, TWICE);
    run_case("dropout_after_done", 0.13, 0.0, 0.0, AFTER_DONE);

    $display("logic tb: %0d cases, %0d failures", cases, failures);
    $finish;
  end

endmodule
