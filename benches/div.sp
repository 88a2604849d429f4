* divider count over the bank span
.include spice/divider.spice

.param fin=4e9
.param tstart=12n
.param cycles=4
.param tstop={tstart + (cycles + 1.5) * 32 / fin}

* supply steady from the operating point, so the bias block starts settled; the divider has
* no reset and starts from wherever the operating point leaves it
VDD vdd 0 {vdd}

* tank drive at the swing a side that the osc_start bench settles to at this corner
* (schematic: 0.548 V at ss, 0.576 V at tt, 0.610 V at ff), picked by the corner's supply
* 300 ohm is about half the tank's 553 ohm differential Rp at resonance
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
CB4 ib4 0 20f
CB2 ib2 0 20f
CBC ibc 0 20f

XDIV vdd 0 inp inn fb ib4 ib2 ibc divider

* phase detector input
CFB fb 0 5f

.tran 2p {tstop} 0 {0.025 / fin}

* count over whole FB periods after start-up
* The window opens and closes on FB rising edges, so the input cycles inside it are an integer.
* If FB stops or never starts, the edges fail and so does count_error.
.meas tran t_open when v(fb)={vdd / 2} rise=1 td={tstart}
.meas tran t_close when v(fb)={vdd / 2} rise={cycles + 1} td={tstart}
.meas tran input_cycles param='nint((t_close - t_open) * fin)'
.meas tran count_error param='abs(cycles - input_cycles / 32)'

.end
