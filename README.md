# antclk

antclk is the transmit clock of a die-to-die link chiplet on SKY130 at 1.8 V. It multiplies a
125 MHz reference by 32 to a 4.000 GHz differential CML forwarded clock, with an integer-N
charge-pump PLL built around a Q-enhanced Class-C LC oscillator, and trims the output's duty
cycle for double-data-rate use.

```
REF_IN -> ref_buf --REF--> pfd --UP/DN--> cp --> loop_filter --VCTRL--> vco --TP/TN--+--> cml_buf --> OUTP/OUTN
             |               ^                        |                              |       ^ OFS
             |               +--FB-- div8_tspc <- cml2cmos <- div2_2g <- div2_4g <---+   dcc_dac   duty_det
             +--CLK62--> logic (not built yet): BAND, ITAIL, HOLD_VCTRL, HOLD_VGB, EN, duty code
bias: bandgap current over a res_high_po resistor, 20 uA into every block
```

The oscillator is an NMOS cross pair on nfet_01v8_lvt whose gates are AC-coupled from the
opposite drains and biased from VGB through two resistors, with a bridging capacitor across the
gates that lifts the tank's Q. An envelope amplifier holds VGB at the supply for start-up and
then lowers it into Class-C. Tuning is a 4-bit bank of unit MIM cells and three groups of
AC-coupled MOS varactors at staggered bias.

## Results

Figures from schematics (kit devices, junction areas, estimated wire loads), none from extracted
layout yet. All come from one `signoff run signoff/antclk.toml` in `.ci/run` on a clean clone of
this version; the bench is named in the last column. The oscillator bench trims the tail and
finds the lock point at each corner: tail code 4, 6 and 1 and 4.000 GHz in band 7 at 0.951 V,
band 2 at 1.049 V and band 13 at 0.805 V at tt, ss and ff.

| Figure | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| Lock, largest REF-to-FB offset over the last 16 cycles | at most 50 ps | not measured yet | tt | schematic | bench `loop`, stopped before its lock run ended |
| Phase error at the first edge after the step | at least 500 ps | not measured yet | tt | schematic | bench `loop`, as above |
| Power, output buffer included | at most 40 mW | not measured yet | tt | schematic | bench `loop`, as above |
| Lowest frequency of bank and varactor | at most 3.92 GHz | 3.661 / 3.432 / 3.903 GHz | tt / ss / ff | schematic | `signoff run`, bench `osc` |
| Highest frequency of bank and varactor | at least 4.08 GHz | 4.384 / 4.141 / 4.638 GHz | tt / ss / ff | schematic | `signoff run`, bench `osc` |
| Smallest overlap of adjacent bands, share of a step | at least 30 % | 94.0 / 97.0 / 124.5 % | tt / ss / ff | schematic | `signoff run`, bench `osc` |
| Count error of the divide-by-32 chain at 3.4 and 4.6 GHz | 0 cycles | 0 | tt, ss, ff | schematic | `signoff run`, bench `div` |

![Tuning curves at tt](doc/tuning.png)

The closed-loop rows have no figure yet. The whole transistor loop did not finish within the
100 minutes a corner that one `signoff run` gave it (see Simulation cost), so those rows are open
in `signoff/pending` with every other row that is not met, each with its reason.

## Use

On a fresh machine with the tools below:

```
make lock    # closed loop at tt on transistors: lock figures and doc/lock.png
make test    # unit tests, then signoff run on signoff/antclk.toml
```

`make sim BENCH=osc CORNER=ss` runs one bench at one corner while designing, and `make plots`
redraws doc/tuning.png from the last tt runs of the `osc` and `loop` benches. Until the loop's cost comes down,
`make lock` stops at the bench's 15-minute limit before the lock run ends, so doc/lock.png does
not exist yet.

Tools: `signoff` (the sign-off command of this machine), ngspice 45, xschem, the sky130A PDK
under `$PDK_ROOT`, GNU make and Python 3 with the packages in `requirements.txt` (`.ci/run`
installs them). Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Closed-loop bench

The `loop` bench (`benches/loop.py`) runs every analog block as transistors at the corner it is
given. It first finds the preset that the logic would leave: the tail code whose settled VGB
lies inside the VGB_LO to VGB_HI window, then the band whose lock VCTRL is nearest 0.9 V, from
the oscillator with its real divider and buffer loads and VCTRL forced. The whole PLL then runs
with VCTRL held at 0.9 V while the oscillator settles, REF is placed 0.6 ns behind FB, and the
hold is released. The loop runs 1.5 us from there. The bench prints the largest REF-to-FB edge
offset over the last 16 reference cycles, the offset at the first reference edge after the
release, the supply power over those 16 cycles with the output enabled, and its steps and ms per
step. The logic's outputs are held at the preset codes, and the duty code sits at mid-scale.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics, one block each |
| `spice/` | hand-written levels: `vco`, `divider`, `output`, `pll` |
| `benches/` | ngspice decks and the closed-loop bench |
| `antclk/` | measurement code used by the benches |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review, failure notes, plots and the script that draws them |
| `tests/` | unit tests of the measurement code |

## Simulation cost

The whole PLL is about 580 transistors, about a third of them inside the kit's standard cells of the
detector, the reference buffer and the comparators. At 5 ps a step ngspice needs about three
Newton iterations a step, and evaluating the devices takes almost all of the time.

A 20 ns run of the whole PLL at tt took 12.1 ms a step (4,032 steps in 49 s, with other
simulations on the machine). The `loop` bench's preset search and warm-up took 17 to 27 minutes
a corner, and its 1.62 us lock run (about 324,000 steps) had passed 82 minutes at tt when the
run stopped it at its 100-minute limit; ss and ff stopped likewise. That `.ci/run` took 6,014 s
in all. Since CI has 120 minutes, the bench is now stopped at 15 minutes, and `.ci/run` takes
923 s (one run on a clean clone with an empty HOME). The transistor loop needs its cost cut (one process for warm-up and lock, a
cheaper preset) or, at ss and ff, the two-run scheme of the specification, with a behavioural
oscillator and dividers for the settling and ten reference cycles on transistors.
