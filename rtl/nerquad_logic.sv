// Nerquad calibration logic

module nerquad_logic (
    input  logic       clk_cfg,
    input  logic       rst_n,
    input  logic       ref_ok,
    input  logic       up_late,
    input  logic       dn_late,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic       cal,
    output logic       pfd_clear,
    output logic [2:0] band,
    output logic       lock
);

  logic reset_n;
  logic reference_n;
  logic reference_lost;
  logic up;
  logic dn;

  logic       enable;
  logic       restart;
  logic       auto_recal;
  logic       manual_band;
  logic [2:0] manual_code;
  logic [7:0] lock_count;

  logic held;
  logic lost;
  logic lol;
  logic cal_done;
  logic cal_fail;

  // Synchronise the reset
  reset_sync system_reset (
      .clk   (clk_cfg),
      .arst_n(rst_n),
      .srst_n(reset_n)
  );

  // The clock stops with the reference, so a low ref_ok is caught
  // asynchronously here and acted on once the clock is back.
  reset_sync reference_reset (
      .clk   (clk_cfg),
      .arst_n(rst_n && ref_ok),
      .srst_n(reference_n)
  );

  assign reference_lost = !reference_n;

  // Synchronise the lock-window flags
  sync_flag up_sync (
      .clk  (clk_cfg),
      .rst_n(reset_n),
      .d    (up_late),
      .q    (up)
  );

  sync_flag dn_sync (
      .clk  (clk_cfg),
      .rst_n(reset_n),
      .d    (dn_late),
      .q    (dn)
  );

  registers registers (
      .clk        (clk_cfg),
      .rst_n      (reset_n),
      .addr       (reg_addr),
      .wdata      (reg_wdata),
      .we         (reg_we),
      .rdata      (reg_rdata),
      .ref_ok     (ref_ok),
      .held       (held),
      .lock       (lock),
      .lol_set    (lost),
      .cal_done   (cal_done),
      .cal_fail   (cal_fail),
      .band       (band),
      .lol        (lol),
      .enable     (enable),
      .restart    (restart),
      .auto_recal (auto_recal),
      .manual_band(manual_band),
      .manual_code(manual_code),
      .lock_count (lock_count)
  );

  sequencer sequencer (
      .clk        (clk_cfg),
      .rst_n      (reset_n),
      .restart    (restart || reference_lost),
      .enable     (enable),
      .auto_recal (auto_recal),
      .manual_band(manual_band),
      .manual_code(manual_code),
      .lock_count (lock_count),
      .up         (up),
      .dn         (dn),
      .cal        (cal),
      .pfd_clear  (pfd_clear),
      .band       (band),
      .lock       (held),
      .lost       (lost),
      .cal_done   (cal_done),
      .cal_fail   (cal_fail)
  );

  // Register the analog enable
  always_ff @(posedge clk_cfg or negedge reset_n)
    if (!reset_n) en <= 1'b0;
    else          en <= enable;

  assign lock = held && ref_ok && !reference_lost;

endmodule
