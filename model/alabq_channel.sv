// alabq channel real-number model

`timescale 1ns / 1ps

// Fitted defaults
// Written by benches/model.py from the fit of
// signoff sim signoff/alabq.toml model --corner tt at commit 4ae8913.
package alabq_channel_fit;
  localparam real GAIN       = 0.89788;     // in-band current gain at code 8 (A/A)
  localparam real F0_HZ      = 1.2002e+08;  // pole frequency at code 8
  localparam real Q          = 0.81039;     // Q at code 8
  localparam real Q_SLOPE    = -0.00078723; // change of Q per code
  localparam real TRIM_LSB   = 0.095578;    // capacitance step per code, share of the code 8 value
  localparam real TRIM_CURVE = 0.0013254;   // second-order term of the trim law, per code squared
  localparam real NOISE_PA   = 12.27;       // input noise density (pA/rtHz)
  localparam real A3         = -1.2812e+05; // third-order coefficient on the output current (1/A^2)
  localparam real REP_RATE   = 1.9178e+06;  // replica integration rate at code 8 (V/s)
  localparam real REP_LSB    = 0.0534;      // replica capacitance step per code, share of the code 8 value
  localparam real VREF       = 0.20332;     // comparator threshold, the precharge difference (V)
  localparam real REP_MAX    = 0.10434;     // highest replica output, where its drains leave saturation (V)
endpackage

// The defaults of the fitted parameters below are the package above. The model
// bench prints how far they are from its own fit as model.defaults_error_pct,
// and writes the package of that fit into its run folder.

module alabq_channel_analog #(
  // Filter at trim code 8, from the mixer current to the output current
  parameter real GAIN       = alabq_channel_fit::GAIN,
  parameter real F0_HZ      = alabq_channel_fit::F0_HZ,
  parameter real Q          = alabq_channel_fit::Q,
  parameter real Q_SLOPE    = alabq_channel_fit::Q_SLOPE,
  parameter real TRIM_LSB   = alabq_channel_fit::TRIM_LSB,
  parameter real TRIM_CURVE = alabq_channel_fit::TRIM_CURVE,
  parameter real NOISE_PA   = alabq_channel_fit::NOISE_PA,
  parameter real A3         = alabq_channel_fit::A3,
  parameter real I_MAX      = 650.0e-6, // output limit, where a common-gate device cuts off (A)

  // Calibration path at trim code 8
  parameter real REP_RATE   = alabq_channel_fit::REP_RATE,
  parameter real REP_LSB    = alabq_channel_fit::REP_LSB,
  parameter real VREF       = alabq_channel_fit::VREF,
  parameter real REP_MAX    = alabq_channel_fit::REP_MAX,
  parameter real REP_OFFSET = 0.0,      // replica offset current, share of its step current
  parameter real CMP_OFFSET = 0.0,      // comparator input offset (V)
  parameter real SPREAD     = 0.0,      // RC spread: f0 and the replica rate scale by 1 + SPREAD

  // Bias and supply
  parameter real BIAS_TAU   = 100.0e-9, // core current time constant (s)
  parameter real BIAS_TRIP  = 0.72,     // bias_ok rises at this share of the settled current
  parameter real BIAS_HYST  = 0.04,     // and falls this much lower
  parameter real VDD_FULL   = 1.5,      // supply above which the core current is settled (V)
  parameter real VDD_OFF    = 1.1,      // supply below which it is zero (V)

  // Simulation
  parameter real DT         = 100.0e-12, // fixed time step (s)
  parameter int  SEED       = 1
) (
  input  real        vdd,
  input  real        vss,
  input  real        inp,
  input  real        inn,
  input  real        vocm,
  output real        outp,
  output real        outn,
  input  logic [3:0] trim,
  input  logic       cal_en,
  input  logic       rep_rst,
  input  logic       rep_int,
  input  logic       rep_chop,
  input  logic       cmp_clk,
  output logic       bias_ok,
  output logic       cmp
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = DT * 1.0e9;

  // Process and mismatch, settable by a bench
  real spread     = SPREAD;
  real rep_offset = REP_OFFSET;
  real cmp_offset = CMP_OFFSET;
  real noise_pa   = NOISE_PA;
  real a3         = A3;
  int  seed       = SEED;

  // Trim law
  // The input and loop capacitances are both trimmed, each with its own fixed
  // share, so 1 / w0^2 goes as their product, a quadratic in the code.
  function automatic real f0_hz(input int code);
    return F0_HZ * (1.0 + spread)
           / $sqrt(1.0 + TRIM_LSB * (code - 8) + TRIM_CURVE * (code - 8) ** 2);
  endfunction

  function automatic real q_of(input int code);
    return Q + Q_SLOPE * (code - 8);
  endfunction

  // -3 dB bandwidth of the low-pass biquad
  function automatic real bw_hz(input int code);
    real k;
    k = 1.0 - 1.0 / (2.0 * q_of(code) ** 2);
    return f0_hz(code) * $sqrt(k + $sqrt(k * k + 1.0));
  endfunction

  // Replica integration rate
  function automatic real rep_rate(input int code);
    return REP_RATE * (1.0 + spread) / (1.0 + REP_LSB * (code - 8));
  endfunction

  // Decision after two whole periods of the 20 MHz clock
  function automatic logic decision(input int code);
    real v;
    v = rep_rate(code) * 100.0e-9 - VREF;
    if (v > REP_MAX) v = REP_MAX;
    return v + cmp_offset > 0.0;
  endfunction

  // Read an unknown trim, as before the first reset, as code 8
  function automatic int code_of(input logic [3:0] bits);
    return $isunknown(bits) ? 8 : int'(bits);
  endfunction

  // State
  real bias = 0.0;
  real vrep = 0.0;
  real y = 0.0, dy = 0.0;
  real u_last = 0.0;

  initial begin
    bias_ok = 1'b0;
    cmp = 1'b0;
    outp = 0.0;
    outn = 0.0;
  end

  always #(STEP_NS) begin : step
    real target, u, w0, damping, h, det, r1, r2, y_next;
    int  code;

    code = code_of(trim);

    // Core current and bias_ok
    // The core current follows the supply with the bias's own time constant,
    // and bias_ok has a little hysteresis around its trip point.
    if (vdd >= VDD_FULL) target = 1.0;
    else if (vdd <= VDD_OFF) target = 0.0;
    else target = (vdd - VDD_OFF) / (VDD_FULL - VDD_OFF);
    bias = bias + (target - bias) * DT / BIAS_TAU;
    if (bias > BIAS_TRIP) bias_ok = 1'b1;
    else if (bias < BIAS_TRIP - BIAS_HYST) bias_ok = 1'b0;

    // Replica integrator
    // The precharge leaves the two banks VREF apart and the step current
    // closes the gap. The second period runs with input and output reversed,
    // so the offset current changes sign and cancels.
    if (cal_en !== 1'b1 || bias_ok !== 1'b1 || rep_rst === 1'b1) vrep = -VREF;
    else if (rep_int === 1'b1) begin
      vrep = vrep + DT * rep_rate(code) * (1.0 + (rep_chop === 1'b1 ? -rep_offset : rep_offset));
      if (vrep > REP_MAX) vrep = REP_MAX;
    end

    // Input current with its noise
    u = (inp - inn) / 2.0;
    if (noise_pa > 0.0)
      u = u + noise_pa * 1.0e-12 * $sqrt(0.5 / DT) * $dist_normal(seed, 0, 1000000) / 1.0e6;

    // Filter
    // The biquad y'' + (w0 / Q) y' + w0^2 y = G w0^2 u, with y the output
    // current, is stepped by the trapezoidal rule. w0 is prewarped, so the
    // stepped filter keeps its pole frequency at any step size.
    w0 = 2.0 / DT * $tan(PI * f0_hz(code) * DT);
    damping = w0 / q_of(code);
    h = DT / 2.0;
    r1 = y + h * dy;
    r2 = dy - h * (w0 * w0 * y + damping * dy) + h * GAIN * w0 * w0 * (u + u_last);
    det = 1.0 + h * damping + h * h * w0 * w0;
    y_next = ((1.0 + h * damping) * r1 + h * r2) / det;
    dy = (r2 - h * w0 * w0 * r1) / det;
    y = y_next;
    u_last = u;

    // Output currents with the third-order term
    // The term acts on the filtered current, which is what the common-gate
    // devices carry, so a blocker compresses only as far as the filter passes it.
    // The limit is the output sources' bias, a design value rather than a fit.
    outp = y + a3 * y * y * y;
    if (outp > I_MAX) outp = I_MAX;
    else if (outp < -I_MAX) outp = -I_MAX;
    outn = -outp;
  end

  // Comparator
  always @(posedge cmp_clk)
    if (cal_en === 1'b1 && bias_ok === 1'b1) cmp <= #(1.0) (vrep + cmp_offset > 0.0);
    else cmp <= #(1.0) 1'b0;

endmodule

module alabq_channel #(
  parameter real GAIN       = alabq_channel_fit::GAIN,
  parameter real F0_HZ      = alabq_channel_fit::F0_HZ,
  parameter real Q          = alabq_channel_fit::Q,
  parameter real Q_SLOPE    = alabq_channel_fit::Q_SLOPE,
  parameter real TRIM_LSB   = alabq_channel_fit::TRIM_LSB,
  parameter real TRIM_CURVE = alabq_channel_fit::TRIM_CURVE,
  parameter real NOISE_PA   = alabq_channel_fit::NOISE_PA,
  parameter real A3         = alabq_channel_fit::A3,
  parameter real REP_RATE   = alabq_channel_fit::REP_RATE,
  parameter real REP_LSB    = alabq_channel_fit::REP_LSB,
  parameter real VREF       = alabq_channel_fit::VREF,
  parameter real REP_MAX    = alabq_channel_fit::REP_MAX,
  parameter real REP_OFFSET = 0.0,
  parameter real CMP_OFFSET = 0.0,
  parameter real SPREAD     = 0.0,
  parameter real DT         = 100.0e-12,
  parameter int  SEED       = 1
) (
  input  real  vdd,
  input  real  vss,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  real  vocm,
  input  logic clk,
  input  logic rst_n,
  output logic cal_done
);

  logic [3:0] trim;
  logic       cal_en, rep_rst, rep_int, rep_chop, cmp_clk, bias_ok, cmp;

  alabq_channel_analog #(
    .GAIN(GAIN), .F0_HZ(F0_HZ), .Q(Q), .Q_SLOPE(Q_SLOPE), .TRIM_LSB(TRIM_LSB), .TRIM_CURVE(TRIM_CURVE),
    .NOISE_PA(NOISE_PA), .A3(A3), .REP_RATE(REP_RATE), .REP_LSB(REP_LSB), .VREF(VREF),
    .REP_MAX(REP_MAX), .REP_OFFSET(REP_OFFSET), .CMP_OFFSET(CMP_OFFSET), .SPREAD(SPREAD), .DT(DT), .SEED(SEED)
  ) analog (
    .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vocm(vocm), .outp(outp), .outn(outn),
    .trim(trim), .cal_en(cal_en), .rep_rst(rep_rst), .rep_int(rep_int), .rep_chop(rep_chop),
    .cmp_clk(cmp_clk), .bias_ok(bias_ok), .cmp(cmp)
  );

  alabq_sar search (
    .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .cmp(cmp), .trim(trim), .cal_en(cal_en),
    .rep_rst(rep_rst), .rep_int(rep_int), .rep_chop(rep_chop), .cmp_clk(cmp_clk),
    .cal_done(cal_done)
  );

endmodule
