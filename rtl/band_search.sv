// Band search

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,
    input  logic       start,
    input  logic       up,
    input  logic       dn,
    output logic [2:0] trial,
    output logic       trial_begin,
    output logic       done
);

  localparam logic [7:0] WAIT  = 8'd160;
  localparam logic [7:0] COUNT = 8'd64;

  logic       busy;
  logic [1:0] bit_index;
  logic [7:0] timer;
  logic [6:0] up_count;
  logic [6:0] dn_count;
  logic       counting;
  logic       deciding;
  logic [2:0] kept;

  assign counting = busy && timer >= WAIT && timer < WAIT + COUNT;
  assign deciding = busy && timer == WAIT + COUNT;

  // Clear the trial bit when the oscillator is slow
  // A tie keeps the bit, which favours the lower-frequency band.
  always_comb begin
    kept = trial;
    if (up_count > dn_count)
      kept[bit_index] = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trial       <= '0;
      trial_begin <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      bit_index   <= '0;
      timer       <= '0;
      up_count    <= '0;
      dn_count    <= '0;
    end else if (abort) begin
      trial_begin <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      timer       <= '0;
      up_count    <= '0;
      dn_count    <= '0;
    end else begin
      trial_begin <= 1'b0;
      done        <= 1'b0;

      // Begin at the top bit
      if (start) begin
        trial       <= 3'b100;
        trial_begin <= 1'b1;
        busy        <= 1'b1;
        bit_index   <= 2'd2;
        timer       <= '0;
        up_count    <= '0;
        dn_count    <= '0;

      // Decide one bit and try the next
      end else if (deciding) begin
        timer    <= '0;
        up_count <= '0;
        dn_count <= '0;
        if (bit_index == 2'd0) begin
          trial <= kept;
          busy  <= 1'b0;
          done  <= 1'b1;
        end else begin
          trial       <= kept | (3'b001 << (bit_index - 2'd1));
          trial_begin <= 1'b1;
          bit_index   <= bit_index - 2'd1;
        end

      // Wait, then count the flags
      end else if (busy) begin
        timer <= timer + 1'b1;
        if (counting) begin
          up_count <= up_count + up;
          dn_count <= dn_count + dn;
        end
      end
    end

endmodule
