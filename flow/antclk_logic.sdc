# antclk_logic: CLK62, and FB for the lock detector's Gray counter
source /opt/signoff/sdc.tcl

set period 16.0
set fb_period 8.0

# clocks
create_clock -name clk62 -period $period [get_ports clk62]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set controls [get_ports {band[*] itail[*] track[*] track_set hold_vctrl hold_vgb en duty_code[*]
    chop locked cal_fail}]
set monitors [get_ports {lock_win vlo vmid vhi vgb_lo vgb_hi cmp}]

set outside [at_mean_arrival clk62]
set_input_delay {*}$outside -max [expr {0.4 * $period}] $apb_inputs
set_input_delay {*}$outside -min 0.0 $apb_inputs
set_output_delay {*}$outside -max [expr {0.4 * $period}] $apb_outputs
set_output_delay {*}$outside -min 0.0 $apb_outputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $controls
set_output_delay {*}$outside -min 0.0 $controls
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_input_delay {*}$outside 0.0 $monitors

# The comparators and the reset come in unclocked, and registers of CLK62 and FB take them as
# they come: half a CLK62 period bounds the way in, and no hold applies.
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports rst_n]
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from $monitors
set_false_path -hold -from [get_ports rst_n]
set_false_path -hold -from $monitors

# The RTL treats FB and CLK62 as unrelated, so no edge of one is timed against the other. The
# Gray count and the lost flag go from FB to CLK62's synchronisers, and the heartbeat back: one
# FB period bounds each, so that the Gray bits arrive within one count of each other. The same
# bound holds the lost flag's gate on the EN and LOCKED pins.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk62]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk62] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk62]
set_false_path -hold -from [get_clocks clk62] -to [get_clocks fb]
