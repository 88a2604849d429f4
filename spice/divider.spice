* antclk feedback divider, divide by 32

.subckt divider VDD VSS INP INN FB IB_DIV4 IB_DIV2 IB_C2C
X4G VDD VSS INP INN D4P D4N IB_DIV4 div2_4g
X2G VDD VSS D4P D4N D2P D2N IB_DIV2 div2_2g
XC2C VDD VSS D2P D2N CK IB_C2C cml2cmos
XTSPC VDD VSS CK FB div8_tspc

* wire loads, 25 um of M2 at 0.2 fF/um
* div2_4g's output wires are in its extraction, so D4P and D4N carry no estimate here
Cw_d2p D2P VSS 5f
Cw_d2n D2N VSS 5f

* wire load, 15 um
Cw_ck CK VSS 3f
.ends
