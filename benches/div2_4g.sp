* div2_4g count at the tank's swing, into div2_2g and cml2cmos

* The bias and the next stages are not drawn yet, so they are this bench's own fixtures, read
* from their schematic netlists. Only div2_4g is a cell of this configuration.
.include build/spice/bias.spice
.include build/spice/div2_2g.spice
.include build/spice/cml2cmos.spice

.param fin=4e9
.param tstart=4n
.param cycles=8
.param tstop={tstart + (cycles + 2) * 2 / fin}

VDD vdd 0 {vdd}

* tank drive at the swing a side that the osc_start bench settles to at this corner
* (schematic: 0.548 V at ss, 0.576 V at tt, 0.610 V at ff), picked by the corner's supply
.param swing = {vdd < 1.75 ? 0.548 : (vdd > 1.85 ? 0.610 : 0.576)}
VTP vdd tankp sin(0 {swing} {fin})
VTN vdd tankn sin(0 {-swing} {fin})
RTP tankp inp 300
RTN tankn inn 300

* bias block, with the outputs that other blocks would take loaded
VEN en 0 {vdd}
XBIAS vdd 0 en ibcp ibv ibe ib4 ib2 ibc ibbuf ibdac ibdet ibmon bias
RCP ibcp 0 30k
RBV ibv 0 30k
RBE ibe 0 30k
RBUF ibbuf 0 30k
RDAC ibdac 0 30k
RDET ibdet 0 30k
RMON ibmon 0 30k

* the block and its real next stages; div8_tspc's input inverter is its gates alone
X4G vdd 0 inp inn d4p d4n ib4 div2_4g
X2G vdd 0 d4p d4n d2p d2n ib2 div2_2g
* route to div2_2g, 25 um of m2 as in the divider level
CW4P d4p 0 5f
CW4N d4n 0 5f
XC2C vdd 0 d2p d2n ck ibc cml2cmos
CCK ck 0 2f
BOUT out 0 v=v(d4p)-v(d4n)

.tran 2p {tstop} 0 {0.02 / fin}

* The window opens and closes on rising crossings of the differential output, so it holds
* whole output periods. A stopped output fails the edges and so the count.
.meas tran t_open when v(out)=0 rise=1 td={tstart}
.meas tran t_close when v(out)=0 rise={cycles + 1} td={tstart}
.meas tran input_cycles param='nint((t_close - t_open) * fin)'
.meas tran count_error param='abs(input_cycles - 2 * cycles)'

.end
