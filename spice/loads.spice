* oscillator with its next stages, for the benches that need no FB
* The tank sees the same inputs as in clock_path, but the divider stops after cml2cmos and the
* buffer drives 200 fF a side without the detector, which saves about a third of each 5 ps step.

.subckt tank_loads VDD VSS TP TN EN D5 D4 D3 D2 D1 D0 IB_DIV4 IB_DIV2 IB_C2C IB_BUF IB_DAC

* divider's first stages
X4G VDD VSS TP TN D4P D4N IB_DIV4 div2_4g
X2G VDD VSS D4P D4N D2P D2N IB_DIV2 div2_2g
XC2C VDD VSS D2P D2N CK IB_C2C cml2cmos

* output buffer
* The DAC stays on the offset nodes because its sink current sets the predriver's common mode.
Xbuf VDD VSS TP TN OUTP OUTN EN OFSP OFSN IB_BUF cml_buf
Xdac VDD VSS D5 D4 D3 D2 D1 D0 OFSP OFSN EN IB_DAC dcc_dac

* div8_tspc's input inverter, gates only
Cl_ck CK VSS 2f

* output load
Cl_outp OUTP VSS 200f
Cl_outn OUTN VSS 200f

* wire loads, as in the divider and output levels (div2_4g's own are in its extraction)
Cw_d2p D2P VSS 5f
Cw_d2n D2N VSS 5f
Cw_ck CK VSS 3f
Cw_inp TP VSS 4f
Cw_inn TN VSS 4f
Cw_ofsp OFSP VSS 5f
Cw_ofsn OFSN VSS 5f
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
* route from div2_4g to div2_2g, which div2_4g's extraction leaves out
Cw_d4p D4P VSS 5f
Cw_d4n D4N VSS 5f
.ends tank_loads

.subckt loaded_vco VDD VSS VCTRL BAND3 BAND2 BAND1 BAND0 ITAIL3 ITAIL2 ITAIL1 ITAIL0 HOLD_VGB CLK62
+ VGB_LO VGB_HI EN D5 D4 D3 D2 D1 D0 ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac
+ TRACK4 TRACK3 TRACK2 TRACK1 TRACK0 TRACK_SET

xvco VDD VSS TP TN VCTRL BAND3 BAND2 BAND1 BAND0 ITAIL3 ITAIL2 ITAIL1 ITAIL0 HOLD_VGB CLK62
+ VGB_LO VGB_HI ib_vco ib_env TRACK4 TRACK3 TRACK2 TRACK1 TRACK0 TRACK_SET vco
xloads VDD VSS TP TN EN D5 D4 D3 D2 D1 D0 ib_div4 ib_div2 ib_c2c ib_buf ib_dac tank_loads

* wire loads
Cw_tp TP VSS 5f
Cw_tn TN VSS 5f
.ends loaded_vco
