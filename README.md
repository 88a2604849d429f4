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

Every figure below comes from schematics (kit devices, junction areas, estimated wire loads),
none from extracted layout yet, and from one `signoff run signoff/antclk.toml` made by `.ci/run`
on a clean clone of this version. The last column names the bench and, for the closed loop, the
run inside it.

| Figure | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Lock: largest REF-to-FB offset over the last 16 reference cycles | at most 50 ps | 4.70 ps | 12.59 ps | 10.66 ps | schematic, oscillator and dividers as a fitted phase model | `loop`, settling run |
| Phase error at the first reference edge after the step | at least 500 ps | 600.13 ps | 600.12 ps | 600.15 ps | schematic, as above | `loop`, settling run |
| Tank cycles in each FB cycle minus 32, largest in magnitude over ten cycles | 0 | 0 | 0 | 0 | schematic, every block | `loop`, transistor run |
| Share of the 0.6 ns step corrected in ten reference cycles | at least 10 % | 62.74 % | 62.34 % | 59.88 % | schematic, every block | `loop`, transistor run |
| Power from the supply, output buffer included | at most 40 mW at tt | 23.68 mW | 20.56 mW | 26.25 mW | schematic, every block | `loop`, transistor run |
| Tank frequency before the step against the open-loop run (bench check) | within 2 MHz | +1.05 MHz | +0.71 MHz | +1.06 MHz | schematic, every block | `loop`, transistor run |
| Tank swing before the step against the open-loop run (bench check) | within 1 % | -0.28 % | -0.23 % | -0.50 % | schematic, every block | `loop`, transistor run |
| Lowest frequency of bank and varactor | at most 3.92 GHz | 3.661 GHz | 3.432 GHz | 3.903 GHz | schematic | `osc` |
| Highest frequency of bank and varactor | at least 4.08 GHz | 4.384 GHz | 4.141 GHz | 4.638 GHz | schematic | `osc` |
| Smallest overlap of adjacent bands, share of a step | at least 30 % | 94.0 % | 97.0 % | 124.5 % | schematic | `osc` |
| Count error of the divide-by-32 chain at 3.4 and 4.6 GHz | 0 | 0 | 0 | 0 | schematic | `div` |

The power row binds at tt alone; the ss and ff figures are printed for planning. The closed-loop
figures come from the `loop` bench's two runs (see below). The settling run has the loop's path
on transistors and the oscillator and dividers as a phase model fitted at the same corner. The
transistor run has every block on transistors. Every other row of the specification is open in
`signoff/pending`, each with its reason.

![Settling run and the first ten cycles of the transistor run at tt](doc/lock.png)

![Tuning curves at tt](doc/tuning.png)

## Use

On a fresh machine with the tools below:

```
make lock    # loop bench at tt, about 15 minutes: lock figures and doc/lock.png
make test    # unit tests, then signoff run on signoff/antclk.toml
```

`make sim BENCH=osc CORNER=ss` runs one bench at one corner while designing, and `make plots`
redraws doc/tuning.png from the last tt runs of the `osc` and `loop` benches.

Tools: `signoff` (the sign-off command of this machine), ngspice 45, xschem, the sky130A PDK
under `$PDK_ROOT`, GNU make and Python 3 with the packages in `requirements.txt` (`.ci/run`
installs them). Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Closed-loop bench

The whole PLL on transistors costs about 12 ms a 5 ps step, so a run that settles from a phase
step takes about an hour a corner. The `loop` bench (`benches/loop.py`) therefore makes two runs
at each corner, as the specification allows, and each figure names its run.

First the bench finds the preset that the logic would leave. With the oscillator in its place
(bias, divider, output buffer and the detector's FB input on the tank, VCTRL forced through 200
ohm onto the loop filter) it trims the tail until VGB settles inside the window of VGB_LO and
VGB_HI (at ss no code reaches the window on the real bias, and the bench goes on with code 7;
see L2 in the review table), reads all 16 bands at 0.9 V, and reads the two bands that bracket 4
GHz every 0.1 V. The band whose lock VCTRL is nearest 0.9 V is kept. A fit run then settles that
band for 180 ns at its lock VCTRL and reads seven points 0.05 V apart around it, 30 ns each.
From this run come f(VCTRL), the oscillator's VCTRL input capacitance (charge into its VCTRL pin
at each step), the divider's latency (stage by stage), FB's rise time, and the oscillator's
settled VGB, tail node, envelope node and swing.

