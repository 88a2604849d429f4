# antclk

antclk is the transmit clock of a die-to-die link chiplet on SKY130 at 1.8 V. It multiplies a
125 MHz reference by 32 to a 4.000 GHz differential CML forwarded clock, with an integer-N
charge-pump PLL built around a Q-enhanced Class-C LC oscillator, and trims the output's duty
cycle for double-data-rate use.

```
REF_IN -> ref_buf --REF--> pfd --UP/DN--> cp --> loop_filter --VCTRL--> vco --TP/TN--+--> cml_buf --> OUTP/OUTN
             |               ^                        |                              |       ^ OFS
             |               +--FB-- div8_tspc <- cml2cmos <- div2_2g <- div2_4g <---+   dcc_dac   duty_det
             +--CLK62--> logic: BAND, ITAIL, TRACK, HOLD_VCTRL, HOLD_VGB, EN, duty code, CHOP
bias: bandgap current over a res_high_po resistor, 20 uA into every block
```

## Design

The oscillator is an NMOS cross pair on nfet_01v8_lvt (104 um) whose gates are AC-coupled from
the opposite drains through 28 um MIM capacitors and biased from VGB through two resistors, with
a 2.5 um bridging capacitor across the gates. The gate swing is 0.92 of the tank's. The tail
current flows through a wide nfet whose gate is VGB, under a mirror that caps it at the ITAIL
code's current (88 to 424 times the bias current). At start-up HOLD_VGB holds VGB at the supply,
so the pair has its full gain. After release the envelope amplifier lowers VGB until the peak
detector meets its reference, and the pair settles into Class-C, conducting for about a third
of each period. The logic steps ITAIL up from its lowest code until VGB sits inside the window
that VGB_LO and VGB_HI report. The coil is a pi model whose halves are coupled (k = 0.65), 2 nH
and Q 11 at 4 GHz and 27 C, with its series resistance on the kit's top metal. Tuning is a 4-bit
bank of unit MIM cells and three groups of AC-coupled MOS varactors at staggered bias. The
upper two groups are thick-oxide devices (nfet_g5v0d10v5 and the native nfet_03v3_nvt on taps
of 1.29 and 1.45 V), so their oxides stay inside the kit's limits with VCTRL at either rail. An off
cell's switch nodes follow the tank through their MIMs, so they are biased near mid-supply from
a resistor tap on the tank's centre rather than from the tank, which keeps the off switch and
its pull-downs inside the kit's 1.95 V over the whole swing. The pull-downs return to a second
tap about 90 mV above ground, because an on cell's nodes follow the tank's common mode and
would otherwise dip below ground while the switch's gate sits at VDD.

After lock a slow tracking path takes the temperature drift that one band cannot hold in the
controlled range. TRACK is a 4-bit code on four staggered pairs of thick-oxide varactors of its
own (`vco_track`), whose channels sit on a node fed by an R-2R ladder through 1.1 Mohm into 6 pF.
The RC, 5.6 to 9.6 us over the corners, filters the ladder's noise and slews each step. Before
lock a pass gate on TRACK_SET shorts the filter resistor, so the node sits at the centre code 8
through every search and relock. Once locked the logic moves TRACK one code toward VMID when
VCTRL stays outside VLO to VHI for a whole 64-cycle window, and then judges no window for 32
windows, which is more than three time constants, so the tracker never winds up. A code moves
the oscillator by about 9 MHz and the range is about +/-60 MHz about code 8 (Results).

The bridge is the technique of the reference paper (Design of Q-enhanced Class-C VCO with robust
start-up and high oscillation stability, section 3). It shunts the signal current that would
flow through the gate bias resistors, which lifts the tank's Q, and it makes a virtual ground
that filters VGB's ripple. The paper reports 2 dB of phase noise at 1 MHz from it. In our tank
the bias resistors draw little signal current to begin with, so the `bridge` bench finds only
0.005 to 0.023 dB more peak impedance and 0.03 to 0.09 dB less second harmonic (Results). What
the bridge buys here is mostly the gate swing's division and a quiet VGB, and we keep it small
for that reason.

