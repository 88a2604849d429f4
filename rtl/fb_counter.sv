// FB clock domain of the lock detector. A Gray counter advances on every falling edge of FB,
// half a period away from the REF-aligned rising edge, so that CLK62 never samples it as it
// changes at lock. The same domain watches a heartbeat that toggles on every CLK62 edge and
// flags the reference as lost when it stops, because the CLK62 domain cannot see its own clock die.
module fb_counter #(
  parameter int MISSING_LIMIT = 11,
  parameter int RETURN_BEATS = 8
) (
  input  logic       fb,
  input  logic       rst_n,
  input  logic       heartbeat,
  output logic [7:0] gray,
  output logic       ref_lost
);

  logic [1:0] reset_sync;
  logic       fb_rst_n;
  logic [7:0] count;
  logic [7:0] count_next;
  logic [2:0] beat;
  logic       beat_seen;
  logic [3:0] missing;
  logic [3:0] beats;

  // reset release on FB
  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign fb_rst_n = reset_sync[1];

  // Gray counter
  assign count_next = count + 8'd1;

  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

  // reference watchdog
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) beat <= '0;
    else           beat <= {beat[1:0], heartbeat};

  assign beat_seen = beat[2] ^ beat[1];

  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n)                         missing <= '0;
    else if (beat_seen)                    missing <= '0;
    else if (missing != 4'(MISSING_LIMIT)) missing <= missing + 4'd1;

  // Hold the flag for several beats after the reference returns, so that the CLK62 domain
  // samples it through its synchroniser and treats the gap as a loss of lock.
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_lost <= 1'b0;
      beats    <= '0;
    end else if (!ref_lost) begin
      beats <= '0;
      if (missing == 4'(MISSING_LIMIT)) ref_lost <= 1'b1;
    end else if (beat_seen) begin
      if (beats == 4'(RETURN_BEATS - 1)) ref_lost <= 1'b0;
      beats <= beats + 4'd1;
    end

endmodule