The settling run holds bias, ref_buf, pfd, cp, loop_filter and vctrl_mon as transistors. The
oscillator and dividers are one behavioural phase model built from the fit: a table of f(VCTRL)
integrated into FB's time advance, the input capacitance on VCTRL, the divider's latency to
first order, and a tanh-shaped FB with the measured rise time. Nothing in it switches at
4 GHz. The filter starts charged to the lock VCTRL and the detector's flip-flops start reset.
REF reaches the detector 0.6 ns after FB's first edge and the loop runs 1.6 us. The run prints
`phase_error_ps` (largest REF-to-FB offset over the last 16 reference cycles) and
`start_error_ps` (the offset at the first reference edge).

The transistor run has every block on transistors, with the output enabled and 200 fF on each
output. It starts from the fit run's settled state: the filter at the lock VCTRL, VGB, the tail
node and the envelope node by `.ic`, the varactor gates set off by as much as the swing's onset
moves them (read in a short kick run), the divider just after an FB edge, and a 20 ps current
kick that puts the tank at its settled swing. A short run with the reference held low gives FB's
first edge, and REF's first edge is placed 0.6 ns after it, so the loop sees the phase step and
no frequency step. The run fails when the tank's frequency before the step is more than 2 MHz,
or its swing more than 1 %, from the fit run's. At every corner it starts 0.7 to 1.1 MHz fast,
the rest of a start transient that is not fully understood yet (see the failure notes), which
the table's bench check row shows. The run lasts ten reference cycles and prints `count_error`
(tank cycles in each FB cycle minus 32, the largest in magnitude), `correction_pct` (share of
the step removed after ten cycles, negative for the wrong sign) and `power_mw` (supply power
over the ten cycles).

Read as a netlist, the transistor run's deck holds only the kit's devices and the estimated wire
loads between REF_IN and the outputs. Its sources are the supply, the logic's outputs, the
reference through 50 ohm with 100 ps edges, and the kick, which is zero after its first 20 ps.
The settling run's only behavioural element is the phase model that stands for the oscillator
and the dividers. The logic's outputs are held at the preset codes and the duty code sits at
mid-scale. The model's agreement with the transistors (`model_error_pct`) needs the model, which
is not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics, one block each |
| `spice/` | hand-written levels: `vco`, `divider`, `output`, and `pll` with its loop path and clock path |
| `benches/` | ngspice decks and the closed-loop bench |
| `antclk/` | measurement code used by the benches |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review, failure notes, plots and the script that draws them |
| `tests/` | unit tests of the measurement code |

## Simulation cost

The whole PLL is about 580 transistors, about a third of them inside the kit's standard cells of
the detector, the reference buffer and the comparators, and at 5 ps a step ngspice spends almost
all of its time evaluating devices. The `loop` bench's runs in the CI run of the results table,
with every bench's three corners side by side on eight cores:

| Run | On transistors | Steps | ms per step |
|---|---|---|---|
| fit run (the preset's runs use the same deck) | oscillator, divider, output buffer, bias, filter | 78,350 | 2.9 to 3.4 |
| settling run, 1.6 us | bias, ref_buf, pfd, cp, loop_filter, vctrl_mon | 82,402 | 3.3 to 3.8 |
| start, 12 ns with the reference low | every block | 2,424 | 7.4 to 14.0 |
| transistor run, ten reference cycles | every block | 18,136 to 18,298 | 13.2 to 15.5 |

The loop bench took 17 minutes at tt, 20 at ss and 22 at ff, and `.ci/run` took 1,392 s on a
clean clone with an empty HOME. A settling run on the whole transistor PLL would need about
320,000 steps at 12 ms, over an hour a corner, which is why the bench splits it.