The detector is a tri-state PFD of the project's own flip-flops (one 3 um NMOS stack from clock
to output), because the kit's flip-flops differed by up to 38 ps between UP and DN over the
mismatch samples. LOCK_WIN is set by an UP XOR DN pulse longer than a ramp of 40 uA into a MIM
(about 0.5 ns), captured and cleared by CLK62. CLK62 stops with the reference, so the detector
watches REF from the FB domain itself: two FB edges within one REF level hold both flip-flops in
reset, the pump idles and the filter keeps VCTRL until REF is back and low again. The edge
model holds its detector on the same rule. The pump's replica
amplifier holds the sink current to the source current within 0.5 % from 0.7 to 1.1 V. The kit's
standard cells that the leaves use are simulated as Magic extracts them from the kit's layout
(`make netlist` runs `signoff extract` and writes `build/spice/hd_CELL.spice`), so they carry
junction areas and wiring.

The output buffer's input stage stays biased from reset, so the tank sees the same load when EN
rises. The duty corrector's 6-bit DAC steers an offset current into the predriver's loads. The
logic calibrates it by a successive approximation on the duty detector's comparator, once with
the chopper in each state, and averages the two codes, which cancels the comparator's offset.

## Results

Every figure below comes from schematics (kit devices, junction areas, estimated wire loads), with
the drawn `div2_4g` extracted in every bench that holds it (Source says which), or from the model,
whose parameters those benches measure. They come from `.ci/run` on a clean clone of commit
73f8e1b with an empty HOME, which took 2,863 s and ended SIGNOFF OPEN. Every row with a bench was
met at every corner except `logic_bench`, and the flow rows have no bench yet. Two of the three
planted faults of the whole design were caught (the pump's replica inputs swapped fail
`static_phase`, the filter resistor's slipped decimal fails `phase_margin`); the logic's cannot
show while `logic_bench` already fails. In the same run `signoff/div2_4g.toml` ended SIGNOFF PASS,
its layout fault caught by LVS (Drawn divider).

| Row | Limit | tt | ss | ff | Worst (corner) | Source | Bench, run |
|---|---|---|---|---|---|---|---|
| lock_typical | at most 50 ps | 12.49 | - | - | 12.49 (tt) | schematic, div2_4g extracted | `loop`, CI |
| lock_corners | at most 50 ps | 12.49 | 4.71 | 19.46 | 19.46 (ff) | schematic, div2_4g extracted | `loop`, CI |
| lock_start | at least 500 ps | 600.1 | 600.1 | 600.1 | 600.1 (ss) | schematic, div2_4g extracted | `loop`, CI |
| lock_count | at most 0 cycles | 0 | 0 | 0 | 0 (tt) | schematic, div2_4g extracted | `loop`, CI |
| lock_correction | at least 10 % | 63.11 | 61.81 | 59.94 | 59.94 (ff) | schematic, div2_4g extracted | `loop`, CI |
| model_agreement | at most 20 % | 5.15 | 5.88 | 4.04 | 5.88 (ss) | model against schematic, div2_4g extracted | `loop`, CI |
| power | at most 40 mW | 22.09 | - | - | 22.09 (tt) | schematic, div2_4g extracted | `loop`, CI |
| loop_bandwidth_low | at least 1.5 MHz | 2.842 | 3.308 | 2.371 | 2.371 (ff) | model | `model`, CI |
| loop_bandwidth_high | at most 4.5 MHz | 2.842 | 3.308 | 2.371 | 3.308 (ss) | model | `model`, CI |
| phase_margin | at least 55 deg | 63.31 | 59.02 | 62.19 | 59.02 (ss) | model | `model`, CI |
| jitter | at most 1.5 ps | - | 0.604 | - | 0.604 (ss) | model, estimate | `model`, CI |
| jitter_stretch (stretch) | at most 1.2 ps | - | 0.604 | - | 0.604 (ss) | model, estimate | `model`, CI |
| lock_time | at most 20 us | 6.424 | 8.168 | 5.912 | 8.168 (ss) | model | `model`, CI |
| logic_bench | at most 0 checks | 2 | - | - | 2 (tt) | RTL | `logic`, CI |
| logic_cases | at least 6 cases | 24 | - | - | 24 (tt) | RTL | `logic`, CI |
| logic_reset | at most 0 outputs | 0 | - | - | 0 (tt) | RTL | `logic`, CI |
| flow_routed | at most 0 violations | - | - | - | - | RTL through the flow | `flow`, not built |
| flow_setup | at least 0 ns | - | - | - | - | RTL through the flow | `flow`, not built |
| flow_hold | at least 0 ns | - | - | - | - | RTL through the flow | `flow`, not built |
| tuning_low | at most 3.92 GHz | 3.634 | 3.42 | 3.849 | 3.849 (ff) | schematic | `osc`, CI |
| tuning_high | at least 4.08 GHz | 4.362 | 4.127 | 4.574 | 4.127 (ss) | schematic | `osc`, CI |
| band_overlap | at least 30 % | 186.7 | 157.1 | 225.1 | 157.1 (ss) | schematic | `osc`, CI |
| start_held | at most 50 mV | 9.16 | 5.04 | 13.55 | 13.55 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| class_c | at most 45 % | 35.9 | 44.8 | 31.64 | 44.8 (ss) | schematic, div2_4g extracted | `osc_start`, CI |
| no_squegging | at most 2 % | 0.798 | 0.73 | 1.638 | 1.638 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| bridge_impedance (stretch) | at least 0 dB | 0.011 | 0.005 | 0.024 | 0.005 (ss) | schematic | `bridge`, CI |
| bridge_distortion (stretch) | at least 0 dB | 0.048 | 0.101 | 0.045 | 0.045 (ff) | schematic | `bridge`, CI |
| oscillator_fom (stretch) | at most -172 dB | -177.4 | -170.7 | -182.4 | -170.7 (ss) | schematic, estimate | `osc_noise`, CI |
| ref_spur | at most -40 dBc | -80.3 | -91 | -85.1 | -80.3 (tt) | schematic, div2_4g extracted | `pump`, CI |
| static_phase | at most 30 ps | 2.61 | 1.68 | 7.69 | 7.69 (ff) | schematic, div2_4g extracted | `pump`, CI |
| static_phase_mismatch | at most 30 ps | 0.82 to 20.44 (20 samples) | - | - | 20.44 (tt sample 9) | schematic, div2_4g extracted | `pump`, CI |
| duty | at least 48.5 and at most 51.5 % | 49.99 | 50.16 | 49.99 | 50.16 (ss) | schematic, div2_4g extracted | `duty`, CI |
| duty_mismatch | at least 48.5 and at most 51.5 % | 49.58 to 50.58 (20 samples) | - | - | 50.58 (tt sample 17) | schematic, div2_4g extracted | `duty`, CI |
| no_glitch | at least 40 % | 45.24 | 44.11 | 46.06 | 44.11 (ss) | schematic, div2_4g extracted | `duty`, CI |
| quiet_until_lock | at most 10 mV | 3.586 | 3.337 | 2.585 | 3.586 (tt) | schematic, div2_4g extracted | `duty`, CI |
| output_swing | at least 300 mV | 424.6 | 370.9 | 440.1 | 370.9 (ss) | schematic, div2_4g extracted | `duty`, CI |
| divider_range | at most 0 cycles | 0, 0 | 0, 0 | 0, 0 | 0 (tt) | schematic, div2_4g extracted | `div`, CI |
| lock_win_fb_ahead | at least 1 | 1 | 1 | 1 | 1 (tt) | schematic, div2_4g extracted | `pump`, CI |
| lock_win_fb_behind | at least 1 | 1 | 1 | 1 | 1 (tt) | schematic, div2_4g extracted | `pump`, CI |
| lock_win_fb_near | at most 0 | 0 | 0 | 0 | 0 (tt) | schematic, div2_4g extracted | `pump`, CI |
| ref_lost_vctrl_move | at most 100 mV | 52.63 | 42.49 | 60.42 | 60.42 (ff) | schematic, div2_4g extracted | `pump`, CI |
| ref_return_charge | at least 100 fC | 186.9 | 159.2 | 215.1 | 159.2 (ss) | schematic, div2_4g extracted | `pump`, CI |
| pair_drain_gate | at most 1.95 V | 1.661 | 1.529 | 1.816 | 1.816 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| pair_drain_source | at most 1.95 V | 1.546 | 1.558 | 1.558 | 1.558 (ss) | schematic, div2_4g extracted | `osc_start`, CI |
| bank_drain_gate | at most 1.95 V | 1.773 | 1.688 | 1.845 | 1.845 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| bank_drain_source | at most 1.95 V | 1.458 | 1.332 | 1.446 | 1.458 (tt) | schematic, div2_4g extracted | `osc_start`, CI |
| varactor_oxide | at most 1.95 V | 1.409 | 1.346 | 1.474 | 1.474 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| thick_varactor_oxide | at most 3.3 V | 1.831 | 1.746 | 1.916 | 1.916 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| track_range_below | at most -56 MHz | -63.24 | -61.49 | -61.07 | -61.07 (ff) | schematic | `osc`, CI |
| track_range_above | at least 56 MHz | 62.09 | 63.31 | 59.12 | 59.12 (ff) | schematic | `osc`, CI |
| track_step | at most 10 MHz | 9.095 | 9.428 | 8.47 | 9.428 (ss) | schematic | `osc`, CI |
| track_tau | at least 5 us | 7.394 | 9.64 | 5.649 | 5.649 (ff) | schematic | `osc`, CI |

The power row binds at tt and the jitter rows at ss alone, as the specification states them. The
model bench's preset and its own search keep the same band at every corner (6, 1 and 12 at tt,
ss and ff). The mismatch rows hold 20 fixed-seed samples at tt, and `divider_range` holds two runs
a corner, at 3.4 and 4.6 GHz. `lock_win_fb_*`, `pair_*`, `varactor_oxide`,
`thick_varactor_oxide`, `bank_*`, `ref_lost_vctrl_move`, `ref_return_charge` and `track_*` are the
project's own rows. The figures of merit and jitter are estimates from the impulse sensitivity and
`.noise`, since ngspice has no periodic noise analysis and its devices are silent in transient.
The closed loop's transistor run started within 1.602, 1.549 and 1.268 MHz and -0.156, -0.547 and
0.071 % of the open-loop run's frequency and swing at tt, ss and ff (the bench fails past 2 MHz
or 1 %). Before the TRACK
varactors' coupled gates were started from the fit run's averages, the same runs started 2.22,
2.40 and 1.75 MHz off and failed that check at tt and ss (clean-clone CI of 92f1004, stopped in
its fault stage).

