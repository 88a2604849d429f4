// Tail current code. The walk climbs from the lowest code, one short dwell a code while VGB reads
// above its window. VGB lags the code there, so once it reads below VGB_HI the walk steps back down
// with a settling wait on each code until VGB reads above VGB_HI again, then takes the code above,
// which must settle no lower than VGB_LO or is given back. After lock the tracker moves one code
// when VGB stayed out of its window at every edge of a tracking window, skips the windows that the
// step takes to slew and settle, and needs several windows in a row for a reversal.
module tail_control #(
  parameter int SETTLE_CYCLES = 16,
  parameter int DWELL_CYCLES = 16,

  // Three settling times of 0.55 us: VGB took that long to 1/e in a start deck transient on the
  // lock band at ff and 125 C. The benches' settling time (107 ns at most, ff) is fitted over a
  // 532 ns run and falls short of it.
  parameter int WAIT_CYCLES = 104,

  parameter int TRACK_CYCLES = 128,

  // 6.1 us after each tracker step, over three times the 1 us slew of the tail's reference plus
  // VGB's settling.
  parameter int STEP_WAIT_WINDOWS = 3,
  parameter int REVERSE_WINDOWS = 8
) (
  input  logic       clk62,
  input  logic       rst_n,
  input  logic       hold,
  input  logic       trim,
  input  logic       track,
  input  logic       vgb_lo,
  input  logic       vgb_hi,
  output logic [3:0] itail,
  output logic       trimmed,
  output logic       limit
);

  localparam logic [3:0] TOP = 4'd15;
  localparam int STEP_WAIT_BITS = $clog2(STEP_WAIT_WINDOWS + 1);

  logic [7:0] timer;
  logic       settled;
  logic       waiting;
  logic       checking;
  logic       armed;
  logic       upper_known;
  logic       upper_low;
  logic       wait_done;
  logic       high_all;
  logic       low_all;
  logic       last_up;
  logic       last_down;
  logic [3:0] reverse_count;
  logic [STEP_WAIT_BITS-1:0] step_wait;
  logic       window_done;
  logic       want_up;
  logic       want_down;
  logic       reversal;

  assign wait_done   = (timer == 8'(WAIT_CYCLES - 1));
  assign window_done = (timer == 8'(TRACK_CYCLES - 1));
  assign want_up   = high_all && vgb_hi && (itail != TOP);
  assign want_down = low_all && vgb_lo && (itail != 4'd0);
  assign reversal  = (want_up && last_down) || (want_down && last_up);

  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      itail         <= '0;
      trimmed       <= 1'b0;
      limit         <= 1'b0;
      timer         <= '0;
      settled       <= 1'b0;
      waiting       <= 1'b0;
      checking      <= 1'b0;
      armed         <= 1'b0;
      upper_known   <= 1'b0;
      upper_low     <= 1'b0;
      high_all      <= 1'b1;
      low_all       <= 1'b1;
      last_up       <= 1'b0;
      last_down     <= 1'b0;
      reverse_count <= '0;
      step_wait     <= '0;
    end else if (hold) begin
      itail         <= '0;
      trimmed       <= 1'b0;
      limit         <= 1'b0;
      timer         <= '0;
      settled       <= 1'b0;
      waiting       <= 1'b0;
      checking      <= 1'b0;
      armed         <= 1'b0;
      upper_known   <= 1'b0;
      upper_low     <= 1'b0;
      high_all      <= 1'b1;
      low_all       <= 1'b1;
      last_up       <= 1'b0;
      last_down     <= 1'b0;
      reverse_count <= '0;
      step_wait     <= '0;

    // walk
    end else if (trim && !trimmed) begin
      if (!settled) begin
        if (timer == 8'(SETTLE_CYCLES - 1)) begin
          settled <= 1'b1;
          timer   <= '0;
        end else begin
          timer <= timer + 8'd1;
        end

      // up one code a dwell while VGB reads above its window
      end else if (!waiting) begin
        if (timer == 8'(DWELL_CYCLES - 1)) begin
          timer <= '0;
          if (vgb_hi && itail != TOP) begin
            itail <= itail + 4'd1;
          end else begin
            waiting     <= 1'b1;
            armed       <= !vgb_hi;
            upper_known <= 1'b0;
            if (!vgb_hi && itail != 4'd0) itail <= itail - 4'd1;
          end
        end else begin
          timer <= timer + 8'd1;
        end

      // Down one code a wait while VGB settles below VGB_HI. VGB starts each of these waits below
      // VGB_HI and moves toward its settled value, so one read above VGB_HI ends the wait early.
      end else if (!checking) begin
        if (vgb_hi && (armed || wait_done)) begin
          timer <= '0;
          if (itail == TOP) begin
            trimmed <= 1'b1;
            limit   <= 1'b1;
          end else if (!upper_known) begin
            itail    <= itail + 4'd1;
            checking <= 1'b1;
          end else begin
            // A code above that settled below VGB_LO is not taken.
            if (!upper_low) itail <= itail + 4'd1;
            trimmed <= 1'b1;
          end
        end else if (wait_done) begin
          timer <= '0;
          if (itail == 4'd0) begin
            trimmed <= 1'b1;
            limit   <= vgb_lo;
          end else begin
            itail       <= itail - 4'd1;
            armed       <= 1'b1;
            upper_known <= 1'b1;
            upper_low   <= vgb_lo;
          end
        end else begin
          timer <= timer + 8'd1;
        end

      // A code one above a settled read over VGB_HI must settle before it is kept, and one read
      // below VGB_LO takes it back.
      end else begin
        if (vgb_lo && itail != 4'd0) begin
          itail   <= itail - 4'd1;
          trimmed <= 1'b1;
        end else if (wait_done) begin
          timer <= '0;
          if (vgb_hi && itail != TOP) begin
            itail <= itail + 4'd1;
          end else begin
            trimmed <= 1'b1;
            limit   <= vgb_hi;
          end
        end else begin
          timer <= timer + 8'd1;
        end
      end

    // tracking after lock
    end else if (track) begin
      if (window_done) begin
        timer    <= '0;
        high_all <= 1'b1;
        low_all  <= 1'b1;
        if (step_wait != '0) begin
          step_wait <= step_wait - 1'b1;
        end else if (reversal && reverse_count != 4'(REVERSE_WINDOWS - 1)) begin
          reverse_count <= reverse_count + 4'd1;
        end else if (want_up || want_down) begin
          itail         <= want_up ? itail + 4'd1 : itail - 4'd1;
          last_up       <= want_up;
          last_down     <= want_down;
          reverse_count <= '0;
          step_wait     <= STEP_WAIT_BITS'(STEP_WAIT_WINDOWS);
        end else begin
          reverse_count <= '0;
        end
        if (step_wait == '0)
          limit <= (high_all && vgb_hi && itail == TOP) || (low_all && vgb_lo && itail == 4'd0);
      end else begin
        timer    <= timer + 8'd1;
        high_all <= high_all && vgb_hi;
        low_all  <= low_all && vgb_lo;
      end

    end else begin
      timer    <= '0;
      high_all <= 1'b1;
      low_all  <= 1'b1;
    end

endmodule
