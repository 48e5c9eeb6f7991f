// alabq model calibration bench

`timescale 1ns / 1ps

module alabq_model_cal_tb;

  `include "model_params.svh"

  localparam real PERIOD = 50.0;
  localparam int  TIMEOUT_CYCLES = 200;

  real  vdd = P_VDD, vss = 0.0, vocm = 1.0;
  real  inp = 0.0, inn = 0.0, outp, outn;
  logic clk = 1'b0, rst_n = 1'b0;
  logic cal_done;
  real  release_ns;
  int   cycles;

  alabq_channel #(
    .GAIN(P_GAIN), .F0_HZ(P_F0_HZ), .Q(P_Q), .Q_SLOPE(P_Q_SLOPE), .TRIM_LSB(P_TRIM_LSB),
    .TRIM_CURVE(P_TRIM_CURVE), .NOISE_PA(P_NOISE_PA), .A3(P_A3), .REP_RATE(P_REP_RATE), .REP_LSB(P_REP_LSB),
    .VREF(P_VREF), .REP_MAX(P_REP_MAX), .DT(P_DT), .SEED(P_SEED)
  ) dut (
    .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vocm(vocm),
    .clk(clk), .rst_n(rst_n), .cal_done(cal_done)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  initial begin
    // Release the reset with the supply steady, away from a clock edge
    #(1000.0 + PERIOD / 4.0);
    rst_n = 1'b1;
    release_ns = $realtime;

    // Wait for the search
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    if (cal_done !== 1'b1) begin
      $fatal(1, "model calibration: error: no cal_done within %0d cycles", TIMEOUT_CYCLES);
    end
    if ($isunknown(dut.trim)) begin
      $fatal(1, "model calibration: error: the code is unknown");
    end
    $display("cal_code = %0d", dut.trim);
    $display("cal_time_us = %.4f", ($realtime - release_ns) / 1000.0);
    $finish;
  end

endmodule
