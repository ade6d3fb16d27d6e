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

  localparam logic [7:0] FEWEST = 8'd4;

  logic [7:0] clean;
  logic [1:0] outside;
  logic [7:0] needed;
  logic       clean_sample;

  assign clean_sample = !up && !dn;

  // Counts below four could declare lock while vctrl still rings from the
  // loop's first correction, so lock takes at least as many clean samples
  // as a loss takes outside ones.
  assign needed = lock_count < FEWEST ? FEWEST : lock_count;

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
          if (clean + 1 >= needed) begin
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
