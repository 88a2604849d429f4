* oscillator: coil, core, bank and envelope loop

.subckt vco VDD VSS TP TN VCTRL BAND3 BAND2 BAND1 BAND0 ITAIL3 ITAIL2 ITAIL1 ITAIL0 HOLD_VGB CLK VGB_LO VGB_HI IB_VCO IB_ENV
+ TRACK4 TRACK3 TRACK2 TRACK1 TRACK0 TRACK_SET
Xcoil TP TN VDD VSS coil
Xcore VDD VSS TP TN VCTRL VGB ITAIL3 ITAIL2 ITAIL1 ITAIL0 IB_VCO TRACK_SET vco_core
Xbank VSS TP TN BAND3 BAND2 BAND1 BAND0 vco_bank
Xenv VDD VSS TP TN VGB HOLD_VGB CLK VGB_LO VGB_HI IB_ENV env_amp
Xtrack VDD VSS TP TN TRACK4 TRACK3 TRACK2 TRACK1 TRACK0 TRACK_SET vco_track

* wire loads
* tank: 120 um of 4 um top metal from coil to core, bank and detector
Cw_TP TP VSS 10f
Cw_TN TN VSS 10f
* 80 um of minimum metal
Cw_VGB VGB VSS 6f
Cw_VCTRL VCTRL VSS 6f
.ends