What is not met, with its reason, is listed in `signoff/pending`:

- `logic_bench` misses 2 of its 24 cases, both on the high-capacitance, low-Kvco set (the ss set
  with its curves turned to 88 MHz/V). The monitor's window is 0.4 V wide, which at 88 MHz/V
  spans about 35 MHz against band steps of 40 to 52 MHz, so bands 7 and 8 leave a gap
  (`band_gap`, the first review's R1 case), and started at 125 C no band locks within 40 us
  (`temperature_hot_to_cold`). TRACK sits at code 8 through a search, so it cannot help there.
  The model's own search on that set raises CAL_FAIL at 125 C too (a listed xfail in pytest).
  Both need more window or more gain at that corner. The logic's planted fault therefore cannot
  show a passing row turned failing.
- The flow rows: the logic has not been through the OpenROAD flow yet.
- The tail trim is still 3 bits of about 48 x IB, with no spare code at ss or ff, and each code
  change after lock is a step (17 ps of FB for one code at tt in a scratch whole-loop run).
  `osc_temp` at ff and 125 C left the pair's drain-gate voltage at 1.954 V once the tracker had
  stepped up from the cold code (a run of an earlier design). Two 4-bit trims have been tried
  (Design failures, Oscillator). The second, a multiplying mirror chain with a 1 us slew, met
  every start row in every state at every corner, but left the `loop` and `model` benches' short
  tail search unsettled at ss, which the `loop` bench's start check caught.
- TRACK's +/-61 MHz is short of the drift that the last review measured (67.1, 78.0 and 55.0 MHz
  at tt, ss and ff), the model takes a typed drift, and no row measures it. A 5-bit TRACK with a
  drift bench met its margins at every corner (Design failures, Oscillator), but its wider
  varactors push ff past the pair's 1.95 V on the 3-bit trim, so it waits for the tail trim. The
  other findings of the last review (V2, V3, V5 to V8) are listed too.
