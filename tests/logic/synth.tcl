# Synthesis check of the logic on the kit's sky130hd cells: yosys -c tests/logic/synth.tcl
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly*}

read_liberty -lib $lib
read_slang {*}[lsort [glob rtl/*.sv]] --top antclk_logic
synth -top antclk_logic -flatten
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean
check -assert
stat -liberty $lib
