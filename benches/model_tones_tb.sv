// alabq model tone bench

`timescale 1ns / 1ps

module alabq_model_tones_tb;

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = P_DT * 1.0e9;
  localparam int  MAX_TONES = 64;

  real        vdd = 1.8, vss = 0.0, vocm = 1.0;
  real        inp = 0.0, inn = 0.0, outp, outn;
  logic [3:0] trim = 4'd8;
  logic       bias_ok, cmp;

  alabq_channel_analog #(
    .GAIN(P_GAIN), .F0_HZ(P_F0_HZ), .Q(P_Q), .Q_SLOPE(P_Q_SLOPE), .TRIM_LSB(P_TRIM_LSB),
    .TRIM_CURVE(P_TRIM_CURVE), .NOISE_PA(P_NOISE_PA), .A3(P_A3), .REP_RATE(P_REP_RATE),
    .REP_LSB(P_REP_LSB), .VREF(P_VREF), .REP_MAX(P_REP_MAX), .DT(P_DT), .SEED(P_SEED)
  ) dut (
    .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vocm(vocm), .outp(outp), .outn(outn),
    .trim(trim), .cal_en(1'b0), .rep_rst(1'b1), .rep_int(1'b0), .rep_chop(1'b0),
    .cmp_clk(1'b0), .bias_ok(bias_ok), .cmp(cmp)
  );

  string  tones_path, out_path;
  integer tones_file, out_file, runs;
  integer code, count;
  real    settle_ns, window_ns;
  real    frequency [MAX_TONES];
  real    amplitude [MAX_TONES];

  initial begin
    if (!$value$plusargs("tones=%s", tones_path) || !$value$plusargs("out=%s", out_path)) begin
      $fatal(1, "model tones: error: +tones=FILE and +out=FILE are needed");
    end
    tones_file = $fopen(tones_path, "r");
    out_file = $fopen(out_path, "w");
    if (tones_file == 0 || out_file == 0) begin
      $fatal(1, "model tones: error: cannot open %s or %s", tones_path, out_path);
    end

    // Keep the stimulus half a step away from the model's own steps
    #(STEP_NS / 2.0);

    runs = 0;
    while ($fscanf(tones_file, "%d %f %f %d\n", code, settle_ns, window_ns, count) == 4) begin
      if (count < 1 || count > MAX_TONES) begin
        $fatal(1, "model tones: error: %0d tones in run %0d", count, runs + 1);
      end
      for (int k = 0; k < count; k = k + 1)
        if ($fscanf(tones_file, "%f %f\n", frequency[k], amplitude[k]) != 2) begin
          $fatal(1, "model tones: error: run %0d lists fewer than %0d tones", runs + 1, count);
        end
      run_tones();
      runs = runs + 1;
    end
    if (!$feof(tones_file)) begin
      $fatal(1, "model tones: error: unreadable line after %0d runs in %s", runs, tones_path);
    end
    $fclose(out_file);
    $display("model tones: %0d runs done", runs);
    $finish;
  end

  // Drive the tones together, then correlate the output with each
  // Each tone is a phasor turned by a fixed angle every step, which is exact
  // and much cheaper than a sine per step.
  task automatic run_tones();
    real c [MAX_TONES], s [MAX_TONES], turn_c [MAX_TONES], turn_s [MAX_TONES];
    real re [MAX_TONES], im [MAX_TONES];
    real x, y, next_c;
    integer settle_steps, window_steps;

    trim = code[3:0];
    settle_steps = $rtoi(settle_ns / STEP_NS + 0.5);
    window_steps = $rtoi(window_ns / STEP_NS + 0.5);
    for (int k = 0; k < count; k = k + 1) begin
      c[k] = 1.0;
      s[k] = 0.0;
      turn_c[k] = $cos(2.0 * PI * frequency[k] * P_DT);
      turn_s[k] = $sin(2.0 * PI * frequency[k] * P_DT);
      re[k] = 0.0;
      im[k] = 0.0;
    end

    for (int step = 0; step < settle_steps + window_steps; step = step + 1) begin
      x = 0.0;
      for (int k = 0; k < count; k = k + 1) x = x + amplitude[k] * s[k];
      inp = x;
      inn = -x;
      #(STEP_NS);
      y = (outp - outn) / 2.0;
      for (int k = 0; k < count; k = k + 1) begin
        if (step >= settle_steps) begin
          re[k] = re[k] + y * c[k];
          im[k] = im[k] + y * s[k];
        end
        next_c = c[k] * turn_c[k] - s[k] * turn_s[k];
        s[k] = s[k] * turn_c[k] + c[k] * turn_s[k];
        c[k] = next_c;
      end
    end

    for (int k = 0; k < count; k = k + 1)
      $fdisplay(out_file, "%0d %.9e %.9e %.9e", code, frequency[k], amplitude[k],
                2.0 * $sqrt(re[k] * re[k] + im[k] * im[k]) / window_steps);
  endtask

endmodule
