* antclk PLL, every analog block
* Cw_* are estimated wire loads: route length times about 0.1 fF/um of met2
* over substrate (REF and FB about 100 um each, FB and CLK62 across the core).

* loop path: bias, reference, detector, pump, filter and VCTRL monitor
* The settling run of the loop bench closes this block around a phase model
* of the oscillator and dividers, so it holds every wire load on its nets.
.subckt loop_path VDD VSS REF_IN FB VCTRL EN_BIAS HOLD_VCTRL CLK62 LOCK_WIN VLO VMID VHI
+ ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac ib_det

* bias
xbias VDD VSS EN_BIAS ib_cp ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac ib_det ib_mon bias

* reference and detector
xref VDD VSS REF_IN REF CLK62 ref_buf
xpfd VDD VSS REF FB CLK62 UP UPB DN DNB LOCK_WIN ib_cp pfd

* pump, filter, monitor
xcp VDD VSS UP UPB DN DNB VCTRL ib_cp HOLD_VCTRL cp
xfilter VCTRL VSS loop_filter
xmon VDD VSS VCTRL CLK62 VLO VMID VHI ib_mon vctrl_mon

* wire loads
Cw_ref REF VSS 10f
Cw_fb FB VSS 25f
Cw_up UP VSS 5f
Cw_upb UPB VSS 5f
Cw_dn DN VSS 5f
Cw_dnb DNB VSS 5f
Cw_vctrl VCTRL VSS 15f
Cw_clk62 CLK62 VSS 40f
Cw_ib_cp ib_cp VSS 20f
Cw_ib_vco ib_vco VSS 20f
Cw_ib_env ib_env VSS 20f
Cw_ib_div4 ib_div4 VSS 20f
Cw_ib_div2 ib_div2 VSS 20f
Cw_ib_c2c ib_c2c VSS 20f
Cw_ib_buf ib_buf VSS 20f
Cw_ib_dac ib_dac VSS 20f
Cw_ib_det ib_det VSS 20f
Cw_ib_mon ib_mon VSS 20f
.ends loop_path

* clock path: oscillator, feedback divider, output and duty corrector
* The loop bench runs it open-loop with VCTRL forced, so it holds the tank's
* wire loads and every load of the tank.
.subckt clock_path VDD VSS VCTRL BAND3 BAND2 BAND1 BAND0 ITAIL3 ITAIL2 ITAIL1 ITAIL0 HOLD_VGB CLK62
+ VGB_LO VGB_HI EN D5 D4 D3 D2 D1 D0 CHOP CMP OUTP OUTN FB
+ ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac ib_det TRACK4 TRACK3 TRACK2 TRACK1 TRACK0 TRACK_SET

* oscillator
xvco VDD VSS TP TN VCTRL BAND3 BAND2 BAND1 BAND0 ITAIL3 ITAIL2 ITAIL1 ITAIL0 HOLD_VGB CLK62
+ VGB_LO VGB_HI ib_vco ib_env TRACK4 TRACK3 TRACK2 TRACK1 TRACK0 TRACK_SET vco

* feedback divider
xdiv VDD VSS TP TN FB ib_div4 ib_div2 ib_c2c divider

* output and duty corrector
xout VDD VSS TP TN OUTP OUTN EN D5 D4 D3 D2 D1 D0 CHOP CLK62 CMP ib_buf ib_dac ib_det output

* wire loads
Cw_tp TP VSS 5f
Cw_tn TN VSS 5f
.ends clock_path

.subckt pll VDD VSS REF_IN OUTP OUTN EN_BIAS BAND3 BAND2 BAND1 BAND0 ITAIL3 ITAIL2 ITAIL1 ITAIL0
+ HOLD_VCTRL HOLD_VGB EN D5 D4 D3 D2 D1 D0 CHOP
+ CLK62 FB LOCK_WIN VLO VMID VHI VGB_LO VGB_HI CMP TRACK4 TRACK3 TRACK2 TRACK1 TRACK0 TRACK_SET

xloop VDD VSS REF_IN FB VCTRL EN_BIAS HOLD_VCTRL CLK62 LOCK_WIN VLO VMID VHI
+ ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac ib_det loop_path

xclock VDD VSS VCTRL BAND3 BAND2 BAND1 BAND0 ITAIL3 ITAIL2 ITAIL1 ITAIL0 HOLD_VGB CLK62
+ VGB_LO VGB_HI EN D5 D4 D3 D2 D1 D0 CHOP CMP OUTP OUTN FB
+ ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac ib_det TRACK4 TRACK3 TRACK2 TRACK1 TRACK0 TRACK_SET
+ clock_path
.ends pll
