// alabq calibration search

module alabq_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       cmp,
  output logic [3:0] trim,
  output logic       cal_en,
  output logic       rep_rst,
  output logic       rep_int,
  output logic       rep_chop,
  output logic       cmp_clk,
  output logic       cal_done
);

  logic [1:0] bias_sync;
  logic       restart_n;
  logic [4:0] settle;
  logic       settled;
  logic       searching;
  logic       start;
  logic       last;

  // Settling count
  // A 5-bit LFSR (feedback taps 4 and 1) costs fewer cells than a binary
  // counter. It starts from zero when cal_en rises and reaches 5'b11101 in
  // the 16th cycle, the only state of the first sixteen with settle[4] and
  // settle[2] high and settle[1] low. It keeps running while cal_en is high,
  // flushes back to zero once cal_en falls and is cleared by a restart.
  assign settled = settle[4] & settle[2] & ~settle[1];

  // The bit on trial is the lowest set bit, so every search step after the
  // first leaves one of trim[2:0] set. That holds the sequence going once
  // the settling count has moved on.
  assign searching = |trim[2:0];
  assign start     = cal_en & (settled | searching);
  assign last      = cmp_clk & trim[0];

  // Synchronise bias_ok
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) bias_sync <= 2'b00;
    else        bias_sync <= {bias_sync[0], bias_ok};
  end

  // Restart on a bias dropout
  // While the synchronised bias_ok is low before cal_done, the settling
  // count, the phases and the trim register are held in reset. The reset
  // comes from a falling-edge flop, so it is asserted and released half a
  // cycle away from the rising edges of the flops it clears, and the OR below
  // is sampled well after bias_sync[1] and cal_done settle. Once cal_done is
  // high the reset stays released and the code is kept.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) restart_n <= 1'b0;
    else        restart_n <= bias_sync[1] | cal_done;
  end

  // Power the replica until the last decision
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_en   <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      cal_en   <= bias_sync[1] & ~(cal_done | last);
      cal_done <= cal_done | last;
    end
  end

  // Search sequence
  always_ff @(posedge clk or negedge restart_n) begin
    if (!restart_n) begin
      settle   <= 5'b00000;
      trim     <= 4'b1000;
      rep_rst  <= 1'b1;
      rep_int  <= 1'b0;
      rep_chop <= 1'b0;
      cmp_clk  <= 1'b0;
    end else begin
      // Advance the settling count
      settle <= {settle[3:0], cal_en & (settle[4] ~^ settle[1])};

      // Step the phases: precharge, integrate, integrate reversed, hold, compare
      // rep_chop falls with rep_int, a full cycle before cmp_clk rises, so the
      // replica's switches are quiet while the comparator decides.
      rep_rst  <= cmp_clk | (rep_rst & ~start);
      rep_int  <= (rep_int | (rep_rst & start)) & ~rep_chop;
      rep_chop <= rep_int & ~rep_chop;
      cmp_clk  <= ~(rep_rst | rep_int | cmp_clk);

      // Keep or clear the bit on trial and set the next one
      if (cmp_clk) begin
        if (trim[2:0] == 3'b000) trim[3] <= cmp;
        if (trim[1:0] == 2'b00)  trim[2] <= trim[2] ? cmp : trim[3];
        if (trim[0] == 1'b0)     trim[1] <= trim[1] ? cmp : trim[2];
        trim[0] <= trim[0] ? cmp : trim[1];
      end
    end
  end

endmodule
