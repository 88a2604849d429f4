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
and VGB_HI report, 0.57 to 0.75 of VDD. The coil is a pi model whose halves are coupled (k = 0.65), 2 nH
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
the drawn `div2_4g` extracted in every bench that holds it (Source says which), or from the model,
whose parameters those benches measure. They come from `.ci/run` on a clean clone of commit
308def7 with an empty HOME, which took 4,879 s and ended SIGNOFF OPEN; the clean-clone run of
8c17e7c gave every figure of the table the same. Every row with a bench was
met at every corner except `logic_bench` and, at ff, `pair_drain_gate_temperature`, and the flow
rows have no bench yet. Two of the three planted faults of the whole design were caught (the
pump's replica inputs swapped fail `static_phase`, the filter resistor's slipped decimal fails
`phase_margin`). The logic's took the logic bench from 2 to 25 failed cases of 27 (same run), but cannot
show as a passing row turned failing while `logic_bench` already fails. In the same run
`signoff/div2_4g.toml` ended SIGNOFF PASS, its layout fault caught by LVS (Drawn divider).

| Row | Limit | tt | ss | ff | Worst (corner) | Source | Bench, run |
|---|---|---|---|---|---|---|---|
| lock_typical | at most 50 ps | 11.97 | - | - | 11.97 (tt) | schematic, div2_4g extracted | `loop`, CI |
| lock_corners | at most 50 ps | 11.97 | 8.19 | 10.58 | 11.97 (tt) | schematic, div2_4g extracted | `loop`, CI |
| lock_start | at least 500 ps | 600.14 | 600.1 | 600.15 | 600.1 (ss) | schematic, div2_4g extracted | `loop`, CI |
| lock_count | at most 0 cycles | 0 | 0 | 0 | 0 (tt) | schematic, div2_4g extracted | `loop`, CI |
| lock_correction | at least 10 % | 62.82 | 59.95 | 51.92 | 51.92 (ff) | schematic, div2_4g extracted | `loop`, CI |
| model_agreement | at most 20 % | 4.85 | 4.74 | 3.7 | 4.85 (tt) | model against schematic, div2_4g extracted | `loop`, CI |
| power | at most 40 mW | 22.536 | - | - | 22.536 (tt) | schematic, div2_4g extracted | `loop`, CI |
| loop_bandwidth_low | at least 1.5 MHz | 2.817 | 3.321 | 2.98, 1.948 | 1.948 (ff) | model | `model`, CI |
| loop_bandwidth_high | at most 4.5 MHz | 2.817 | 3.321 | 2.98, 1.948 | 3.321 (ss) | model | `model`, CI |
| phase_margin | at least 55 deg | 62.15 | 59.89 | 62.61, 61.27 | 59.89 (ss) | model | `model`, CI |
| jitter | at most 1.5 ps | - | 0.608 | - | 0.608 (ss) | model, estimate | `model`, CI |
| jitter_stretch (stretch) | at most 1.2 ps | - | 0.608 | - | 0.608 (ss) | model, estimate | `model`, CI |
| lock_time | at most 20 us | 7.192 | 9.928 | 6.36 | 9.928 (ss) | model | `model`, CI |
| logic_bench | at most 0 checks | 2 | - | - | 2 (tt) | RTL | `logic`, CI |
| logic_cases | at least 6 cases | 27 | - | - | 27 (tt) | RTL | `logic`, CI |
| logic_reset | at most 0 outputs | 0 | - | - | 0 (tt) | RTL | `logic`, CI |
| flow_routed | at most 0 violations | - | - | - | - | RTL through the flow | `flow`, not built |
| flow_setup | at least 0 ns | - | - | - | - | RTL through the flow | `flow`, not built |
| flow_hold | at least 0 ns | - | - | - | - | RTL through the flow | `flow`, not built |
| tuning_low | at most 3.92 GHz | 3.63401 | 3.42891 | 3.83844 | 3.83844 (ff) | schematic | `osc`, CI |
| tuning_high | at least 4.08 GHz | 4.35722 | 4.14182 | 4.55269 | 4.14182 (ss) | schematic | `osc`, CI |
| band_overlap | at least 30 % | 190.577 | 156.925 | 229.346 | 156.925 (ss) | schematic | `osc`, CI |
| start_held | at most 50 mV | 8.45 | 4.67 | 12.97 | 12.97 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| class_c | at most 45 % | 35.45 | 44.9 | 30.67 | 44.9 (ss) | schematic, div2_4g extracted | `osc_start`, CI |
| no_squegging | at most 2 % | 0.855 | 0.699 | 0.762 | 0.855 (tt) | schematic, div2_4g extracted | `osc_start`, CI |
| bridge_impedance (stretch) | at least 0 dB | 0.013 | 0.006 | 0.026 | 0.006 (ss) | schematic | `bridge`, CI |
| bridge_distortion (stretch) | at least 0 dB | 0.053 | 0.101 | 0.044 | 0.044 (ff) | schematic | `bridge`, CI |
| oscillator_fom (stretch) | at most -172 dB | -175.66 | -173.13 | -178.52 | -173.13 (ss) | schematic, estimate | `osc_noise`, CI |
| ref_spur | at most -40 dBc | -80 | -90.9 | -84.6 | -80 (tt) | schematic, div2_4g extracted | `pump`, CI |
| static_phase | at most 30 ps | 2.61 | 1.68 | 7.69 | 7.69 (ff) | schematic, div2_4g extracted | `pump`, CI |
| static_phase_mismatch | at most 30 ps | 0.82 to 20.44 (20 samples) | - | - | 20.44 (tt sample 9) | schematic, div2_4g extracted | `pump`, CI |
| duty | at least 48.5 and at most 51.5 % | 49.986 | 50.167 | 49.984 | 50.167 (ss) | schematic, div2_4g extracted | `duty`, CI |
| duty_mismatch | at least 48.5 and at most 51.5 % | 49.569 to 50.566 (20 samples) | - | - | 50.566 (tt sample 17) | schematic, div2_4g extracted | `duty`, CI |
| no_glitch | at least 40 % | 45.24 | 44.4 | 45.9 | 44.4 (ss) | schematic, div2_4g extracted | `duty`, CI |
| quiet_until_lock | at most 10 mV | 3.537 | 3.816 | 2.399 | 3.816 (ss) | schematic, div2_4g extracted | `duty`, CI |
| output_swing | at least 300 mV | 424.8 | 379 | 437.8 | 379 (ss) | schematic, div2_4g extracted | `duty`, CI |
| divider_range | at most 0 cycles | 0, 0 | 0, 0 | 0, 0 | 0 (tt, 3.4 GHz) | schematic, div2_4g extracted | `div`, CI |
| lock_win_fb_ahead | at least 1 | 1 | 1 | 1 | 1 (tt) | schematic, div2_4g extracted | `pump`, CI |
| lock_win_fb_behind | at least 1 | 1 | 1 | 1 | 1 (tt) | schematic, div2_4g extracted | `pump`, CI |
| lock_win_fb_near | at most 0 | 0 | 0 | 0 | 0 (tt) | schematic, div2_4g extracted | `pump`, CI |
| ref_lost_vctrl_move | at most 100 mV | 52.63 | 42.49 | 60.42 | 60.42 (ff) | schematic, div2_4g extracted | `pump`, CI |
| ref_return_charge | at least 100 fC | 186.9 | 159.2 | 215.1 | 159.2 (ss) | schematic, div2_4g extracted | `pump`, CI |
| pair_drain_gate | at most 1.95 V | 1.736 | 1.477 | 1.782 | 1.782 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| pair_drain_gate_held | at most 1.95 V | 1.825 | 1.517 | 1.907 | 1.907 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| pair_drain_source | at most 1.95 V | 1.676 | 1.561 | 1.634 | 1.676 (tt) | schematic, div2_4g extracted | `osc_start`, CI |
| bank_drain_gate | at most 1.95 V | 1.761 | 1.681 | 1.841 | 1.841 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| bank_drain_source | at most 1.95 V | 1.37 | 1.294 | 1.451 | 1.451 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| varactor_oxide | at most 1.95 V | 1.411 | 1.344 | 1.478 | 1.478 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| thick_varactor_oxide | at most 3.3 V | 2.228 | 2.125 | 2.322 | 2.322 (ff) | schematic, div2_4g extracted | `osc_start`, CI |
| track_range_below | at most -100 MHz | -114.36 | -110.02 | -109.73 | -109.73 (ff) | schematic | `osc`, CI |
| track_range_above | at least 100 MHz | 113.93 | 113.28 | 108.46 | 108.46 (ff) | schematic | `osc`, CI |
| track_step | at most 10 MHz | 8.2075 | 8.29875 | 8.05667 | 8.29875 (ss) | schematic | `osc`, CI |
| track_tau | at least 5 us | 7.72251 | 10.038 | 5.92505 | 5.92505 (ff) | schematic | `osc`, CI |
| drift | at most 90 MHz | 70.46 | 81.22 | 57.61 | 81.22 (ss) | schematic, div2_4g extracted | `osc_temp`, CI |
| track_margin_below | at least 0 MHz | 15.91 | 10.45 | 24.08 | 10.45 (ss) | schematic, div2_4g extracted | `osc_temp`, CI |
| track_margin_above | at least 0 MHz | 22.21 | 15.31 | 29.88 | 15.31 (ss) | schematic, div2_4g extracted | `osc_temp`, CI |
| pair_drain_gate_temperature | at most 1.95 V | 1.89 | 1.524 | 2.056 | 2.056 (ff), missed | schematic, div2_4g extracted | `osc_temp`, CI |

