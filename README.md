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
code's current. ITAIL is a geometric 4-bit trim of about 13 % a code, from about 79 to 465 times
the bias current: four mirror stages, one a bit, each multiplying the reference. After lock each
code change reaches the tail through a 1 us RC on the reference, which TRACK_SET bypasses
through every start and search. At start-up HOLD_VGB holds VGB at the supply, so the pair has its
full gain. After release the envelope amplifier lowers VGB until the peak detector meets its
reference, and the pair settles into Class-C, conducting for about a third of each period. The
logic steps ITAIL up one code at a time from code 0 until VGB sits inside the window that VGB_LO
and VGB_HI report, 0.57 to 0.75 of VDD, waiting three of VGB's settling times on each code once
VGB has left the top of its range, and a loss of lock walks the tail again from code 0. The coil is a pi model whose halves are coupled (k = 0.65), 2 nH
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
controlled range. TRACK is a 5-bit code on four staggered pairs of native thick-oxide varactors
of its own (`vco_track`), whose channels sit on a node fed by an R-2R ladder through 1.1 Mohm
into 6 pF. The end pairs are wider than the middle ones, which evens out the steps. The RC, 5.9
to 10 us over the corners, filters the ladder's noise and slews each step. Before lock a pass
gate on TRACK_SET shorts the filter resistor, so the node sits at the centre code 16 through
every search and relock. Once locked the logic moves TRACK one code toward VMID when VCTRL stays
outside VLO to VHI for a whole 64-cycle window, and then judges no window for 32 windows, which
is more than three time constants, so the tracker never winds up. A code moves the oscillator by
about 8 MHz. Codes 0 and 31 are spare, and the usable codes 1 to 30 reach about 110 MHz either
side of code 16, which covers the corner's measured drift (58 to 81 MHz over -40 to 125 C) and
the offset that the band search may leave (Results, `drift` and the TRACK margin rows). The
drift comes mostly from the pair (with its coupling and bridge) and the coil's top-metal
resistance, about a third each (Design failures, Oscillator).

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
the drawn `div2_4g` extracted in every bench that holds it (Source says which), from the model,
whose parameters those benches measure, or from the RTL. They come from `.ci/run` on a clean clone
of commit 4ef46b8 with an empty HOME, which took 6,641 s (rows 5,532 s, faults 1,075 s) and ended
SIGNOFF OPEN: 49 of the 59 rows met, the four stretch rows met beside them, and every miss on the
pending list. A clean-clone run of 38712ae, whose code is the same, took 6,419 s and gave every
figure of the table alike. The flow's three rows are met. The misses are `logic_bench` and, read
on the lock band at the code the tracker holds, the pair's drain-gate rows at ff and the rows of
the pair at the window's floor and of the tail's code step; the temperature bench's code-step row
misses at all three corners (-0.0065 V at ss). Two of the three planted faults were caught (the
pump's replica inputs swapped fail `static_phase`, the filter resistor's slipped decimal fails
`phase_margin`).
The logic's fault took the logic bench to 29 failed cases of 31 (signoff sim at a4582a2), but
cannot show as a passing row turned failing while `logic_bench` already fails. In the same run
`signoff/div2_4g.toml` ended SIGNOFF PASS, its layout fault caught by LVS (Drawn divider).

