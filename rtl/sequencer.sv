// Calibration sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       enable,
    input  logic       auto_recal,
    input  logic       manual_band,
    input  logic [2:0] manual_code,
    input  logic [7:0] lock_count,
    input  logic       up,
    input  logic       dn,
    output logic       cal,
    output logic       pfd_clear,
    output logic [2:0] band,
    output logic       lock,
    output logic       lost,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam logic [8:0] START_CYCLES = 9'd100;
  localparam logic [8:0] PARK_CYCLES  = 9'd160;
  localparam logic [8:0] LOCK_WAIT    = 9'd192;
  localparam logic [9:0] MOST         = 10'h1FF;
  localparam logic [9:0] LEAST        = 10'h200;

  typedef enum logic [2:0] {
    IDLE,
    START,
    SEARCH,
    PARK,
    CLOSE,
    TRACK,
    LOOP,
    FAIL
  } state_t;

  state_t     state;
  logic [8:0] timer;
  logic [9:0] surplus;
  logic [7:0] count;
  logic [2:0] target;
  logic       retried;
  logic       settled;
  logic       timeout;
  logic       slow;

  logic       search_start;
  logic       search_abort;
  logic [2:0] search_trial;
  logic       search_begin;
  logic       search_done;

  // The flag synchronisers still hold two samples from before the loop closed
  assign settled      = state == TRACK && timer >= 9'd2 || state == LOOP;
  assign timeout      = timer >= LOCK_WAIT - 9'd1 + {1'b0, count};
  assign slow         = !surplus[9] && surplus != '0;
  assign search_start = state == START && timer == START_CYCLES - 9'd1 && !manual_band
                        && enable && !restart;
  assign search_abort = restart || !enable || (state != SEARCH && !search_start);

  band_search search (
      .clk        (clk),
      .rst_n      (rst_n),
      .abort      (search_abort),
      .start      (search_start),
      .up         (up),
      .dn         (dn),
      .trial      (search_trial),
      .trial_begin(search_begin),
      .done       (search_done)
  );

  lock_detect detector (
      .clk       (clk),
      .rst_n     (rst_n),
      .active    (settled && enable && !restart),
      .up        (up),
      .dn        (dn),
      .lock_count(count),
      .lock      (lock),
      .lost      (lost)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      surplus   <= '0;
      count     <= '0;
      target    <= '0;
      retried   <= 1'b0;
      cal       <= 1'b1;
      pfd_clear <= 1'b1;
      band      <= '0;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
    end else if (restart || !enable) begin
      state     <= IDLE;
      timer     <= '0;
      cal       <= 1'b1;
      pfd_clear <= 1'b1;
    end else begin
      timer <= timer + 1'b1;

      case (state)
        // Start bias and oscillator with the filter parked
        IDLE: begin
          state     <= START;
          timer     <= '0;
          retried   <= 1'b0;
          cal_done  <= 1'b0;
          cal_fail  <= 1'b0;
          cal       <= 1'b1;
          pfd_clear <= 1'b1;
        end

        START: begin
          cal       <= 1'b1;
          pfd_clear <= 1'b1;
          if (timer == START_CYCLES - 9'd1) begin
            timer  <= '0;
            target <= manual_code;
            if (manual_band)
              state <= PARK;
            else
              state <= SEARCH;
          end
        end

        // Follow the trials in open loop
        SEARCH: begin
          band      <= search_trial;
          pfd_clear <= search_begin;
          if (search_done) begin
            target    <= search_trial;
            pfd_clear <= 1'b1;
            state     <= CLOSE;
          end
        end

        // Move the band with the filter parked
        PARK: begin
          band      <= target;
          pfd_clear <= 1'b1;
          if (timer == PARK_CYCLES - 9'd1)
            state <= CLOSE;
        end

        // Close the loop and hold LOCK_COUNT for this wait
        CLOSE: begin
          cal       <= 1'b0;
          pfd_clear <= 1'b0;
          timer     <= '0;
          surplus   <= '0;
          count     <= lock_count;
          state     <= TRACK;
        end

        // Wait for lock, and step one band once if it does not come
        TRACK: begin
          if (settled && up && !dn && surplus != MOST)
            surplus <= surplus + 1'b1;
          else if (settled && dn && !up && surplus != LEAST)
            surplus <= surplus - 1'b1;

          if (lock) begin
            cal_done <= 1'b1;
            state    <= LOOP;
          end else if (timeout) begin
            cal       <= 1'b1;
            pfd_clear <= 1'b1;
            timer     <= '0;
            if (manual_band || retried
                || slow && band == 3'd0 || !slow && band == 3'd7) begin
              cal_done <= 1'b1;
              cal_fail <= 1'b1;
              state    <= FAIL;
            end else begin
              // A slow oscillator needs the next higher band, one code down
              target  <= slow ? band - 1'b1 : band + 1'b1;
              retried <= 1'b1;
              state   <= PARK;
            end
          end
        end

        // Hold lock, and search again after a loss if asked to
        LOOP: begin
          if (lost && auto_recal) begin
            cal       <= 1'b1;
            pfd_clear <= 1'b1;
            timer     <= '0;
            retried   <= 1'b0;
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
            state     <= START;
          end
        end

        FAIL: begin
          cal       <= 1'b1;
          pfd_clear <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
