// Register block, an 8-bit APB subordinate on CLK62 with no wait states.
module apb_registers (
  input  logic       clk62,
  input  logic       rst_n,

  // APB
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [2:0] paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr,

  // control
  output logic       enable,
  output logic       relock,
  output logic       track,
  output logic       restart,

  // status
  input  logic [3:0] band,
  input  logic [3:0] itail,
  input  logic [4:0] track_code,
  input  logic [5:0] duty_code,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       duty_done,
  input  logic       tail_limit,
  input  logic       drift_event,
  input  logic       loss_event,
  input  logic       ref_lost,
  input  logic [3:0] state_code
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] BAND    = 3'd1;
  localparam logic [2:0] TAIL    = 3'd2;
  localparam logic [2:0] DUTY    = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;
  localparam logic [2:0] STATE   = 3'd5;
  localparam logic [2:0] TRACK   = 3'd6;

  logic write;
  logic drift;
  logic loss;
  logic ref_lost_seen;
  logic [7:0] status;

  assign write   = psel && penable && pwrite;
  assign pready  = 1'b1;
  assign pslverr = psel && penable && (paddr > TRACK);
  assign status  = {1'b0, tail_limit, duty_done, ref_lost_seen, loss, drift, cal_fail, locked};

  // control
  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      enable  <= 1'b1;
      relock  <= 1'b1;
      track   <= 1'b1;
      restart <= 1'b0;
    end else begin
      restart <= write && (paddr == CONTROL) && pwdata[3];
      if (write && paddr == CONTROL) begin
        enable <= pwdata[0];
        relock <= pwdata[1];
        track  <= pwdata[2];
      end
    end

  // Sticky status bits clear on a written 1, and an event in the same cycle wins.
  always_ff @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      drift         <= 1'b0;
      loss          <= 1'b0;
      ref_lost_seen <= 1'b0;
    end else begin
      if (drift_event)                                   drift <= 1'b1;
      else if (write && paddr == STATUS && pwdata[2])    drift <= 1'b0;
      if (loss_event)                                    loss <= 1'b1;
      else if (write && paddr == STATUS && pwdata[3])    loss <= 1'b0;
      if (ref_lost)                                      ref_lost_seen <= 1'b1;
      else if (write && paddr == STATUS && pwdata[4])    ref_lost_seen <= 1'b0;
    end

  // read data
  always_comb
    case (paddr)
      CONTROL: prdata = {5'b0, track, relock, enable};
      BAND:    prdata = {4'b0, band};
      TAIL:    prdata = {4'b0, itail};
      DUTY:    prdata = {2'b0, duty_code};
      STATUS:  prdata = status;
      STATE:   prdata = {4'b0, state_code};
      TRACK:   prdata = {3'b0, track_code};
      default: prdata = 8'b0;
    endcase

endmodule