| Row | Limit | tt | ss | ff | Worst (corner) | Source | Bench |
|---|---|---|---|---|---|---|---|
| lock_typical | at most 50 ps | 11.80 | 8.09 | 15.99 | 11.8 (tt) | schematic, div2_4g extracted | `loop`, CI |
| lock_corners | at most 50 ps | 11.80 | 8.09 | 15.99 | 15.99 (ff) | schematic, div2_4g extracted | `loop`, CI |
| lock_start | at least 500 ps | 600.14 | 600.10 | 600.15 | 600.1 (ss) | schematic, div2_4g extracted | `loop`, CI |
| lock_count | at most 0 cycles | 0 | 0 | 0 | 0 (tt) | schematic, div2_4g extracted | `loop`, CI |
| lock_correction | at least 10 % | 63.40 | 60.35 | 57.73 | 57.73 (ff) | schematic, div2_4g extracted | `loop`, CI |
| model_agreement | at most 20 % | 5.34 | 4.65 | 5.76 | 5.76 (ff) | schematic, div2_4g extracted | `loop`, CI |
| power | at most 40 mW | 22.291 | 20.137 | 25.784 | 22.291 (tt) | schematic, div2_4g extracted | `loop`, CI |
| loop_bandwidth_low | at least 1.5 MHz | 2.766 | 3.308 | 2.175 | 2.175 (ff) | model | `model`, CI |
| loop_bandwidth_high | at most 4.5 MHz | 2.766 | 3.308 | 2.175 | 3.308 (ss) | model | `model`, CI |
| phase_margin | at least 55 deg | 62.89 | 60.41 | 62.13 | 60.41 (ss) | model | `model`, CI |
| jitter | at most 1.5 ps | - | 0.612 | - | 0.612 (ss) | model, estimate | `model`, CI |
| jitter_stretch (stretch) | at most 1.2 ps | - | 0.612 | - | 0.612 (ss) | model, estimate | `model`, CI |
| lock_time | at most 20 us | 13.128 | 14.944 | 12.152 | 14.944 (ss) | model | `model`, CI |
| logic_bench | at most 0 checks | 3 | - | - | 3 (tt), missed | RTL | `logic`, CI |
| logic_cases | at least 6 cases | 31 | - | - | 31 (tt) | RTL | `logic`, CI |
| logic_reset | at most 0 outputs | 0 | - | - | 0 (tt) | RTL | `logic`, CI |
| flow_routed | at most 0 violations | 0 | - | - | 0 (tt) | RTL through the flow | `flow`, CI |
| flow_setup | at least 0 ns | 0.2622 | - | - | 0.2622 (tt) | RTL through the flow | `flow`, CI |
| flow_hold | at least 0 ns | 0.0826 | - | - | 0.0826 (tt) | RTL through the flow | `flow`, CI |
| tuning_low | at most 3.92 GHz | 3.63401 | 3.42891 | 3.83844 | 3.8384 (ff) | schematic | `osc`, CI |
| tuning_high | at least 4.08 GHz | 4.35722 | 4.14182 | 4.55269 | 4.1418 (ss) | schematic | `osc`, CI |
| band_overlap | at least 30 % | 190.577 | 156.925 | 229.346 | 156.93 (ss) | schematic | `osc`, CI |
| start_held | at most 50 mV | 8.62 | 5.41 | 12.84 | 12.84 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| class_c | at most 45 % | 35.54 | 42.53 | 31.03 | 42.53 (ss) | schematic, div2_4g extracted | `osc_start`, CI |
| no_squegging | at most 2 % | 0.583 | 0.827 | 0.585 | 0.827 (ss) | schematic, div2_4g extracted | `osc_start`, CI |
| bridge_impedance (stretch) | at least 0 dB | 0.013 | 0.006 | 0.026 | 0.006 (ss) | schematic | `bridge`, CI |
| bridge_distortion (stretch) | at least 0 dB | 0.053 | 0.101 | 0.044 | 0.044 (ff) | schematic | `bridge`, CI |
| oscillator_fom (stretch) | at most -172 dB | -175.65 | -173.37 | -177.50 | -173.37 (ss) | schematic, estimate | `osc_noise`, CI |
| ref_spur | at most -40 dBc | -79.6 | -90.2 | -85.3 | -79.6 (tt) | schematic, div2_4g extracted | `pump`, CI |
| static_phase | at most 30 ps | 2.61 | 1.68 | 7.69 | 7.69 (ff) | schematic, div2_4g extracted | `pump`, CI |
| static_phase_mismatch | at most 30 ps | 0.82 to 20.44 (20 samples) | - | - | 20.44 (tt sample 9) | schematic, div2_4g extracted | `pump`, CI |
| duty | at least 48.5 and at most 51.5 % | 49.975 | 50.166 | 49.996 | 50.166 (ss) | schematic, div2_4g extracted | `duty`, CI |
| duty_mismatch | at least 48.5 and at most 51.5 % | 49.623 to 50.542 (20 samples) | - | - | 50.542 (tt sample 17) | schematic, div2_4g extracted | `duty`, CI |
| no_glitch | at least 40 % | 44.90 | 43.68 | 46.19 | 43.68 (ss) | schematic, div2_4g extracted | `duty`, CI |
| quiet_until_lock | at most 10 mV | 3.189 | 2.857 | 3.125 | 3.189 (tt) | schematic, div2_4g extracted | `duty`, CI |
| output_swing | at least 300 mV | 418.0 | 359.0 | 441.8 | 359 (ss) | schematic, div2_4g extracted | `duty`, CI |
| divider_range | at most 0 cycles | 0, 0 | 0, 0 | 0, 0 | 0 (tt, 3.4 GHz) | schematic, div2_4g extracted | `div`, CI |
| lock_win_fb_ahead | at least 1 | 1 | 1 | 1 | 1 (tt) | schematic, div2_4g extracted | `pump`, CI |
| lock_win_fb_behind | at least 1 | 1 | 1 | 1 | 1 (tt) | schematic, div2_4g extracted | `pump`, CI |
| lock_win_fb_near | at most 0 | 0 | 0 | 0 | 0 (tt) | schematic, div2_4g extracted | `pump`, CI |
| ref_lost_vctrl_move | at most 100 mV | 52.63 | 42.49 | 60.42 | 60.42 (ff) | schematic, div2_4g extracted | `pump`, CI |
| ref_return_charge | at least 100 fC | 186.9 | 159.2 | 215.1 | 159.2 (ss) | schematic, div2_4g extracted | `pump`, CI |
| pair_drain_gate | at most 1.95 V | 1.803 | 1.557 | 2.141 | 2.141 (ff), missed | schematic, div2_4g extracted | `osc_start`, CI |
| pair_drain_gate_held | at most 1.95 V | 1.755 | 1.565 | 2.068 | 2.068 (ff), missed | schematic, div2_4g extracted | `osc_start`, CI |
| pair_drain_source | at most 1.95 V | 1.664 | 1.571 | 1.841 | 1.841 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| bank_drain_gate | at most 1.95 V | 1.762 | 1.693 | 1.845 | 1.845 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| bank_drain_source | at most 1.95 V | 1.398 | 1.371 | 1.506 | 1.506 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| varactor_oxide | at most 1.95 V | 1.404 | 1.339 | 1.482 | 1.482 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| thick_varactor_oxide | at most 3.3 V | 2.215 | 2.118 | 2.326 | 2.326 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| track_range_below | at most -100 MHz | -114.36 | -110.02 | -109.73 | -109.73 (ff) | schematic | `osc`, CI |
| track_range_above | at least 100 MHz | 113.93 | 113.28 | 108.46 | 108.46 (ff) | schematic | `osc`, CI |
| drift | at most 90 MHz | 70.53 | 83.76 | 58.80 | 83.76 (ss) | schematic, div2_4g extracted | `osc_temp`, CI |
| track_margin_below | at least 0 MHz | 13.27 | 9.24 | 19.77 | 9.24 (ss) | schematic, div2_4g extracted | `osc_temp`, CI |
| track_margin_above | at least 0 MHz | 22.68 | 17.57 | 28.35 | 17.57 (ss) | schematic, div2_4g extracted | `osc_temp`, CI |
| pair_drain_gate_temperature | at most 1.95 V | 1.947 | 1.687 | 2.141 | 2.141 (ff), missed | schematic, div2_4g extracted | `osc_temp`, CI |
| pair_drain_gate_held_temperature | at most 1.95 V | 1.974 | 1.706 | 2.068 | 2.068 (ff), missed | schematic, div2_4g extracted | `osc_temp`, CI |
| pair_drain_gate_floor | at most 1.95 V | 1.964 | 1.863 | 2.141 | 2.141 (ff), missed | schematic, div2_4g extracted | `osc_start`, CI |
| pair_drain_gate_floor_temperature | at most 1.95 V | 2.016 | 1.900 | 2.141 | 2.141 (ff), missed | schematic, div2_4g extracted | `osc_temp`, CI |
| vgb_code_step_margin | at least 0 V | 0.0092 | 0.2046 | -0.1868 | -0.1868 (ff), missed | schematic, div2_4g extracted | `osc_start`, CI |
| vgb_code_step_margin_temperature | at least 0 V | -0.1945 | -0.0065 | -0.1868 | -0.1945 (tt), missed | schematic, div2_4g extracted | `osc_temp`, CI |
| pair_drain_gate_trial_band | at most 1.95 V | 1.545 | 1.283 | 2.136 | 2.136 (ff), missed | schematic, div2_4g extracted | `osc_start`, CI |
| track_step | at most 10 MHz | 8.98 | 9.24 | 8.39 | 9.24 (ss) | schematic | `osc`, CI |
| track_tau | at least 5 us | 7.72251 | 10.038 | 5.92505 | 5.925 (ff) | schematic | `osc`, CI |