The power row binds at tt and the jitter rows at ss alone, as the specification states them. The
model bench's preset keeps bands 6, 1 and 12 at tt, ss and ff. Its own search keeps the same
band at tt and ss, and band 11 at ff (VCTRL 0.726 V, where the preset's band 12 locks at 1.062 V),
so the ff cells of the bandwidth and phase margin rows give both bands. The mismatch rows hold 20 fixed-seed samples at tt, and `divider_range` holds two runs
a corner, at 3.4 and 4.6 GHz. `lock_win_fb_*`, `pair_*`, `varactor_oxide`,
`thick_varactor_oxide`, `bank_*`, `ref_lost_vctrl_move`, `ref_return_charge`, `drift` and
`track_*` are the project's own rows. The figures of merit and jitter are estimates from the impulse sensitivity and
`.noise`, since ngspice has no periodic noise analysis and its devices are silent in transient.
The closed loop's transistor run started within 0.968, 0.968 and 0.803 MHz and 0.152, -0.437 and
0.115 % of the open-loop run's frequency and swing at tt, ss and ff (the bench fails past 2 MHz or
1 %). It starts VCTRL below the lock point by the jump that the swing's onset gives it through the
varactors (9.61, 8.95 and 3.63 mV). These come from the loop bench's logs in the clean-clone CI
run of 308def7, the run of the table. An earlier version of the bench started ss 2.015 MHz off
and failed the check (Design failures, Benches).

