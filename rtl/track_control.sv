// The tank's TRACK code sits at 16 with TRACK_SET high until lock and through every search, so
// the RC follows the DAC at once. Once locked, a 64-cycle window with VCTRL above VHI (or below
// VLO) at every edge moves the code one step up (or down), and the next 32 windows go unjudged
// while the RC slews the step in. A window that asks for a step past code 0 or 31 raises DRIFT.
module track_control #(
  parameter int WINDOW_CYCLES = 64,
  parameter int WAIT_WINDOWS = 32
) (
  input  logic       clk62,
  input  logic       rst_n,
  input  logic       run,
  input  logic       enable,
  input  logic       vlo,
  input  logic       vhi,
  output logic [4:0] code,
  output logic       track_set,
  output logic       drift_event
);

  localparam logic [4:0] CENTRE = 5'd16;
  localparam logic [4:0] TOP    = 5'd31;

  logic [5:0] cycle;
  logic [4:0] wait_count;
  logic       waiting;
  logic       high_all;
  logic       low_all;
  logic       want_up;
  logic       want_down;

  assign want_up   = high_all && vhi;
  assign want_down = low_all && !vlo;

  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      code        <= CENTRE;
      track_set   <= 1'b1;
      cycle       <= '0;
      wait_count  <= '0;
      waiting     <= 1'b0;
      high_all    <= 1'b1;
      low_all     <= 1'b1;
      drift_event <= 1'b0;
    end else begin
      drift_event <= 1'b0;

      // search, relock or reset
      if (!run) begin
        code       <= CENTRE;
        track_set  <= 1'b1;
        cycle      <= '0;
        wait_count <= '0;
        waiting    <= 1'b0;
        high_all   <= 1'b1;
        low_all    <= 1'b1;

      // Tracking switched off through APB holds the code where it is, since a jump back to the
      // centre would unlock the loop.
      end else if (!enable) begin
        track_set <= 1'b0;
        cycle     <= '0;
        high_all  <= 1'b1;
        low_all   <= 1'b1;

      end else if (cycle == 6'(WINDOW_CYCLES - 1)) begin
        track_set <= 1'b0;
        cycle     <= '0;
        high_all  <= 1'b1;
        low_all   <= 1'b1;
        if (waiting) begin
          if (wait_count == 5'(WAIT_WINDOWS - 1)) waiting <= 1'b0;
          wait_count <= wait_count + 5'd1;
        end else if ((want_up && code == TOP) || (want_down && code == 5'd0)) begin
          drift_event <= 1'b1;
        end else if (want_up || want_down) begin
          code       <= want_up ? code + 5'd1 : code - 5'd1;
          waiting    <= 1'b1;
          wait_count <= '0;
        end

      end else begin
        track_set <= 1'b0;
        cycle     <= cycle + 6'd1;
        high_all  <= high_all && vhi;
        low_all   <= low_all && !vlo;
      end
    end

endmodule
