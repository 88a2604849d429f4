* divider count over the bank span
.include spice/divider.spice

.param fin=4e9
.param tstart=12n
.param cycles=4
.param tstop={tstart + (cycles + 1.5) * 32 / fin}

* supply ramp, no reset anywhere in the chain
VDD vdd 0 pwl(0 0 1n {vdd})

* tank drive, 0.55 V peak a side around the supply
* 300 ohm is about half the tank's 553 ohm differential Rp at resonance
VTP vdd tankp sin(0 0.55 {fin})
VTN vdd tankn sin(0 -0.55 {fin})
RTP tankp inp 300
RTN tankn inn 300

* bias currents from the bias block
IB4 vdd ib4 20u
IB2 vdd ib2 20u
IBC vdd ibc 20u
CB4 ib4 0 50f
CB2 ib2 0 50f
CBC ibc 0 50f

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
