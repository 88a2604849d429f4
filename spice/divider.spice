* antclk feedback divider, divide by 32

.subckt divider VDD VSS INP INN FB IB_DIV4 IB_DIV2 IB_C2C
X4G VDD VSS INP INN D4P D4N IB_DIV4 div2_4g
X2G VDD VSS D4P D4N D2P D2N IB_DIV2 div2_2g
XC2C VDD VSS D2P D2N CK IB_C2C cml2cmos
XTSPC VDD VSS CK FB div8_tspc

* wire loads, 25 um of M2 at 0.2 fF/um
Cw_d2p D2P VSS 5f
Cw_d2n D2N VSS 5f
* route from div2_4g to div2_2g, which div2_4g's extraction leaves out
Cw_d4p D4P VSS 5f
Cw_d4n D4N VSS 5f

* wire load, 15 um
Cw_ck CK VSS 3f
.ends