The power row binds at tt and the jitter rows at ss alone, as the specification states them. The
loop and model benches each find band 6 at tail code 5 (VGB 1.298 V), band 1 at code 10
(1.252 V) and band 12 at code 1 (1.183 V) at tt, ss and ff, each inside VGB's window, with the
lock VCTRL at 0.837, 0.735 and 0.972 V. The start and temperature benches take the same rule and
keep bands 6, 1 and 11, the start bench at codes 5, 10 and 1; at ff the rule keeps band 11 at
-40 C (lock VCTRL 0.986 V), one band from the loop's 12 (listed in `signoff/pending`). The
mismatch rows hold 20 fixed-seed samples at tt, and `divider_range` holds two runs a corner, at
3.4 and 4.6 GHz.
The pump bench takes `static_phase` and `static_phase_mismatch` with FB driven like REF, through a
copy of `ref_buf` into 10 fF, and not by `div8_tspc` into FB's 25 fF wire as in the PLL. The PLL's
slower FB edge makes the offset larger (Design failures, FB's edge in the static phase), so these
figures understate the PLL's static phase; no run of the project measures it with `div8_tspc`
driving FB.
`lock_win_fb_*`, `pair_*`, `varactor_oxide`, `thick_varactor_oxide`, `bank_*`,
`ref_lost_vctrl_move`, `ref_return_charge`, `drift`, `track_*` and `vgb_code_step_margin*` are the
project's own rows. The figures of merit and jitter are estimates from the impulse sensitivity
and `.noise`, since ngspice has no periodic noise analysis and its devices are silent in
transient. The closed loop's transistor run started within 1.108, 1.160 and 0.902 MHz and
-0.153, -0.451 and -0.159 % of the open-loop run's frequency and swing at tt, ss and ff (the
bench fails past 2 MHz or 1 %), with VCTRL below the lock point by the jump that the swing's
onset gives it through the varactors (8.70, 8.69 and 5.75 mV), from the loop bench's logs in
the run of the table.

