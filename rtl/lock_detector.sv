// Lock and loss detector. The FB Gray count is synchronised into CLK62 and compared with the
// reference over windows of 64 reference cycles (32 CLK62 cycles), together with the LOCK_WIN
// flag at every CLK62 edge. A window is clean when the count is within 1 of 64 and LOCK_WIN was
// never set, and lost when the count is off by 2 or more or LOCK_WIN was set at every edge.
module lock_detector #(
  parameter int WINDOW_CYCLES = 32,
  parameter int REFERENCE_COUNT = 64
) (
  input  logic       clk62,
  input  logic       rst_n,
  input  logic [7:0] fb_gray,
  input  logic       ref_lost_fb,
  input  logic       lock_win,
  input  logic       restart,
  output logic       window_end,
  output logic       window_clean,
  output logic       window_lost,
  output logic       ref_lost
);

  logic [7:0] gray_meta;
  logic [7:0] gray_sync;
  logic [7:0] fb_count;
  logic [7:0] window_start;
  logic [7:0] window_count;
  logic [4:0] cycle;
  logic       lock_win_any;
  logic       lock_win_all;
  logic       lost_meta;
  logic       count_near;
  logic       count_far;

  // synchronisers
  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      lost_meta <= 1'b0;
      ref_lost  <= 1'b0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      lost_meta <= ref_lost_fb;
      ref_lost  <= lost_meta;
    end

  // Gray to binary
  always_comb
    for (int i = 0; i < 8; i++) fb_count[i] = ^(gray_sync >> i);

  // window sequence
  assign window_count = fb_count - window_start;
  assign count_near = (window_count >= 8'(REFERENCE_COUNT - 1)) && (window_count <= 8'(REFERENCE_COUNT + 1));
  assign count_far  = !count_near;

  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      cycle        <= '0;
      window_start <= '0;
      lock_win_any <= 1'b0;
      lock_win_all <= 1'b1;
      window_end   <= 1'b0;
      window_clean <= 1'b0;
      window_lost  <= 1'b0;
    end else if (restart) begin
      cycle        <= '0;
      window_start <= fb_count;
      lock_win_any <= 1'b0;
      lock_win_all <= 1'b1;
      window_end   <= 1'b0;
      window_clean <= 1'b0;
      window_lost  <= 1'b0;
    end else if (cycle == 5'(WINDOW_CYCLES - 1)) begin
      cycle        <= '0;
      window_start <= fb_count;
      lock_win_any <= 1'b0;
      lock_win_all <= 1'b1;
      window_end   <= 1'b1;
      window_clean <= count_near && !(lock_win_any || lock_win);
      window_lost  <= count_far || (lock_win_all && lock_win);
    end else begin
      cycle        <= cycle + 5'd1;
      lock_win_any <= lock_win_any || lock_win;
      lock_win_all <= lock_win_all && lock_win;
      window_end   <= 1'b0;
      window_clean <= 1'b0;
      window_lost  <= 1'b0;
    end

endmodule