- The TRACK varactors' oxides are read at code 8 alone, and a TRACK step on the whole transistor
  loop (a make target of the plan) is not built.
- The oscillator's figure of merit, a stretch row, misses at ss once the TRACK path's sources
  are counted (see Design failures, Oscillator).
- Smaller findings of the last review: the duty bench still calibrates at the swing of a short
  tail walk, the jitter estimate leaves out the dividers and the detector's flip-flops, the model
  takes the duty corrector's figures as typed values, the `osc` bench loads the tank with 25 fF a
  side, and the start bench does not follow the logic's pace.

The parameter sets in `tests/cases/` that the logic bench and the model's tests use come from
`make params` on this design (each file names its runs): the model bench at tt and ff and the
osc bench at every corner at 1311be5, the model bench at ss at 1fc6c46 (after the noise
estimate's TRACK ports were mended, which only the ss run reads), and the Makefile's `low-gain`
step for the high-capacitance, low-Kvco set. The sets keep band 6 at 0.824 V and 122.7 MHz/V at
tt, band 1 at 0.813 V and 138.6 MHz/V at ss and band 12 at 0.898 V and 104.6 MHz/V at ff.

The three plots below were drawn by `doc/plots.py` from the run folders of the clean-clone CI run
of 22b079d, before the divider's outputs crossed every line; they were not redrawn from the run
above.

![Settling run, the first ten cycles of the transistor run and the model at tt](doc/lock.png)

![Phase noise by source at tt and ss, an estimate from the impulse sensitivity and .noise](doc/phase_noise.png)

![Tuning curves at tt](doc/tuning.png)

## Use

On a fresh machine with the tools below:

```
make test                   # unit tests, then signoff run on both configurations side by side
make layout                 # div2_4g drawn by Magic into build/layout/
make layout-plot            # doc/layout.png from that GDS, through KLayout's Python module
make lock                   # loop bench at tt, about 20 minutes: lock figures and doc/lock.png
make lock-full CORNER=ss    # the whole transistor loop at one corner, about an hour
make params                 # model bench at every corner, rewrites tests/cases/params_*.toml
```

`make sim BENCH=osc CORNER=ss` runs one bench at one corner while designing, and `make plots`
redraws doc/tuning.png and doc/phase_noise.png from the last tt runs of the `osc`, `loop` and
`osc_noise` benches (ss too for the phase noise).

Tools: `signoff` (the sign-off command of this machine), ngspice 45, xschem, Magic (the layout
script, and `signoff extract`), KLayout's Python module for the layout plot, Icarus Verilog 13 with
cocotb, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3 with the packages in
`requirements.txt` (`.ci/run` installs them). Only SIGNOFF PASS, the last line of `signoff run`, is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Closed-loop bench

The whole PLL on transistors costs about 12 ms a 5 ps step, so a run that settles from a phase
step takes about an hour a corner. The `loop` bench (`benches/loop.py`) therefore makes two runs
at each corner, as the specification allows, and each figure names its run.

First the bench finds the preset that the logic would leave. With the oscillator and its next
stages in place (`loaded_vco`: div2_4g into div2_2g and cml2cmos, cml_buf and the duty DAC into 200
fF a side, VCTRL forced through 200 ohm onto the loop filter) it finds the tail code that the
logic's start keeps, the lowest whose VGB_HI reads low. VGB falls as the code rises, so the code
that the CI run of 500a91f kept at the corner, the code below it and one four away run side by side
first (two codes at ff, where the kept code was the lowest), and a bisection of what is left
follows where they do not settle it. The bench then reads all 16 bands at 0.9 V, and reads the two
bands that bracket 4 GHz every 0.1 V. Each tail code's run starts from rest and lasts 200 ns. The
band run and the two sweeps start from the kept code's settled state instead (VGB, the tail node
and the envelope node by `.ic`, no hold on VGB, and a 20 ps kick to its swing) and read after 50
ns, where a start from rest needs 150 ns. The band whose lock VCTRL is nearest 0.9 V is kept. A fit
run then settles that band near its lock VCTRL for 300 ns on the whole clock path (the detector's
FB input included), long enough for the envelope loop, and reads seven points 0.05 V apart around
it. From this run come f(VCTRL), the oscillator's VCTRL input capacitance, the divider's latency,
FB's rise time, and the oscillator's settled VGB, tail node, envelope node and swing.

