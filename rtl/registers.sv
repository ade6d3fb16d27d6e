// Register block

module registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       ref_ok,
    input  logic       held,
    input  logic       lock,
    input  logic       lol_set,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic [2:0] band,
    output logic       lol,
    output logic       enable,
    output logic       restart,
    output logic       auto_recal,
    output logic       manual_band,
    output logic [2:0] manual_code,
    output logic [7:0] lock_count
);

  localparam logic [3:0] CTRL       = 4'h0;
  localparam logic [3:0] BAND       = 4'h1;
  localparam logic [3:0] STATUS     = 4'h2;
  localparam logic [3:0] LOCK_COUNT = 4'h3;
  localparam logic [3:0] DCC        = 4'h4;

  logic       lol_lock;
  logic       lol_clear;
  logic       ref_loss;
  logic       ref_seen;
  logic [7:0] dcc;

  assign lol_clear = we && addr == STATUS && wdata[1];

  // Decode writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      restart     <= 1'b0;
      auto_recal  <= 1'b0;
      manual_band <= 1'b0;
      manual_code <= '0;
      lock_count  <= 8'd64;
      dcc         <= '0;
      lol_lock    <= 1'b0;
      ref_seen    <= 1'b0;
    end else begin
      restart <= we && addr == CTRL && wdata[1];

      if (we && addr == CTRL) begin
        enable      <= wdata[0];
        auto_recal  <= wdata[2];
        manual_band <= wdata[3];
      end
      if (we && addr == BAND)
        manual_code <= wdata[2:0];
      if (we && addr == LOCK_COUNT)
        lock_count <= wdata;
      if (we && addr == DCC)
        dcc <= wdata;

      // A new loss wins over a clear in the same cycle
      if (lol_set)
        lol_lock <= 1'b1;
      else if (lol_clear)
        lol_lock <= 1'b0;
      if (lol_clear)
        ref_seen <= ref_loss;
    end

  // Toggle on each reference loss while locked
  // clk_cfg stops with the reference at least 29 ns before ref_ok falls, so
  // held is steady at this edge and ref_loss is steady whenever clk_cfg
  // runs, which makes its paths to the clk_cfg flops false paths.
  always_ff @(negedge ref_ok or negedge rst_n)
    if (!rst_n) ref_loss <= 1'b0;
    else        ref_loss <= ref_loss ^ held;

  assign lol = lol_lock || ref_loss != ref_seen;

  // Return read data a cycle after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        CTRL:       rdata <= {4'b0, manual_band, auto_recal, 1'b0, enable};
        BAND:       rdata <= {5'b0, manual_code};
        STATUS:     rdata <= {1'b0, band, cal_fail, cal_done, lol, lock};
        LOCK_COUNT: rdata <= lock_count;
        DCC:        rdata <= dcc;
        default:    rdata <= '0;
      endcase

endmodule
