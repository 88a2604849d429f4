// Start-up and calibration sequencer. After reset it releases VGB, waits for the tail walk and
// searches BAND by successive approximation on VMID, with VCTRL re-held at 0.9 V before each
// trial, then tries the neighbour across VMID. It keeps the search's result when its VCTRL sits
// between VLO and VHI, else the neighbour, else stops with CAL_FAIL. Once a lock window is clean
// it enables the output for duty calibration, and loss of lock turns the output off and, when
// allowed, walks the tail again from its lowest code and searches anew, with VGB left running.
module sequencer #(
  parameter int RESET_CYCLES = 32,
  parameter int HOLD_CYCLES = 8,
  parameter int TRIAL_CYCLES = 102,
  parameter int LOCK_WINDOWS = 32
) (
  input  logic       clk62,
  input  logic       rst_n,

  // control
  input  logic       enable,
  input  logic       relock,
  input  logic       restart,

  // monitors
  input  logic       vlo,
  input  logic       vmid,
  input  logic       vhi,
  input  logic       trimmed,
  input  logic       duty_done,

  // lock detector
  input  logic       window_end,
  input  logic       window_clean,
  input  logic       window_lost,
  input  logic       ref_lost,
  output logic       detector_restart,

  // controls and status
  output logic [3:0] band,
  output logic       hold_vctrl,
  output logic       hold_vgb,
  output logic       tail_hold,
  output logic       tail_trim,
  output logic       running,
  output logic       locked,
  output logic       cal_fail,
  output logic       loss_event,
  output logic [3:0] state_code
);

  typedef enum logic [3:0] {
    RESET      = 4'd0,
    START      = 4'd1,
    TRIAL_HOLD = 4'd2,
    TRIAL      = 4'd3,
    LOCK_HOLD  = 4'd4,
    LOCK_WAIT  = 4'd5,
    OUTPUT     = 4'd6,
    RUN        = 4'd7,
    FAIL       = 4'd8,
    STOPPED    = 4'd9,
    REWALK     = 4'd10
  } state_t;

  state_t     state;
  logic [7:0] timer;
  logic [2:0] trial_index;
  logic [3:0] last_band;
  logic       last_in_window;
  logic       last_slow;
  logic       keep_last;
  logic [5:0] lock_windows;
  logic       in_window;
  logic [3:0] trial_bit;
  logic [3:0] kept_band;
  logic       lost;

  assign trial_bit  = 4'b1000 >> trial_index;
  assign kept_band  = vmid ? (band & ~trial_bit) : band;
  assign lost       = (window_end && window_lost) || ref_lost;
  assign state_code = state;
  assign in_window  = vlo && !vhi;

  // The search's own result is the band of the pair whose VCTRL settles below VMID. It is kept
  // first, so when the fourth trial read VCTRL below VMID its band wins over the fifth.
  assign keep_last = (trial_index == 3'd4) && last_in_window && !last_slow;

  assign tail_hold  = (state == RESET) || (state == REWALK);
  assign tail_trim  = (state == START);
  assign running    = (state == OUTPUT) || (state == RUN);

  // Analog controls come straight from flops, so that a state change cannot glitch them.
  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      hold_vctrl <= 1'b1;
      hold_vgb   <= 1'b1;
      locked     <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      hold_vctrl <= (state == RESET) || (state == REWALK) || (state == START) ||
                    (state == TRIAL_HOLD) || (state == LOCK_HOLD) || (state == FAIL);
      hold_vgb   <= (state == RESET);
      locked     <= running;
      cal_fail   <= (state == FAIL);
    end

  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      state             <= RESET;
      timer             <= '0;
      trial_index       <= '0;
      band              <= 4'b1000;
      last_band         <= '0;
      last_in_window    <= 1'b0;
      last_slow         <= 1'b0;
      lock_windows      <= '0;
      detector_restart  <= 1'b0;
      loss_event        <= 1'b0;
    end else begin
      detector_restart <= 1'b0;
      loss_event       <= 1'b0;

      if (!enable) begin
        state <= RESET;
        timer <= '0;
        band  <= 4'b1000;

      // new walk and search with VGB left running
      end else if (restart && state != RESET && state != START) begin
        state <= REWALK;
        timer <= '0;
        band  <= 4'b1000;

      end else begin
        case (state)
          RESET:
            if (timer == 8'(RESET_CYCLES - 1)) begin
              state <= START;
              timer <= '0;
            end else begin
              timer <= timer + 8'd1;
            end

          // one cycle to take the tail back to its lowest code
          REWALK:
            state <= START;

          // VCTRL is held through the walk, at least 2.2 us, so C1 has followed the hold through
          // R (R C1 about 0.5 us) when the first trial starts, even after a loss at a rail.
          START:
            if (trimmed) begin
              state       <= TRIAL_HOLD;
              timer       <= '0;
              trial_index <= '0;
              band        <= 4'b1000;
            end

          TRIAL_HOLD:
            if (timer == 8'(HOLD_CYCLES - 1)) begin
              state <= TRIAL;
              timer <= '0;
            end else begin
              timer <= timer + 8'd1;
            end

          // Each trial lasts 1.6 us of closed loop plus two cycles, because the monitors reach
          // the decision two CLK62 cycles late (the clocked comparator and the input register).
          TRIAL:
            if (timer == 8'(TRIAL_CYCLES - 1)) begin
              timer <= '0;
              if (trial_index < 3'd3) begin
                band        <= kept_band | (trial_bit >> 1);
                trial_index <= trial_index + 3'd1;
                state       <= TRIAL_HOLD;
              end else if (trial_index == 3'd3 && (vmid || band != 4'd15)) begin
                // The fifth trial goes to the other side of VMID. Band 1111 with VCTRL below
                // VMID has no neighbour there, so the fourth trial decides alone.
                last_band      <= band;
                last_in_window <= in_window;
                last_slow      <= vmid;
                band           <= vmid ? band - 4'd1 : band + 4'd1;
                trial_index    <= 3'd4;
                state          <= TRIAL_HOLD;
              end else if (in_window && !keep_last) begin
                state            <= LOCK_WAIT;
                detector_restart <= 1'b1;
                lock_windows     <= '0;
              end else if (last_in_window && trial_index == 3'd4) begin
                band  <= last_band;
                state <= LOCK_HOLD;
              end else begin
                state <= FAIL;
              end
            end else begin
              timer <= timer + 8'd1;
            end

          // lock
          LOCK_HOLD:
            if (timer == 8'(HOLD_CYCLES - 1)) begin
              state            <= LOCK_WAIT;
              timer            <= '0;
              detector_restart <= 1'b1;
              lock_windows     <= '0;
            end else begin
              timer <= timer + 8'd1;
            end

          LOCK_WAIT:
            if (window_end && window_clean) begin
              state <= OUTPUT;
            end else if (window_end) begin
              if (lock_windows == 6'(LOCK_WINDOWS - 1)) begin
                loss_event <= 1'b1;
                state      <= STOPPED;
                if (relock) state <= REWALK;
                band       <= 4'b1000;
              end
              lock_windows <= lock_windows + 6'd1;
            end

          // output on, loss of lock watched
          OUTPUT, RUN: begin
            if (lost) begin
              loss_event <= 1'b1;
              state      <= STOPPED;
              if (relock) state <= REWALK;
              timer      <= '0;
              band       <= 4'b1000;
            end else if (state == OUTPUT && duty_done) begin
              state <= RUN;
            end
          end

          FAIL, STOPPED: ;

          default: state <= RESET;
        endcase
      end
    end

endmodule