The settling run holds bias, ref_buf, pfd, cp, loop_filter and vctrl_mon as transistors. The
oscillator and dividers are one behavioural phase model built from the fit: a table of f(VCTRL)
integrated into FB's time advance, the input capacitance on VCTRL, the divider's latency to
first order, and a tanh-shaped FB with the measured rise time. Nothing in it switches at 4 GHz.
The filter starts charged to the lock VCTRL and the detector's flip-flops start reset. REF
reaches the detector 0.6 ns after FB's first edge and the loop runs 1.6 us. The run prints
`phase_error_ps` (largest REF-to-FB offset over the last 16 reference cycles) and
`start_error_ps` (the offset at the first reference edge).

The transistor run has every block on transistors, with the output enabled and 200 fF on each
output. It starts from the fit run's settled state: the filter at the lock VCTRL, VGB, the tail
node and the envelope node by `.ic`, the gates AC-coupled to the tank (varactors and pair) set
off by as much as the kick and the swing's onset move them, the divider just after an FB edge, the detector's flip-flops reset and disarmed, and
a 20 ps current kick that puts the tank at its settled swing. A short run with the reference held
low gives FB's first edge, and REF's first edge is placed 0.6 ns after it, so the loop sees the
phase step and no frequency step. The run fails when the tank's frequency before the step is more
than 2 MHz, or its swing more than 1 %, from the fit run's. It lasts ten reference cycles and
prints `count_error`, `correction_pct` and `power_mw`.

