// Tail current code. At start-up the code climbs from its lowest value, one code a dwell, until
// VGB is no longer above its window, and steps back once if it overshoots below it. After lock
// the tracker moves one code when VGB stayed out of its window at every edge of a tracking
// window, and a reversal needs that over several windows in a row, so that a window narrower
// than one code cannot make it toggle.
module tail_control #(
  parameter int SETTLE_CYCLES = 16,
  parameter int DWELL_CYCLES = 16,
  parameter int TRACK_CYCLES = 128,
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

  logic [7:0] timer;
  logic       settled;
  logic       high_all;
  logic       low_all;
  logic       last_up;
  logic       last_down;
  logic [3:0] reverse_count;
  logic       window_done;
  logic       want_up;
  logic       want_down;
  logic       reversal;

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
      high_all      <= 1'b1;
      low_all       <= 1'b1;
      last_up       <= 1'b0;
      last_down     <= 1'b0;
      reverse_count <= '0;
    end else if (hold) begin
      itail         <= '0;
      trimmed       <= 1'b0;
      limit         <= 1'b0;
      timer         <= '0;
      settled       <= 1'b0;
      high_all      <= 1'b1;
      low_all       <= 1'b1;
      last_up       <= 1'b0;
      last_down     <= 1'b0;
      reverse_count <= '0;

    // start-up trim
    end else if (trim && !trimmed) begin
      if (!settled) begin
        if (timer == 8'(SETTLE_CYCLES - 1)) begin
          settled <= 1'b1;
          timer   <= '0;
        end else begin
          timer <= timer + 8'd1;
        end
      end else if (timer == 8'(DWELL_CYCLES - 1)) begin
        timer <= '0;
        if (vgb_hi && itail != TOP) begin
          itail <= itail + 4'd1;
        end else begin
          // A code that overshoots below the window is taken back one step.
          if (vgb_lo && itail != 4'd0) itail <= itail - 4'd1;
          trimmed <= 1'b1;
          limit   <= vgb_hi || (vgb_lo && itail == 4'd0);
        end
      end else begin
        timer <= timer + 8'd1;
      end

    // tracking after lock
    end else if (track) begin
      if (window_done) begin
        timer    <= '0;
        high_all <= 1'b1;
        low_all  <= 1'b1;
        if (reversal && reverse_count != 4'(REVERSE_WINDOWS - 1)) begin
          reverse_count <= reverse_count + 4'd1;
        end else if (want_up || want_down) begin
          itail         <= want_up ? itail + 4'd1 : itail - 4'd1;
          last_up       <= want_up;
          last_down     <= want_down;
          reverse_count <= '0;
        end else begin
          reverse_count <= '0;
        end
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