What is not met, with its reason, is listed in `signoff/pending`:

- `logic_bench` misses 3 of its 31 cases. Two are on the high-capacitance, low-Kvco set (the ss
  set with its curves turned to 88 MHz/V). The monitor's window is 0.4 V wide, which at 88 MHz/V
  spans about 35 MHz against band steps of 40 to 52 MHz, so bands 7 and 8 leave a gap
  (`band_gap`, the first review's R1 case), and started at 125 C no band locks within 40 us
  (`temperature_hot_to_cold`). The third is `tail_tracker_wide_step`, where one tail code moves
  VGB by 1.3 windows and the tracker flips between two codes every 22.5 us. The logic's planted
  fault therefore cannot show a passing row turned failing.
- Read on the lock band, the pair passes 1.95 V at ff in states the loop holds: 2.141 V at code
  2, one above the kept code, where VGB settles below its window, 2.068 V with TRACK at code 31,
  and 2.136 V on the relock's first trial band. One 13 % tail code moves VGB by 0.481 V there
  against 0.294 V of window less hysteresis, so `vgb_code_step_margin` misses too, and the pair
  at the window's floor misses at tt and ff. These are the review's W3, W6 and W7 cases. The
  change that meets them, a finer tail step with the swing referenced to the bias, is planned
  once the whole specification stands.
- The band search still keeps only a band between VLO and VHI, and static phase is judged at 0.9
  V alone (the last review's V2 and V8). The band trials last 1.6 us.
- The ff parameter set is not remade with the per-code VGB tables (Model), and the `osc` deck still
  keeps its band on its own straight line.
- The loop and model benches' tuning sweeps step VCTRL every 6 ns, inside three of the varactor
  gates' 65 ns bias time constant, because three of it would cost about 28 processor minutes a
  band. The pump bench reads Kvco from two runs that start settled.
- A TRACK step on the whole transistor loop (a make target of the plan) is not built.
- Smaller findings of the last review: the jitter estimate leaves out the dividers and the
  detector's flip-flops, the model takes the duty corrector's figures as typed values, and the
  `osc` bench loads the tank with 25 fF a side.

The parameter sets in `tests/cases/` that the logic bench and the model's tests use come from
`make params` (each file names its runs): the model (`-D model_run=params`), osc and osc_temp
benches at each corner, one `signoff sim` run a corner, and the Makefile's `low-gain` step for the
high-capacitance, low-Kvco set. The tt and ss sets and the low-gain set were remade at a217363
with the per-code VGB tables, and keep band 6 at code 5 at tt and band 1 at code 10 at ss, with a
drift of 70.7 and 81.4 MHz over -40 to 125 C. The ff set is still that of b7ce31a (band 12, a
drift of 57.6 MHz), because its `osc_temp` run stopped at the bench's limit (Model).

The three plots below were drawn by `doc/plots.py` from the run folders of the clean-clone CI run
of 4ef46b8, the run of the table.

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
make flow                   # the logic through the stock OpenROAD flow, about 5 minutes
make params                 # model, osc and osc_temp benches at every corner, rewrite tests/cases/params_*.toml
make start-walk CORNER=ff   # the start bench's whole tail walk from code 0 at the logic's pace
make temp-walk CORNER=ss    # osc_temp with each temperature end walked from code 0
```

`make sim BENCH=osc CORNER=ss` runs one bench at one corner while designing, and `make plots`
redraws doc/tuning.png and doc/phase_noise.png from the last tt runs of the `osc`, `loop` and
`osc_noise` benches (ss too for the phase noise).

Tools: `signoff` (the sign-off command of this machine), ngspice 45, xschem, Magic (the layout
script, and `signoff extract`), KLayout's Python module for the layout plot, Icarus Verilog 13 with
cocotb, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3 with the packages in
`requirements.txt` (`.ci/run` installs them). Only SIGNOFF PASS, the last line of `signoff run`, is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Start and temperature benches

Every oscillator figure of these two benches is read on the lock band that the bench finds at its
corner. The rule is the loop bench's, in `antclk/oscillator.py`: the band whose lock VCTRL (where
its frequency crosses 4 GHz) lies nearest 0.9 V. Short runs at 0.9 V find the band nearest 4 GHz,
and it and its two neighbours then run at 0.7 and 1.1 V too, because a band's slope differs on the
two sides of 0.9 V (at ss band 1 rises 147 MHz/V below 0.9 V and 115 MHz/V above). The tail code
is the one the tracker holds on that band, and the log prints both (`lock_band`, `itail_code`)
with each candidate's lock VCTRL.

The `osc_start` bench keeps one run from rest through the hold and the release at the lowest code,
which the start rows need. Every other state is read from its settled state: each code around the
kept one (one code below and above, both ways) starts by `.ic` from its neighbour's settled nodes
with a small kick, and the runs go side by side. A state counts as settled once VGB's remaining
move is within 5 mV and the tank's peak has moved less than 1 mV in each of the last two 64 ns
chunks, so that no read takes in the envelope still settling. Each prints a `# vgb_state` line with its settled
VGB, VGB's settling time, the swing, the conduction share and every stress. The bench also sweeps
VGB slowly through the comparators to read VGB_LO's and VGB_HI's trips at the corner (the window's
floor, its width and its hysteresis), holds VCTRL at 0 V and at VDD, runs TRACK at codes 0 and 31
at the kept code, and runs the relock's first trial band (8) at the kept code. Stress is counted
from 16 ns after a start from another state, past the kick's overshoot. From these it prints three
rows of its own: the pair at the window's floor with the held states' rise added
(`pair_drain_gate_floor`), the window less its hysteresis less the largest one-code VGB step
(`vgb_code_step_margin`), and the pair on the trial band (`pair_drain_gate_trial_band`).
`make start-walk CORNER=...` runs the whole walk from code 0 at the logic's pace instead.

The `osc_temp` bench runs the lock band at -40 C and at 125 C side by side, each end with the same
settled-state runs of the codes around its kept code, the window's sweep and the held states. It
reads the frequency at VCTRL 0.55, 0.7, 0.9, 1.1 and 1.25 V, each held 205 ns (three of the 65 ns
in which the varactor gates' shared bias ladder settles at ss and 125 C) and read over its last
10 ns, and runs TRACK at codes 1, 16 and 30 at both ends. It prints each end's settled VGB beside
VGB_LO's and VGB_HI's trips there (`cold_vgb_lo_v`, `cold_vgb_hi_v` and the hot pair), so that the
drift is seen to be read with VGB inside its window. It prints the drift
(cold minus hot at 0.9 V) and TRACK's margin on each side: its range over the usable codes less
the drift less the offset that a band kept at VMIN or VMAX leaves (f(0.7) - f(0.55),
f(1.25) - f(1.1)), the worse of the two ends. The pair's rows at the temperature ends take the
same three readings as the start bench's (`pair_drain_gate_temperature`,
`pair_drain_gate_held_temperature`, `pair_drain_gate_floor_temperature`,
`vgb_code_step_margin_temperature`). `make temp-walk CORNER=...` walks every end from code 0.

## Closed-loop bench

The whole PLL on transistors costs about 12 ms a 5 ps step, so a run that settles from a phase
step takes about an hour a corner. The `loop` bench (`benches/loop.py`) therefore makes two runs
at each corner, as the specification allows, and each figure names its run.

First the bench finds the preset that the logic would leave. With the oscillator and its next
stages in place (`loaded_vco`: div2_4g into div2_2g and cml2cmos, cml_buf and the duty DAC into 200
fF a side, VCTRL forced through 200 ohm onto the loop filter) it reads all 16 bands at 0.9 V from
rest at the corner's start code. On the band nearest 4 GHz it then holds tail codes from a settled
state (VGB, the tail node and the envelope node by `.ic`, and a 20 ps kick to the swing), 400 ns
each, the start code and the one below side by side, then one code at a time. The settled VGB and
its time constant come from one exponential through three averages 100 ns apart. The held code is
the lowest whose settled VGB is not above VGB_HI, which is the rule of the walk and the tracker.
The bench sweeps that band and both its neighbours every 0.05 V at the held code, keeps the band
whose lock VCTRL is nearest 0.9 V, and runs the tail again on it where that is another band. The
log prints `preset_band`, `preset_itail`, `preset_itail_in_window` and `preset_vgb_v`. A fit run
then starts from the held code's settled state on the whole clock path (the detector's FB input
included), warms up for 120 ns and reads seven points 0.05 V apart around the lock VCTRL. From this run come f(VCTRL), the oscillator's
VCTRL input capacitance, the divider's latency, FB's rise time, and the oscillator's settled VGB,
tail node, envelope node and swing.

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
logic does, so `lock_us` includes the tail walk with its settling waits and the band search with
its 1.6 us trials. Bandwidth (closed-loop -3 dB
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

VGB and its settling time follow tables over the tail codes, one for each temperature measured,
each with its band. The model bench writes its own tail runs on its lock band as the table at its
corner, and `make params` adds the `osc_temp` bench's codes at -40 and 125 C where that bench keeps
the same band. Between measured codes and temperatures the model interpolates, and beyond them it
extends along the nearest two, clipped to the rails. A code without a settling time of its own
takes the nearest measured one's. A set with one table keeps one slope with temperature, from the
kept code run again at the far end of the range (`-D model_run=params`). In `make params` at
a217363 (schematic) the slowest settling time was 303 ns to 1/e, at ff and 125 C on band 11 at
code 5, so the logic's 1.66 us dwell covers three of it. That run remade the tt and ss sets and
the low-gain set. The ff set is not remade, because `osc_temp` at ff stopped at its 45-minute limit
on the 125 C end while three corners and two other benches shared the machine. It keeps the
earlier straight line in the new format and says so.

The `model` bench measures every parameter at its corner from the schematics and prints
`bw_mhz`, `pm_deg`, `jitter_ps` (at ss, where the row is stated) and `lock_us`. It finds its lock
band and held code in the same way as the `loop` bench, with runs of its own, since no bench reads
another's runs. It runs only what its rows read: the pump, filter and reference noise runs and the
oscillator's phase-noise estimate only at ss, where the jitter rows stand, the estimate beside the
fit.

The frequency's drift with temperature comes from the `osc_temp` bench, which runs the lock band
at -40 C and at 125 C on the oscillator with its real next stages, each end with its own tail
walk, and prints `drift_mhz` with TRACK's margins over it. `make params` writes the model bench's
parameters, the `osc` bench's TRACK table and the `osc_temp` bench's drift of each corner into
`tests/cases/params_*.toml`, and the logic bench runs on those sets. No drift is typed, so the
model refuses to move the temperature on a set without one, and the model bench, which measures
none, no longer runs its search across the junction range. `python3 -m antclk.model figures
SET` prints that search from a committed set.

## Logic

The logic (`rtl/`) runs on CLK62 and holds the sequencer, the lock and loss detector, the duty
calibration, the tail tracker, the TRACK controller and an 8-bit APB register block. The FB counter
is a Gray counter on FB's falling edge, read through a synchroniser, and lock needs 64 reference
cycles with LOCK_WIN clear and the FB count within 1 of the reference count.

| Step | Action |
|---|---|
| Reset | bias on, HOLD_VCTRL and HOLD_VGB on, output disabled, ITAIL at its lowest code |
| Start | VGB released, ITAIL up one code a 256 ns dwell while VGB reads above VGB_HI; from the first read below it, back down one code a 1.66 us wait (ended early by a read above VGB_HI), then the code above, given back if it settles below VGB_LO |
| Band search | successive approximation over BAND on VMID, VCTRL re-held at 0.9 V before each 1.6 us trial, a fifth trial on the neighbour; the band whose VCTRL lies between VLO and VHI is kept, or CAL_FAIL |
| Lock | 64 reference cycles with LOCK_WIN clear and the count within 1 |
| Output | EN on, then the duty calibration |
| Tracking | ITAIL moves one code when VGB stays outside its window for a whole window, then three windows (6.1 us) with no decision, three times the 1 us slew plus VGB's settling |
| Loss of lock | output off, ITAIL back to code 0 and walked again with HOLD_VGB off, then the band search |
| TRACK | one TRACK code toward VMID when VCTRL stays outside VLO to VHI for a whole 64-cycle window, then 32 windows with no decision |

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CONTROL | 0 ENABLE, 1 RELOCK, 2 TRACK (cleared, TRACK holds its code while the tail tracker runs on), 3 RESTART (write 1, reads 0) | RW | 0x07 |
| 1 | BAND | 3:0 band in use | RO | 0x08 |
| 2 | TAIL | 3:0 ITAIL | RO | 0x00 |
| 3 | DUTY | 5:0 duty code | RO | 0x20 |
| 4 | STATUS | 0 LOCKED, 1 CAL_FAIL, 2 DRIFT (TRACK at code 0 or 31 and a window asked for more), 3 LOSS, 4 REF_LOST (2 to 4 sticky, write 1 to clear), 5 DUTY_DONE, 6 TAIL_LIMIT | mixed | 0x00 |
| 5 | STATE | 3:0 sequencer state | RO | 0x00 |
| 6 | TRACK | 4:0 TRACK code | RO | 0x10 |

The `logic` bench builds the RTL in Icarus, runs the cocotb cases against the model's plant and
the reset test, and prints `failures`, `cases` and `unknown_outputs`. The cases run on two
simulators at once, longest first. The round trips from -40 to 125 C and back ramp 165 C in
500 us each way on each set's measured drift and check that VCTRL stays inside 0.55 to 1.25 V
and lock holds throughout, and the bench's own check of TRACK's spacing reads the RTL's wait.
Yosys maps the logic to 966 sky130hd cells (9,355 um2), 197 of them flip-flops (`yosys -c
tests/logic/synth.tcl` at 6b497ab).

The 1.6 us trials came with the longer walk. With the settling waits, the ss set reached its
band trials at another phase of the reference, and band 1's 0.8 us trial read VCTRL at 0.691 to
0.704 V against VLO at 0.694 V, depending on that phase, so a quarter of the start phases raised
CAL_FAIL in the model. The 1.6 us trial reads 0.727 V at every phase.

### Flow

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform sky130hd) on the RTL in a
run folder under `build/`, with `flow/config.mk` and `flow/antclk_logic.sdc`. The flow times and
repairs two corners, the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of
sky130_fd_sc_hd, with a 5 % derate on cells and nets at both and a hold margin of 0.1 ns. CLK62
is constrained at 16 ns and FB, which clocks the Gray counter on its falling edge, at 8 ns. The
comparator inputs and the reset are asynchronous, so they get half a period as a bound and no hold
check, and so do the crossings between FB and CLK62 (one FB period, or one CLK62 period where an
FB flag reaches the APB read data). The tree is built with SKIP_CTS_REPAIR_TIMING, and the
post-tree hook repairs timing against the SDC, as `signoff help closing` has it. The kit has no
125 C Liberty, so the slow corner is the 100 C view.

The `flow` bench runs the script and reads its figures from the flow's own reports: the router's
violation count (the detailed route's metrics, checked against its DRC report), and the worst
setup and hold slack of the two corners from a per-corner report that the final step writes,
checked against the flow's final metrics. A missing, garbled or disagreeing report fails the
bench. One `signoff sim` of the bench on the RTL of 4cacacd took 8 minutes of wall time and 6.7
processor minutes with other runs beside it, and gave the figures below, the same as the
clean-clone CI of 4ef46b8:

| Figure | Value |
|---|---|
| Violations after routing | 0 |
| Worst setup slack | 0.262 ns (slow; fast 2.067 ns) |
| Worst hold slack | 0.083 ns (fast; slow 0.205 ns) |
| Standard-cell area | 12,152 um2 (with tap cells, without fill) |
| Standard cells | 1,445, with the tap cells |
| Power at 62.5 MHz | 1.01 mW slow, 1.48 mW fast (OpenSTA's default activity, CLK62 and FB running) |

The tightest setup path runs from the APB address through the read multiplexer to PRDATA at the
slow corner, within the 40 % of the period that the SDC gives each side of the bus. STATUS's LOCKED bit
reads the lost-reference flag after its CLK62 synchroniser, while the LOCKED and EN pins take the
FB-domain flag directly, so the output stops within one FB period of a lost reference.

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

`.ci/run` on the clean clone of 4ef46b8 took 6,641 s (111 minutes) in all, on an eight-core
machine with nothing else running: the rows took 92 minutes and the fault runs 18 more. The run of
38712ae, the same code, took 6,419 s (rows 90, faults 16). CI stops a run at 120 minutes, so this
leaves 9 minutes, and the run is longer than CI's budget of 75 minutes (listed in
`signoff/pending`). No bench reads another bench's runs. `make test` runs
`signoff run` on `signoff/div2_4g.toml` (DRC, LVS, extraction, its row at three corners and its
fault, under a minute) beside the whole design's, which it runs with `-j 9`, and every ngspice
process of a sign-off run waits for one of eight slots (`antclk/slots.py`). `signoff run` starts
the benches at a corner nine at a time in the order of the rows, so `loop`, `model`, `logic` and
`flow` begin at once and the others follow as they end; the rows of `osc_temp` are all the
project's own, so it starts last, 55 minutes in, and its tt and ff runs end the rows. Minutes a
corner in the run of 4ef46b8, from the run folders' file times (first to last file written):

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 31.3 | 26.6 | 32.1 |
| model | 23.2 | 39.3 | 22.9 |
| osc | 11.6 | 10.2 | 13.2 |
| osc_start | 20.0 | 19.0 | 31.7 |
| osc_noise | 26.3 | 18.2 | 15.5 |
| osc_temp | 35.8 | 26.1 | 36.2 |
| pump, with 20 samples at tt | 17.3 | 9.5 | 9.3 |
| duty, with 20 samples at tt | 12.4 | 7.8 | 12.5 |
| bridge | 4.3 | 3.4 | 3.1 |
| div | 0.3 | 0.3 | 0.3 |
| flow (no corners) | 6.9 | | |
| logic (no corners) | 7.3 | | |
| faults, each on a copy of the project, all three | 17.9 | | |

Single benches, each timed by `/usr/bin/time` around one `signoff sim` at one corner with other
runs beside them on the same machine, took these processor minutes (user and system):

| Bench, corner | Processor minutes | Commit |
|---|---|---|
| loop, tt | 24.3 | dc1148c |
| loop, ss | 23.8 | 31626a6 |
| loop, ff | 28.0 | dd38dab |
| model, tt | 16.2 | dfeb8c4 |
| model, ss | 43.7, with the start code then at 14 (10 now) | 9c05117 |
| model, ff | 18.1 | 2296db7 |
| osc_start, tt | 28.5 | cbc7c73 |
| osc_start, ss | 33.1 | 31626a6 |
| osc_start, ff | 38.5 | 2b108e1 |
| osc_temp, tt | 58.4 | 6311827 |
| osc_temp, ff | 78.3 (24 minutes of wall time) | 2b108e1 |
| osc_noise, ss | 22.0 | 0e7e1ed |
| osc, tt / ss / ff | 6.9 / 7.2 / 8.8 | 44e9696 |
| pump with its 20 samples, tt | 13.7 | d8db567 |
| duty with its 20 samples, tt | 35.6 (30.3 in a run on a less loaded machine) | 7e25690 |
| flow | 6.7 | 4cacacd |
| logic | 9.8 | 4cacacd |

The oscillator deck costs about 2 ms a 5 ps step, most of it in the devices' evaluation. The
benches that need the oscillator's state read each state from its settled nodes by `.ic`, one
short run a state side by side: the loop and model benches' tail codes on their lock band, and
the start and temperature benches' codes around the kept one. The walks at the logic's pace from
rest are make targets. The duty bench settles its oscillator once at its corner, and its 20
mismatch samples calibrate at that settled swing, so each sample runs only its calibration. The
model bench runs only what its rows read: the noise runs and the phase-noise estimate at ss, where
the jitter rows stand.

The start bench and the oscillator runs of the `model` and `loop` benches load the tank with its
next stages alone (`loaded_vco` in `spice/loads.spice`): the divider's first two stages into
cml2cmos, and cml_buf with the duty DAC on its offset nodes into 200 fF a side. Their fit run
keeps the whole clock path, because the divider's latency and FB's rise time are read from it,
and so do the `loop` bench's transistor runs, the `duty` bench and the `pump` bench's tuning run.
The `osc` bench keeps 25 fF a side, because on the real next stages it took about twice its
minutes.

CI takes longer than the 30 minutes it aims at. The oscillator's benches need a few hundred
nanoseconds of 4 GHz transient for each tail code and band, because the envelope loop settles
over 300 ns. The whole PLL on transistors costs 9 to 13 ms a step, so a settling run on it would
take about 40 to 70 minutes a corner, which is why the `loop` bench splits it. With the flow in
and nothing shared, the run of 4ef46b8 ended 9 minutes inside CI's 120-minute stop on an idle
eight-core machine, so on a slower machine it could run past that stop and fail.