The bench then runs the model on the same 0.6 ns step from its own block runs at the corner
(pump current against VCTRL, filter, f(VCTRL)) and prints `model_error_pct`, the largest
difference of the model's phase-error trajectory from the transistor run's ten cycles and from
the settling run, as a share of the step.

Read as a netlist, the transistor run's deck holds only the kit's devices and the estimated wire
loads between REF_IN and the outputs. Its sources are the supply, the logic's outputs, the
reference through 50 ohm with 100 ps edges, and the kick, which is zero after its first 20 ps.
The settling run's only behavioural element is the phase model that stands for the oscillator
and the dividers.

### Whole transistor loop

`make lock-full CORNER=...` runs the whole PLL on transistors in one process: the preset and fit
as above, then the transistor run's start and 101 reference cycles (0.8 us) after the same 0.6 ns
step. These runs were made on 2026-12-21 from commit 0a564d5, with three corners side by side
and other work on the machine (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Phase error over the last 16 cycles | 12.22 ps | 5.97 ps | 18.10 ps |
| Offset at the first reference edge | 599.85 ps | 600.05 ps | 600.42 ps |
| Count error | 0 | 0 | 0 |
| Correction over the first ten cycles | 57.97 % | 57.56 % | 56.60 % |
| Power | 22.18 mW | 20.06 mW | 25.48 mW |
| Model's largest departure, share of the step | 3.81 % | 5.81 % | 3.07 % |
| Steps, ms a step | 163,242, 8.9 | 163,380, 10.7 | 163,217, 12.5 |
| Wall time of `make lock-full` | 43 min | 50 min | 68 min |

The loop locks at every corner, and the figures agree with the two-run `loop` bench's.

## Model

`antclk/model.py` is an edge-by-edge model of the loop. In each reference cycle it places the
detector's pulses with their overlap, takes the pump's up and down currents against VCTRL from
tables, updates the filter's R, C1 and C2 exactly between events, advances the oscillator's phase
from f(VCTRL) of its band and delays FB by the divider's latency. A Python sequencer does what the
logic does, so `lock_us` includes the tail trim and the band search. Bandwidth (closed-loop -3 dB
of the jitter transfer) and phase margin come from the same parameters, with the half-period
sampling delay and the divider delay. Jitter integrates each source's density, shaped by its
transfer to the output, from 10 kHz to 100 MHz: the oscillator's phase noise from the `osc_noise`
estimate, and the pump (while it conducts), the filter's resistor and the reference path from
`.noise`.

The model's detector holds both flip-flops in reset once two FB rises fall within one REF level,
as the circuit's reference watch does, and lets go while REF is low again. The pump's currents
fall linearly to zero at the rail that each switch pulls to, beyond the levels that the pump runs
measure, so VCTRL stays between ground and the supply in a band trial that runs away. LOCK_WIN's
delay is read from the same pump runs, from UP XOR DN rising to the window's trip with FB 1 ns
off (442 ps at tt, `signoff sim` at 88b599c, schematic).

VGB follows a table over the tail codes plus a slope with temperature, which the model bench
measures by running the trimmed code again at the far end of the temperature range.

The `model` bench measures every parameter at its corner from the schematics and prints
`bw_mhz`, `pm_deg`, `jitter_ps` (at ss, where the row is stated) and `lock_us`. Its fit run
starts beside the sweeps of the band nearest 4 GHz at 0.9 V and both neighbours, from a lock VCTRL
guessed at 110 MHz/V, and runs again from the sweep's lock where the sweeps keep the other
neighbour as the preset or 4 GHz falls outside the fit's points (at ff, where bands 12 and 13 lock
about equally far from 0.9 V, it did so in a `signoff sim` run at 85226e8). It also runs the
search at -40 C and at 125 C and prints the lock VCTRL that the band kept at one end needs at the
other (`cold_to_hot_vctrl_v`, `hot_to_cold_vctrl_v`), with the frequency drift that `osc_temp`
measured at tt. In the CI run above the bands kept hot need 0.665, 0.569 and 0.474 V cold at tt,
ss and ff, below the controlled range at ff, and the bands kept cold need 1.373, 1.269 and
1.105 V hot, above it at tt and ss (model). Before the thick-oxide varactors the same figures were
0.599, 0.402 and 0.296 V and 1.215, 1.120 and 1.020 V (clean-clone CI of 4c6bbdd). The logic bench runs on the parameter sets in `tests/cases/params_*.toml`,
which `make params` writes from the model bench.