What is not met, with its reason, is listed in `signoff/pending`:

- `logic_bench` misses 2 of its 27 cases, both on the high-capacitance, low-Kvco set (the ss set
  with its curves turned to 88 MHz/V). The monitor's window is 0.4 V wide, which at 88 MHz/V
  spans about 35 MHz against band steps of 40 to 52 MHz, so bands 7 and 8 leave a gap
  (`band_gap`, the first review's R1 case), and started at 125 C no band locks within 40 us
  (`temperature_hot_to_cold`). TRACK sits at code 16 through a search, so it cannot help there.
  The model's own search on that set raises CAL_FAIL at 125 C too (a listed xfail in pytest).
  Both need more window or more gain at that corner. The logic's planted fault therefore cannot
  show a passing row turned failing.
- The flow rows: the logic has not been through the OpenROAD flow yet.
- The tail trim keeps code 0 at ff, so it has no spare code below there, and class_c at ss has
  0.1 points of margin.
- `pair_drain_gate_temperature` misses at ff. At 125 C the walk climbs to code 6, where VGB
  settles at 1.065 V with 0.648 V of swing a side, and the pair reaches 2.056 V against 1.95 V.
  The swing's reference is a fixed fraction of VDD, so ff's 1.89 V gives the largest swing
  (Design failures, Oscillator).
- The band search still keeps only a band between VLO and VHI, its trials still last 0.8 us, and
  static phase is judged at 0.9 V alone (the last review's V2, V5 and V8).
- A TRACK step on the whole transistor loop (a make target of the plan) is not built.
- Smaller findings of the last review: the duty bench still calibrates at the swing of a short
  tail walk, the jitter estimate leaves out the dividers and the detector's flip-flops, the model
  takes the duty corrector's figures as typed values, and the `osc` bench loads the tank with
  25 fF a side.

The parameter sets in `tests/cases/` that the logic bench and the model's tests use come from
`make params` on this design (each file names its runs): the model, osc and osc_temp benches at
each corner at b7ce31a, one `signoff sim` run a corner, and the Makefile's `low-gain` step for
the high-capacitance, low-Kvco set. The sets keep band 6 at 0.835 V and 123.4 MHz/V at tt, band 1
at 0.735 V and 138.7 MHz/V at ss and band 12 at 1.064 V and 87.0 MHz/V at ff, and carry a drift
of 70.5, 81.2 and 57.6 MHz over -40 to 125 C.

The three plots below were drawn by `doc/plots.py` from the run folders of the CI run of 6336e60,
whose `osc`, `osc_noise` and `loop` benches are the same code as this run's; their rows gave the
same figures in both runs.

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

The `osc_start` bench walks the tail as the logic does: the first decision 512 ns after VGB is
released, then one code each 256 ns, one step back on VGB_LO. One run goes from rest at code 0 to
its first decision (the hold and the release), and one walks from two codes below the code that
the corner kept in earlier runs, again from lower where it does not climb. After the steady state
it holds VCTRL at 0 V and then at VDD, and two more runs hold TRACK at codes 0 and 31 at the kept
tail code, because TRACK's node takes about 0.4 us to follow the ladder even with TRACK_SET
high. The stress rows take the worst of every run, except `pair_drain_gate`, which keeps the
hold, the walk and the steady state, while `pair_drain_gate_held` reads the VCTRL and TRACK
holds. `make start-walk CORNER=...` runs the whole walk from code 0 instead, about 30 minutes.

The `osc_temp` bench first finds the lock band, the band whose frequency at VCTRL 0.9 V is
nearest 4 GHz at the corner's own temperature. It then runs that band at -40 C and at 125 C side
by side, each with the tail walked as the logic does: from code 0 where the end's kept code is 6
or less, and otherwise from two codes below it with a run from rest at code 0 beside it, as the
start bench's own walk (at ss and -40 C a walk from code 3 kept code 6 where the walk from code 0
kept 5). `make temp-walk CORNER=...` walks every end from code 0. It reads the frequency at VCTRL
0.55, 0.7, 0.9, 1.1
and 1.25 V, and runs TRACK at codes 1, 16 and 30 at both ends. It prints the drift (cold minus
hot at 0.9 V) and TRACK's margin on each side: its range over the usable codes less the drift
less the offset that a band kept at VMIN or VMAX leaves (f(0.7) - f(0.55), f(1.25) - f(1.1)),
the worse of the two ends.

## Closed-loop bench

The whole PLL on transistors costs about 12 ms a 5 ps step, so a run that settles from a phase
step takes about an hour a corner. The `loop` bench (`benches/loop.py`) therefore makes two runs
at each corner, as the specification allows, and each figure names its run.

First the bench finds the preset that the logic would leave. With the oscillator and its next
stages in place (`loaded_vco`: div2_4g into div2_2g and cml2cmos, cml_buf and the duty DAC into 200
fF a side, VCTRL forced through 200 ohm onto the loop filter) it finds the tail code that the
logic's start keeps, the lowest whose VGB_HI reads low. VGB falls as the code rises, so the code
that CI runs kept at the corner and the code below it run side by side first (the code above as
well where the kept code was the lowest), and a bisection of what is left follows where they do
not settle it. Each tail code's run starts from rest and lasts 532 ns, to the logic's first
decision 512 ns after VGB's release. The bench then reads all 16 bands at 0.9 V, and sweeps the band nearest 4 GHz there and
both its neighbours every 0.05 V. The band run and the sweeps start from the kept code's settled
state instead (VGB, the tail node and the envelope node by `.ic`, no hold on VGB, and a 20 ps kick
to its swing) and read after 50 ns, where a start from rest needs 150 ns. The band whose lock
VCTRL is nearest 0.9 V is kept. A fit run then settles that band near its lock VCTRL for 300 ns
on the whole clock path (the detector's FB input included), long enough for the envelope loop,
and reads seven points 0.05 V apart around it. From this run come f(VCTRL), the oscillator's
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
`bw_mhz`, `pm_deg`, `jitter_ps` (at ss, where the row is stated) and `lock_us`. Its tail trim
adds a code four away from the kept one, for the model's table of VGB over the codes. Its band
run, its first sweeps and its fit are the `loop` bench's, and it sweeps the kept band's
neighbours as well beside the fit. The two benches make each of these runs once at a corner: the
first to claim a deck runs it and the other reads its data (`launch` in `benches/decks.py`, by a
SHA-256 of the deck and the files it includes), and so are the tail trim's runs and the run at
the far temperature end.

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
Yosys maps the logic to 909 sky130hd cells (8,890 um2), 191 of them flip-flops (`yosys -c
tests/logic/synth.tcl` at 0520283).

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

`.ci/run` on the clean clone of 308def7 took 4,879 s (81 minutes) in all, on an eight-core
machine with nothing else running, against the 75-minute budget; the rows took 59 minutes and
the fault runs 22 more. The run of 8c17e7c before it, the same benches but for the two
changes below, took 4,999 s: rows 57 minutes, faults 26; the run of 3dace23 took 99 minutes.
`make test` runs `signoff run` on `signoff/div2_4g.toml` (DRC, LVS, extraction, its row at three
corners and its fault, under a minute) beside the whole design's, which it runs with `-j 9`.
`signoff run` starts the benches at a corner nine at a time in the order of the rows, so `loop`,
`model`, `logic` and `osc` begin at once and the others follow as they end; the rows of
`osc_temp` are all the project's own, so it starts last, 41 minutes in. Minutes a corner in the
run of 308def7, from the run folders' file times:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 24.7 | 34.2 | 28.4 |
| model | 21.1 | 33.3 | 24.3 |
| osc | 9.5 | 8.5 | 9.9 |
| osc_start | 11.6 | 13.0 | 9.7 |
| osc_noise | 8.5 | 13.1 | 11.1 |
| osc_temp | 14.3 | 17.8 | 10.8 |
| pump, besides 20 samples at tt (28 to 35 minutes in) | 7.4 | 9.4 | 8.4 |
| duty, besides 20 samples at tt (35 to 44 minutes in) | 3.0 | 3.3 | 2.3 |
| bridge | 2.3 | 3.0 | 1.7 |
| logic (no corners) | 5.7 | | |
| faults, each on a copy of the project: filter_resistor_decimal, logic_no_fifth_trial, replica_inputs_swapped | 21.7, 5.9, 9.9 | | |

Four things cut the run from 99 minutes (Design failures, Benches, CI past its 120-minute
stop). The `loop` and `model` benches make their tail trim, far-end trim, band run, first sweeps
and fit once at a corner between them: the first to claim a deck runs it and the other reads its
data (`launch` in `benches/decks.py`; a bench that reads a shared run prints its wait as that
run's cost). Every ngspice process of a sign-off run waits for one of eight slots
(`antclk/slots.py`), because sixteen copies of one oscillator deck on the eight cores took 91 s
where two rounds of eight took 82 s. The phase-noise estimate runs its kick runs and `.noise`
side by side. The start bench guesses code 6 at tt, which its walk keeps, so its TRACK end runs
no longer run twice. The run of 308def7 added two: `-j 9`, so that each planted fault runs its
three corners at once (with eight, signoff gave each fault two, and the filter fault's model
bench ran its third corner after the first two), and a walk from code 4 for `osc_temp`'s end at
ff and 125 C, whose walk from the lowest code had been the last run of the rows. Together they
took two minutes off: the faults took 22 minutes against 26, with the filter fault's three model
benches at once, but the rows 59 against 57, since nine benches at a time share the slots more
thinly and the rows now end with `osc_temp`'s walks from the lowest code at -40 C at tt and ss
(395 and 446 thousand steps), which start 41 minutes in.

Single benches at tt, each timed by `/usr/bin/time` around `signoff sim` at b729bb3 with other
runs beside them, took 52 (`duty` with its 20 samples), 26 (`osc_start`), 26 (`osc_temp`), 25
(`loop`), 12 (`osc_noise`), 11 (`pump` with its 20 samples) and 6 (`osc`) processor minutes, and
`model` at ss 36; the oscillator deck costs about 2 ms a 5 ps step, most of it in the devices'
evaluation.

The start bench and the oscillator runs of the `model` and `loop` benches load the tank with its
next stages alone (`loaded_vco` in `spice/loads.spice`): the divider's first two stages into
cml2cmos, and cml_buf with the duty DAC on its offset nodes into 200 fF a side. Their fit run
keeps the whole clock path, because the divider's latency and FB's rise time are read from it,
and so do the `loop` bench's transistor runs, the `duty` bench and the `pump` bench's tuning run.
The band run and the sweeps start from the trimmed code's settled state and read after 50 ns
instead of 150 ns, and the `model` bench's sweeps of its band's other neighbours run beside the
fit. The `osc` bench keeps 25 fF a side, because on the real next stages it took about twice its
minutes.

CI takes longer than the 30 minutes it aims at. The oscillator's benches need a few hundred
nanoseconds of 4 GHz transient for each tail code and band, because the envelope loop settles
over 300 ns, and the start and temperature benches walk the tail at the logic's pace, 256 ns a
code. The whole PLL on transistors costs 9 to 13 ms a step, so a settling run on it would take
about 40 to 70 minutes a corner, which is why the `loop` bench splits it. The budget with the
layout and the flow in is 75 minutes, which the run of 308def7 missed by 6 minutes before the
flow is in; what is left to cut is listed under ci-time in `signoff/pending`.
