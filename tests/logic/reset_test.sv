// Reset test: counts output bits that are unknown after reset.
`timescale 1ns / 1ps

module reset_test;

  logic       clk62 = 1'b0;
  logic       rst_n;
  logic       fb = 1'b0;
  logic       lock_win = 1'b0;
  logic       vlo = 1'b0;
  logic       vmid = 1'b0;
  logic       vhi = 1'b0;
  logic       vgb_lo = 1'b0;
  logic       vgb_hi = 1'b0;
  logic       cmp = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [2:0] paddr = 3'd0;
  logic [7:0] pwdata = 8'd0;

  logic [3:0] band;
  logic [3:0] itail;
  logic [4:0] track;
  logic       track_set;
  logic       hold_vctrl;
  logic       hold_vgb;
  logic       en;
  logic [5:0] duty_code;
  logic       chop;
  logic       locked;
  logic       cal_fail;
  logic [7:0] prdata;
  logic       pready;
  logic       pslverr;

  antclk_logic dut (.*);

  logic [34:0] outputs;
  logic [34:0] unknown;
  int          checks = 0;
  int          seed = 7;
  bit          clocks_on = 1'b0;

  assign outputs = {band, itail, track, track_set, hold_vctrl, hold_vgb, en, duty_code, chop, locked, cal_fail,
                    prdata, pready, pslverr};

  task automatic check_outputs();
    for (int i = 0; i < 35; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    checks++;
  endtask

  // clocks once started: CLK62 and FB at 125 MHz, FB's falling edge away from CLK62's rising edge
  always #8 if (clocks_on) clk62 = !clk62;
  always #4 if (clocks_on) fb = !fb;

  // monitor inputs change just after the clock, as the clocked comparators do
  always @(posedge clk62) begin
    #1;
    vgb_hi <= $random(seed) & 1;
    vgb_lo <= $random(seed) & 1;
    vmid   <= $random(seed) & 1;
    vlo    <= $random(seed) & 1;
    vhi    <= $random(seed) & 1;
    cmp    <= $random(seed) & 1;
    lock_win <= $random(seed) & 1;
  end

  initial begin
    unknown = '0;
    rst_n = 1'b0;

    // reset with no clock
    #20 check_outputs();

    // reset with clocks
    clocks_on = 1'b1;
    repeat (8) @(negedge clk62) check_outputs();

    // after release
    rst_n = 1'b1;
    repeat (400) @(negedge clk62) check_outputs();

    // reset again in mid-sequence
    rst_n = 1'b0;
    #3 check_outputs();
    repeat (4) @(negedge clk62) check_outputs();
    rst_n = 1'b1;
    repeat (100) @(negedge clk62) check_outputs();

    for (int i = 0; i < 35; i++)
      if (unknown[i]) $display("unknown output bit %0d", i);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