## Logic

The logic (`rtl/`) runs on CLK62 and holds the sequencer, the lock and loss detector, the duty
calibration, the tail tracker, the TRACK controller and an 8-bit APB register block. The FB counter
is a Gray counter on FB's falling edge, read through a synchroniser, and lock needs 64 reference
cycles with LOCK_WIN clear and the FB count within 1 of the reference count.

| Step | Action |
|---|---|
| Reset | bias on, HOLD_VCTRL and HOLD_VGB on, output disabled, ITAIL at its lowest code |
| Start | VGB released, ITAIL stepped up one code at a time until VGB sits between VGB_LO and VGB_HI |
| Band search | successive approximation over BAND on VMID, VCTRL re-held at 0.9 V before each trial, a fifth trial on the neighbour; the band whose VCTRL lies between VLO and VHI is kept, or CAL_FAIL |
| Lock | 64 reference cycles with LOCK_WIN clear and the count within 1 |
| Output | EN on, then the duty calibration |
| Tracking | ITAIL moves one code at a time while VGB stays outside its window |
| TRACK | one TRACK code toward VMID when VCTRL stays outside VLO to VHI for a whole 64-cycle window, then 32 windows with no decision |

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CONTROL | 0 ENABLE, 1 RELOCK, 2 TRACK (tail tracker and TRACK; cleared, both hold their codes), 3 RESTART (write 1, reads 0) | RW | 0x07 |
| 1 | BAND | 3:0 band in use | RO | 0x08 |
| 2 | TAIL | 2:0 ITAIL | RO | 0x00 |
| 3 | DUTY | 5:0 duty code | RO | 0x20 |
| 4 | STATUS | 0 LOCKED, 1 CAL_FAIL, 2 DRIFT (TRACK at code 0 or 15 and a window asked for more), 3 LOSS, 4 REF_LOST (2 to 4 sticky, write 1 to clear), 5 DUTY_DONE, 6 TAIL_LIMIT | mixed | 0x00 |
| 5 | STATE | 3:0 sequencer state | RO | 0x00 |

The `logic` bench builds the RTL in Icarus, runs the cocotb cases against the model's plant and
the reset test, and prints `failures`, `cases` and `unknown_outputs`. Yosys maps the logic to
889 sky130hd cells (8,710 um2), 189 of them flip-flops (`yosys -c tests/logic/synth.tcl`).

## Drawn divider

The first divide-by-two, `div2_4g`, and its bias are drawn by a short Magic script
(`layout/div2_4g.tcl`) from the kit's device generators, with the wires drawn by hand. The two
latches mirror each other about the clock pair, whose drains reach both latches over equal
lengths, and the replica, its MIM and the clock bias resistors sit below the clock pair that they
bias. The outputs run on the same metal with equal length, and every m2 stub from the latches and
loads runs across all four output and latch lines, with the right half's two loads swapped, so
each line is crossed by the same stubs of the other three nets and OUTP and OUTN extract within
1.5 % of each other. `signoff/div2_4g.toml` judges the
block alone at tt, ss and ff: DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic
and netgen, a capacitance-only extraction, and one row, the count error at 3.4, 4.0 and 4.6 GHz
driven at the tank's swing through 300 ohm into `div2_2g` and `cml2cmos` (bench
`benches/div2_4g.sp`, which includes those two and the bias block as schematics). Its planted
fault drops the via that joins the clock devices' drains to the latches' tail lines, and LVS
fails on it.

