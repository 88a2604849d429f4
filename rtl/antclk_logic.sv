// PLL control logic on CLK62. The sequencer walks the tail, searches the band and waits for lock,
// then the duty calibration runs with the output on, the tail tracker follows VGB and TRACK
// follows VCTRL. CONTROL.TRACK stops TRACK alone, because the tail tracker keeps the pair inside
// its window as the temperature moves. Loss of lock comes from the FB count and LOCK_WIN in the
// lock detector, and a stopped reference gates EN from the FB domain directly, because CLK62
// stops with it.
module antclk_logic (
  input  logic       clk62,
  input  logic       rst_n,
  input  logic       fb,

  // monitors
  input  logic       lock_win,
  input  logic       vlo,
  input  logic       vmid,
  input  logic       vhi,
  input  logic       vgb_lo,
  input  logic       vgb_hi,
  input  logic       cmp,

  // analog controls
  output logic [3:0] band,
  output logic [3:0] itail,
  output logic [4:0] track,
  output logic       track_set,
  output logic       hold_vctrl,
  output logic       hold_vgb,
  output logic       en,
  output logic [5:0] duty_code,
  output logic       chop,
  output logic       locked,
  output logic       cal_fail,

  // APB
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [2:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr
);

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       heartbeat;
  logic       lock_win_q;
  logic       vlo_q;
  logic       vmid_q;
  logic       vhi_q;
  logic       vgb_lo_q;
  logic       vgb_hi_q;
  logic       cmp_q;

  logic [7:0] fb_gray;
  logic       ref_lost_fb;
  logic       ref_lost;
  logic       detector_restart;
  logic       window_end;
  logic       window_clean;
  logic       window_lost;

  logic       enable;
  logic       relock;
  logic       tracking;
  logic       restart;
  logic       tail_hold;
  logic       tail_trim;
  logic       trimmed;
  logic       tail_limit;
  logic       running;
  logic       locked_q;
  logic       status_locked;
  logic       duty_done;
  logic       drift_event;
  logic       loss_event;
  logic [3:0] state_code;

  // reset release on CLK62
  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // heartbeat and monitor inputs
  always_ff @(posedge clk62 or negedge reset_n)
    if (!reset_n) begin
      heartbeat  <= 1'b0;
      lock_win_q <= 1'b0;
      vlo_q      <= 1'b0;
      vmid_q     <= 1'b0;
      vhi_q      <= 1'b0;
      vgb_lo_q   <= 1'b0;
      vgb_hi_q   <= 1'b0;
      cmp_q      <= 1'b0;
    end else begin
      heartbeat  <= !heartbeat;
      lock_win_q <= lock_win;
      vlo_q      <= vlo;
      vmid_q     <= vmid;
      vhi_q      <= vhi;
      vgb_lo_q   <= vgb_lo;
      vgb_hi_q   <= vgb_hi;
      cmp_q      <= cmp;
    end

  fb_counter fb_counter (
    .fb        (fb),
    .rst_n     (rst_n),
    .heartbeat (heartbeat),
    .gray      (fb_gray),
    .ref_lost  (ref_lost_fb)
  );

  lock_detector lock_detector (
    .clk62        (clk62),
    .rst_n        (reset_n),
    .fb_gray      (fb_gray),
    .ref_lost_fb  (ref_lost_fb),
    .lock_win     (lock_win_q),
    .restart      (detector_restart),
    .window_end   (window_end),
    .window_clean (window_clean),
    .window_lost  (window_lost),
    .ref_lost     (ref_lost)
  );

  sequencer sequencer (
    .clk62            (clk62),
    .rst_n            (reset_n),
    .enable           (enable),
    .relock           (relock),
    .restart          (restart),
    .vlo              (vlo_q),
    .vmid             (vmid_q),
    .vhi              (vhi_q),
    .trimmed          (trimmed),
    .duty_done        (duty_done),
    .window_end       (window_end),
    .window_clean     (window_clean),
    .window_lost      (window_lost),
    .ref_lost         (ref_lost),
    .detector_restart (detector_restart),
    .band             (band),
    .hold_vctrl       (hold_vctrl),
    .hold_vgb         (hold_vgb),
    .tail_hold        (tail_hold),
    .tail_trim        (tail_trim),
    .running          (running),
    .locked           (locked_q),
    .cal_fail         (cal_fail),
    .loss_event       (loss_event),
    .state_code       (state_code)
  );

  tail_control tail_control (
    .clk62   (clk62),
    .rst_n   (reset_n),
    .hold    (tail_hold),
    .trim    (tail_trim),
    .track   (running),
    .vgb_lo  (vgb_lo_q),
    .vgb_hi  (vgb_hi_q),
    .itail   (itail),
    .trimmed (trimmed),
    .limit   (tail_limit)
  );

  track_control track_control (
    .clk62       (clk62),
    .rst_n       (reset_n),
    .run         (running),
    .enable      (tracking),
    .vlo         (vlo_q),
    .vhi         (vhi_q),
    .code        (track),
    .track_set   (track_set),
    .drift_event (drift_event)
  );

  duty_calibration duty_calibration (
    .clk62 (clk62),
    .rst_n (reset_n),
    .run   (running),
    .cmp   (cmp_q),
    .code  (duty_code),
    .chop  (chop),
    .done  (duty_done)
  );

  apb_registers apb_registers (
    .clk62       (clk62),
    .rst_n       (reset_n),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr),
    .enable      (enable),
    .relock      (relock),
    .track       (tracking),
    .restart     (restart),
    .band        (band),
    .itail       (itail),
    .track_code  (track),
    .duty_code   (duty_code),
    .locked      (status_locked),
    .cal_fail    (cal_fail),
    .duty_done   (duty_done),
    .tail_limit  (tail_limit),
    .drift_event (drift_event),
    .loss_event  (loss_event),
    .ref_lost    (ref_lost),
    .state_code  (state_code)
  );

  // Gate the output from the FB domain as well, since a lost reference stops the sequencer.
  assign en     = locked_q && !ref_lost_fb;
  assign locked = locked_q && !ref_lost_fb;

  // STATUS reads the lost flag after its synchroniser, since the bus samples it on CLK62.
  assign status_locked = locked_q && !ref_lost;

endmodule
