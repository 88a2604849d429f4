// Duty-code calibration. Once the output is enabled, a 6-bit successive approximation on the
// duty detector's comparator runs once with CHOP low and once with CHOP high. The chopper inverts
// the comparator's input, so the bit decision flips with it, and the average of the two codes
// cancels the comparator's offset.
module duty_calibration #(
  parameter int START_CYCLES = 16,
  parameter int SETTLE_CYCLES = 8
) (
  input  logic       clk62,
  input  logic       rst_n,
  input  logic       run,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       chop,
  output logic       done
);

  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    SEARCH,
    FINISHED
  } step_t;

  step_t      step;
  logic [7:0] timer;
  logic [2:0] bit_index;
  logic [5:0] first_code;
  logic [5:0] code_average;
  logic [5:0] decided;

  assign code_average = 6'(({1'b0, first_code} + {1'b0, decided} + 7'd1) >> 1);

  // Keep the trial bit while the comparator says the duty is still above 50 % (CHOP low) or
  // below it (CHOP high).
  always_comb begin
    decided = code;
    if (!(cmp ^ chop)) decided[bit_index] = 1'b0;
  end

  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      step       <= IDLE;
      timer      <= '0;
      bit_index  <= 3'd5;
      first_code <= '0;
      code       <= 6'd32;
      chop       <= 1'b0;
      done       <= 1'b0;
    end else if (!run) begin
      step      <= IDLE;
      timer     <= '0;
      bit_index <= 3'd5;
      chop      <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (step)
        IDLE: begin
          step  <= WAIT;
          timer <= '0;
        end

        WAIT:
          if (timer == 8'(START_CYCLES - 1)) begin
            step      <= SEARCH;
            timer     <= '0;
            bit_index <= 3'd5;
            code      <= 6'b100000;
          end else begin
            timer <= timer + 8'd1;
          end

        SEARCH:
          if (timer == 8'(SETTLE_CYCLES - 1)) begin
            timer <= '0;
            if (bit_index != 3'd0) begin
              code      <= decided | (6'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end else if (!chop) begin
              first_code <= decided;
              chop       <= 1'b1;
              bit_index  <= 3'd5;
              code       <= 6'b100000;
            end else begin
              code <= code_average;
              chop <= 1'b0;
              done <= 1'b1;
              step <= FINISHED;
            end
          end else begin
            timer <= timer + 8'd1;
          end

        FINISHED: ;

        default: step <= IDLE;
      endcase
    end

endmodule