| Figure | Value | Source |
|---|---|---|
| Area | 1,209.8 um2 | `signoff run signoff/div2_4g.toml` at 73f8e1b |
| Wiring capacitance | 90.7 fF | the same run, extraction |
| OUTP, OUTN | 13.27 fF, 13.47 fF (12.47 and 11.67 fF before the stubs crossed every line) | the same run, extraction, summed per net |
| Count error at 3.4, 4.0 and 4.6 GHz, every corner | 0 | the same run, extracted layout |
| Highest input that divides at tt | 22 GHz on the schematic (before the route's load), 14 GHz on the extraction | scratch sweeps of the count bench |

The sweep ran the count bench at tt one input frequency at a time in 1 GHz steps, upward until
the output stopped, on the extraction and with `--schematic`. The schematic there carries no
wire load, so the extraction's 91 fF is most of the difference. The longer stubs cost the
extraction 1 GHz (15 GHz before). Every bench of `signoff/antclk.toml` that holds `div2_4g`
simulates its extraction. The route from div2_4g to div2_2g is not drawn, so `spice/divider.spice`,
`spice/loads.spice` and the count bench keep 5 fF a side on its outputs for it.

![div2_4g as drawn (generated by doc/layout_plot.py from the built GDS)](doc/layout.png)

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics, one block each, and the detector's flip-flop |
| `spice/` | hand-written levels: `vco`, `divider`, `output`, `pll` with its loop path and clock path, and `loads`, the oscillator with its next stages alone |
| `benches/` | ngspice decks and the command benches |
| `antclk/` | the loop model and the measurement code used by the benches |
| `rtl/` | the logic in SystemVerilog |
| `layout/` | the Magic script that draws `div2_4g` |
| `signoff/` | the two configurations (`antclk.toml`, `div2_4g.toml`), locked limits and the pending list |
| `doc/` | design review, failure notes, plots and the scripts that draw them |
| `tests/` | unit tests, the logic's cocotb bench, parameter sets and the planted faults |

## Simulation cost

`.ci/run` on the clean clone of 73f8e1b took 2,863 s (48 minutes) in all, on an
eight-core machine with no other simulation running. `make test` runs `signoff run` on
`signoff/div2_4g.toml` (DRC, LVS, extraction, its row at three corners and its fault, under a
minute) beside the whole design's. `signoff run` starts the benches in the order of the locked
rows, so `loop`, `model` and `logic` begin at once and the oscillator's benches follow as cores
free up. The rows took 31 minutes and the fault runs 16 more, most of them the `model`
bench again at every corner for the filter's planted fault. Minutes a corner in that run, from
the run folders' file times:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 17.6 | 17.4 | 17.8 |
| model | 12.4 | 22.1 | 12.7 |
| osc | 8.4 | 6.1 | 6.8 |
| osc_start | 6.6 | 10.3 | 5.0 |
| osc_noise | 10.0 | 11.4 | 11.6 |
| pump, besides 20 samples at tt | 4.2 | 4.1 | 4.5 |
| duty, besides 20 samples at tt | 1.8 | 2.0 | 1.7 |
| bridge | 1.6 | 1.4 | 1.4 |
| logic (no corners) | 5.5 | | |
| faults, each on a copy of the project: filter_resistor_decimal, logic_no_fifth_trial, replica_inputs_swapped | 16.0, 1.0, 9.2 | | |

The rows took 33 minutes in the run of 500a91f, before TRACK and the drawn divider. The `model`
bench at ss now adds the TRACK path's noise runs (about 2.7 minutes) to its oscillator estimate,
and so does `osc_noise` at every corner, while the `osc` bench reads TRACK at five codes. The
tail search of the `loop` and `model` benches runs its first codes side by side, which took the
search at ss from three runs in series (5.6 minutes in CI) to one round and about 2 minutes (a
`signoff sim` run at ss at ffc3b1e, on a lightly loaded machine).

Earlier clean-clone runs took 99 to 122 minutes for similar benches, with two to four design runs
sharing the machine, each of them several ngspice processes.

The start bench and the oscillator runs of the `model` and `loop` benches load the tank with its
next stages alone (`loaded_vco` in `spice/loads.spice`): the divider's first two stages into
cml2cmos, and cml_buf with the duty DAC on its offset nodes into 200 fF a side. Their fit run
keeps the whole clock path, because the divider's latency and FB's rise time are read from it,
and so do the `loop` bench's transistor runs, the `duty` bench and the `pump` bench's tuning run.
The band run and the sweeps of both benches start from the trimmed code's settled state and read
after 50 ns instead of 150 ns, and the `model` bench's fit runs beside its sweeps. The `osc` bench
keeps 25 fF a side, because on the real next stages it took about twice its minutes.

CI takes longer than the 30 minutes it aims at. The oscillator's benches need a few hundred
nanoseconds of 4 GHz transient for each tail code and band, because the envelope loop settles
over 300 ns, and the `model` and `loop` benches each make their own tail search, band run and
fit before their figures, about 2 us of the oscillator at 1.5 to 2 ms a 5 ps step. The whole PLL
on transistors costs 9 to 13 ms a step, so a settling run on it would take about 40 to 70 minutes
a corner, which is why the `loop` bench splits it. The budget with the layout and the flow in is
75 minutes. The drawn divider is in, and 27 minutes are left for the flow.
