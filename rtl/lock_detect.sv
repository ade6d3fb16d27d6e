// Lock detector

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       up,
    input  logic       dn,
    input  logic [7:0] lock_count,
    output logic       lock,
    output logic       lost
);

  logic [7:0] clean;
  logic [1:0] outside;
  logic       clean_sample;

  assign clean_sample = !up && !dn;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean   <= '0;
      outside <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
    end else if (!active) begin
      clean   <= '0;
      outside <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
    end else begin
      lost <= 1'b0;

      // Count clean samples up to lock
      if (clean_sample) begin
        outside <= '0;
        if (!lock) begin
          // LOCK_COUNT of 0 and of 1 both take one sample
          if (clean + 1 >= lock_count) begin
            lock  <= 1'b1;
            clean <= '0;
          end else begin
            clean <= clean + 1'b1;
          end
        end

      // Drop lock on the fourth sample in a row outside the window
      end else begin
        clean <= '0;
        if (lock) begin
          if (outside == 2'd3) begin
            lock    <= 1'b0;
            lost    <= 1'b1;
            outside <= '0;
          end else begin
            outside <= outside + 1'b1;
          end
        end
      end
    end

endmodule
