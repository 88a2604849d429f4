Design failures
===============

Each note gives what failed, why, and the fix that went in. They are grouped by block, in the
order they were met. Every figure here comes from a schematic simulation in ngspice at tt unless
another corner is named, made with scratch decks while the block was designed; those decks are
not kept in the project, and the benches under ``benches/`` repeat the figures that rows judge.

Bias
----

Mirror headroom
   The pfet_01v8 mirrors needed 1.48 V of source-gate voltage at 20 uA (W 16, L 4), which leaves
   nothing at a 1.71 V supply. The mirrors and the amplifier load now use pfet_01v8_lvt
   (0.8 to 1.04 V).

Length out of the model bins
   An nfet_01v8 with L = 40 stopped ngspice with "could not find a valid modelname". Lengths now
   stay at 20 um or less.

False resting point
   The core settled at 8.7 uA with both PNPs off, where VA = VB = I R and the amplifier's offset
   held it. R2 is now 5 % shorter than R1, so with the PNPs off VB sits below VA and the loop
   drives the current up.

Start-up stuck at 3 uA
   A pfet pull-down only brought the mirror gate to about 1.2 V, and the detector let go at
   about 3 uA, where the amplifier's inputs (0.13 to 0.19 V) are still off. Start-up now copies
   the core current into a 100 kohm res_high_po and an inverter drives an NMOS pull-down, which
   lets go only once the amplifier's inputs are in range.

Slow settling at 125 C
   Settling took 1.0 to 1.1 us because the amplifier drives about 8 pF of mirror gates. The
   amplifier's tail went from 5 to 10 uA; settling is now 0.6 us at the hot corners.

Amplifier offset
   The amplifier has about 3.4 mV of systematic offset, so changing its tail moved the output by
   1.3 %. R0, R1 and R2 were trimmed back. A later change to the amplifier needs that trim again.

Oscillator
----------

Kit varactor Q
   The kit's cap_var_lvt has a Q of only 2 to 3 at 4 GHz, which pulled the tank's Rp from 553 to
   about 425 ohm. The varactors are now inversion-mode nfet_01v8_lvt devices, with a Q of about
   250.

Gate swing too small for Class-C
   With the bridge dividing the gate swing to 0.6 of the tank's, the pair did not reach Class-C.
   The coupling capacitors are larger and the bridge smaller, for a ratio of about 0.8.

Detector above the supply
   PMOS followers straight on the tank would have to sit above VDD. The detector gates are now
   AC-coupled and biased at 0.7 V.

Bank too low
   The first fixed capacitor put the top band at 3.62 GHz. It was trimmed.

Band sweep reading the wrong supply
   The oscillator deck's ``alter`` of the band inputs used ``.param vdd``, which ngspice did not
   see there, so every band gave the same frequency. The deck reads the supply from the source
   (``@vdd[dc]``).

Threshold shift from comparator kickback
   The clocked comparators of env_amp kicked the high-impedance taps of their reference divider
   down at every clock edge, so VGB_LO and VGB_HI switched about 0.1 V away from their taps. A
   MIM from each tap to VSS holds the thresholds within 15 mV.

No start at ss
   At ss each device of the 24 um pair gave only 8.8 mS at 2.2 mA against about 5.5 mS of tank
   loss at 3.5 GHz (the coil's Q falls to about 6.7, and the bank's on-switches add loss), so the
   tank's net conductance was positive in bands 7 and 15 even with VGB at the supply. The pair is
   now 96 um, which gives -2.7 mS in band 7 at the reset tail code, and the fixed bank capacitor
   was cut to hold the tt tuning.

No tail code inside the window
   The first envelope amplifier had a high gain, while the swing hardly depends on VGB as long as
   the tail stays saturated. VGB therefore sat either at the tail's starvation edge or near the
   supply, and one tail code moved it by up to 0.9 V at ff against a 0.45 V window. The amplifier
   is now degenerated, with a resistive load on VGB, so it maps the swing onto VGB at about
   1.1 V/V. One code moves VGB by 0.06 to 0.19 V over the corners against a window of about
   0.3 V.

Tail range short at ss
   A 4.5 mA tail reached only 0.42 V a side at ss. The trim now spans 1.44 to 5.22 mA in steps of
   0.54 mA.

Degenerated amplifier starving its tail
   Source resistors into one shared tail dropped 0.45 V. The amplifier has split tails with one
   resistor between the sources.

VGB clipped at small swing
   The detector's input device went into triode near 1.27 V of VGB, so VGB_HI could never be
   reached at tt. The detector and replica bias came down by 0.15 V.

Lock point moving with the swing
   Once the swing rose to 0.59 V a side, band 7 locked at 1.04 V instead of near 0.9 V. The fixed
   bank capacitor went from 14.9 to 14.8 um, which puts the tt lock at 0.878 V.

Bank short at ff
   With 4 um unit cells band 15 reached only 3.924 GHz at ff, 4 MHz above the lowest frequency
   that the specification asks for, while ss had 51 MHz to spare at the top. The unit cells are
   now 4.1 um and the fixed capacitor 14.75 um, which gives 3.903 GHz at ff and 4.141 GHz at ss.

Pair running Class-AB
   The first ``osc_start`` runs, from rest on the real bias with the search stepping up from the
   lowest tail code, trimmed to code 3 at tt, 7 at ss and 1 at ff, and each pair device carried
   current for 56.9 %, 65.1 % and 51.8 % of a period (``osc_start``, schematic, before the coil's
   halves were coupled). The gate swing was about 0.7 of the tank's, so the DC gate-source bias
   had to sit above threshold to carry the tail current. The coupling capacitors went from 14 to
   28 um (gate swing 0.92 of the tank's), the bridge from 3.5 to 2.5 um, and the pair from 96 to
   104 um.

Envelope loop without authority
   With a current-source tail the swing hardly depends on VGB, since the tail capacitor lets the
   pair's sources follow the gates. VGB only acted once the tail source starved, so it settled at
   the pair's DC gate-source bias plus the tail's knee. That bias moves from about 0.23 V at ff
   (deep Class-C) to 0.6 V at ss, so no fixed VGB window held the knee at both corners: a trial
   with drain resistors setting the knee put VGB at 0.92 V at ff, below the window. The tail
   current now flows through a wide nfet (MC) whose gate is VGB, under a mirror that caps it at
   the code's current, so VGB sets the current at every corner. The envelope amplifier lost its
   resistive load and most of its degeneration, and its tails went from 10 to 40 uA a side.

Comparator kickback on VGB
   Once VGB became a high-impedance node, the window comparators' kickback at each 62.5 MHz edge
   moved the tail current and left 2.3 % of amplitude ripple at ff with a 3 um capacitor on VGB.
   The capacitor is now 20 um, and the ripple is 1.1 to 1.3 %.

Envelope settling read as squegging
   On the lock band at ss the envelope figure read 4.632 % (band 2) and 4.884 % (band 1) against
   2 %, both at code 11, whose state run starts with VGB at the top of its range. The run's
   settled test looked at VGB alone and passed at 320 ns, while the swing was still falling by
   about 1 % a chunk as the tail node settled. A 3 us run of that state (band 2, code 11) showed
   no periodic envelope, with the swing flat from 512 ns and 0.76 % of cycle-to-cycle spread. A
   state run now also waits until the tank's peak has moved less than 1 mV in each of its last
   two chunks, and ``osc_start`` at ss reads 0.834 % on band 1 (schematic).

VGB ripple read as a move
   With the swing test in, ``osc_temp`` at ff failed: code 1 at -40 C never settled in 4.1 us.
   Its swing had been flat for microseconds, but VGB carries about 8 mV of ripple near 55 MHz
   there, and the sample at each chunk's end caught it 7 mV apart, alternately up and down, so
   neither VGB test passed. Each chunk now reads VGB's mean over the chunk, and a VGB whose last
   two changes swing back and forth inside the 5 mV tolerance counts as settled.

Tail search out of the window at ss
   With the pair at 128 um and a 400 x IB top code the search at ss ended at code 7 with VGB at
   1.363 V, above VGB_HI (1.334 V). The codes now run from 88 to 424 x IB in steps of 48, with
   12 kohm x IB of drain resistance and a 1000 um MC. ``osc_start`` at ss ends at code 7 with VGB
   at 1.243 V, inside the window.

Tail search past the window at ff
   With a 96 x IB floor ff's first code put VGB at 1.076 V, on the window's lower edge, and the
   next code at 0.93 V, where the pair's drain-gate voltage passes 1.95 V. An 80 x IB floor was
   short of the swing and sent VGB to the top. The floor is 88 x IB, and ``osc_start`` at ff
   settles at code 0 with VGB at 1.179 V.

Bank short at ss after the wider pair
   The 128 um pair lowered the tank by about 1.5 % and band 0 reached only 4.074 GHz at 1.4 V at
   ss. At 104 um it reaches 4.130 GHz (``osc``, ss, schematic).

Envelope loop pulling the wrong way at -40 C
   In the ``osc_temp`` bench's cold run (tt process, -40 C) VGB kept falling after release
   while ENV sat above REFS, and the oscillation died within 400 ns. The envelope amplifier's
   pfet mirror needed about 1 V of source-gate voltage cold, which left its ENV input device in
   triode, and the degeneration resistor then steered the tail current to the REFS side. The
   mirror is now on pfet_01v8_lvt, and the same case holds 0.53 V a side with VGB at 1.59 V,
   asking for the next tail code.

Temperature budget of one band, attempt 1 (not kept)
   The varactor taps VB0 and VB1 come from a resistor ladder on VDD and do not move with
   temperature, while band 7 at VCTRL 0.9 V falls by 47.6 MHz from -40 to 125 C (``osc_temp``,
   tt, schematic). With a 45.5 MHz band step and a local Kvco of 123 MHz/V the budget needs
   93.1 MHz against 85.9 MHz in the controlled 0.7 V.

   A scratch deck of the oscillator with its bias (band 7, fixed tail code, VCTRL 0.9 V through
   200 ohm, 300 ns, schematic) put the frequency's sensitivity at -29 MHz/V to VB0 and
   -55 MHz/V to VB1 at tt and 27 C, so the taps had to fall by about 4 mV/C, twice the slope of
   one VEB. A PNP diode under a mirrored IB with a resistor string above it gave only
   -1.5 mV/C, because IB times a high_po resistor rises with temperature. Attempt 1 took the
   taps from a VEB multiplier: a pnp_05v5 shunt regulator holding VB1 at about 2.3 VEB, fed
   30 uA from a pfet mirror of IB, with VB0 tapped off its divider, an nfet mirror drawing 6 uA
   from the base node so that VB1 sat at 1.39 V at 27 C, and a 30 um MIM on each tap. At tt the
   taps ran from 1.63 and 1.18 V at -40 C to 0.98 and 0.67 V at 125 C. The top group stayed on
   VDD.

   In the scratch deck the drift of band 7 at 0.9 V fell from 47.7 to 5.0 MHz at tt and from
   56.2 to 22.0 MHz at ss. At ff, with tail codes 0 cold and 2 hot, it went from 38.2 MHz
   slower to 10.8 MHz faster hot. The ``osc_temp`` runs at the three processes (schematic) gave
   these figures.

   ========  =========  ==========  ===============  ==============  ==========  ==========
   Process   Drift      Band step   Kvco cold, hot   Budget needed   Range       Margin
   ========  =========  ==========  ===============  ==============  ==========  ==========
   tt        3.5 MHz    45.3 MHz    159.9, 81.3      48.8 MHz        56.9 MHz    +8.1 MHz
   ss        20.4 MHz   46.5 MHz    153.7, 81.6      66.9 MHz        57.1 MHz    -9.7 MHz
   ff        -11.6 MHz  43.8 MHz    160.0, 81.6      55.5 MHz        57.1 MHz    +1.7 MHz
   ========  =========  ==========  ===============  ==============  ==========  ==========

   Kvco is in MHz/V, and a negative drift means that the part runs faster hot. The budget
   closed at tt and narrowly at ff, but missed at ss. Shifting the two lower taps while the top
   group stays on VDD acts like raising VCTRL against those groups alone, so hot the 0.9 V
   point sits where only the VB1 group still tunes, and Kvco fell from about 155 MHz/V cold to
   82 MHz/V hot, below the 123 MHz/V of the fixed ladder. A larger slope would cancel more of
   the ss drift and lower the hot Kvco further. The ``osc`` rows and the overstress rows of
   ``osc_start`` were still met at every corner, but the phase-noise bench's source list did not
   yet know the new tap circuit.

   The circuit was not kept, since it trades the smallest Kvco for drift and still misses at
   ss. The next attempt moves the top group with the other two, so that the stagger keeps its
   shape and only slides along VCTRL, and re-centres the bank for the lower taps at 27 C.

Temperature budget of one band, attempt 2 (not in the design yet)
   The second attempt moves all three groups together, so that the stagger slides along VCTRL
   and keeps its shape. A pnp_05v5 shunt regulator holds the top tap VB2 at about VEB plus the
   VGS of a threshold replica (an nfet_01v8_lvt diode under its base divider), VB1 and VB0 hang
   0.21 V apart below it on high_po steps carrying 10 uA from an IB mirror, the top group's bias
   resistors move from VDD to VB2, and the bank's fixed capacitor goes from 14.75 to 14.72 um to
   keep band 7 at tt on 4.0 GHz at 0.9 V. The taps fall 2.2 to 2.5 mV/C. With the 0.4 V steps of
   the old ladder the top tap could not sit high enough below the 1.71 V supply cold, the 0.9 V
   point moved to the top of the stagger, and band 7 at tt drifted 16.3 MHz with Kvco falling
   from 124 to 88 MHz/V hot (scratch deck of attempt 1), which is why the steps are smaller.

   The ``osc_temp`` bench (schematic) now closes the budget at every process: tt needs 46.4 MHz
   against 81.1 MHz with 0.3 MHz of drift, ss 62.9 against 74.9 MHz with 15.5 MHz of drift and
   ff 57.5 against 87.7 MHz with band 7 12.7 MHz faster hot. Kvco at 0.9 V is 176 / 116, 163 /
   107 and 190 / 125 MHz/V cold / hot. The ``osc`` bench at ff and ``osc_start`` at ss and ff met
   their rows. The drift is still outside the +/-10 MHz aimed for at ss and ff, and Kvco cold and
   at 27 C is now 155 to 195 MHz/V, above the 110 MHz/V that the pump current was sized for, so
   the loop's bandwidth would rise unless Icp falls with it.

   With the phase-noise bench's sources rewritten for the tap circuit (the regulator, the two
   tap resistors and the sink, each read as current into its held tap), ``osc_noise`` puts the
   figure of merit at -168.3, -169.3 and -167.0 dB at tt, ss and ff (schematic, estimate),
   against -172 dB and the present design's -179.8, -174.6 and -183.8 dB. The varactor bias
   alone gives -103.9, -106.8 and -101.4 dBc/Hz at 1 MHz, mostly the regulator's flicker noise.
   The ``model`` bench gives bw 3.94, 3.67 and 3.85 MHz, margin 59.9, 58.1 and 62.1 deg, lock
   6.7, 7.7 and 6.0 us and jitter 0.653 ps at ss (model), all within their rows, with Kvco at the
   lock point near 155 to 165 MHz/V and the pump unchanged. The ``loop`` bench at tt stopped at
   its start check, 2.31 MHz off the open-loop run against the 2 MHz it accepts. The circuit is
   not in the design: its tap noise has to come down first (more filtering between the taps and
   the varactor gates, or a quieter reference), and the pump current has to follow the higher
   Kvco.

   Its hot ``osc_temp`` run at the ff process and supply put the pair's drain-gate voltage at
   1.973 V at tail code 2, above 1.95 V, and attempt 1's at 1.964 V at the same code. The present
   design does the same: ``osc_temp`` at ff (``signoff sim signoff/antclk.toml osc_temp --corner
   ff``, schematic) trims code 0 at -40 C, and hot the tracker's two codes up leave the pair's
   drain-gate voltage at 1.954 V. The ``osc_start`` rows cover only each corner's own temperature,
   so fast and hot is in no row yet, and the finding is listed until the crossings runs cover it.
   The same run closes the band budget at the ff process, 82.1 MHz needed against 91.2 MHz,
   with 38.2 MHz of drift and Kvco at 145.8 and 130.2 MHz/V cold and hot.

Bank switches above 1.95 V when off
   Each cell's switch nodes A and B were biased from TP and TN through 258 kohm, so they sat at
   VDD, and an off cell's nodes follow the tank through its MIMs. In band 7 at tt (bit 3 off,
   tail code 2, VCTRL 0.9 V) A3 swung from 1.24 to 2.33 V, and at ff in band 13 A1 peaked at
   2.48 V settled and 2.53 V just after release. The off switch and its 0.5 um pull-downs, with
   their gates at 0 V, saw that as drain-gate and drain-source voltage above the kit's 1.95 V in
   normal lock at every corner, and no row looked at the bank.

   The off nodes now hang from OFF_BIAS, a tap near half the tank's DC. Two 31 kohm res_xhigh_po
   run from TP and TN to the tap and two more in parallel run from the tap towards ground, and a
   200 fF MIM holds it against the tank's common mode at 8 GHz. The bank has no supply pin, so
   we take the tap from the tank's centre, which sits at VDD through the coil. The tank sees the
   divider as 62 kohm differential, about 0.9 % of Rp. Each on cell's bias resistors draw about
   3 uA from the tap, so it sits at 0.939 V with every cell off and 0.814 V in band 7
   (operating point at tt, schematic).

   The ``osc_start`` bench now saves every A, B and BAND node and prints the worst drain-gate and
   drain-source voltage over the switches and pull-downs of all cells, on and off, as
   ``bank_vdg_v`` and ``bank_vds_v``. Its band 7 has bits 0 to 2 on and bit 3 off. With OFF_BIAS
   alone and the pull-downs on ground (commit 2e56dfb, schematic), the off node A3 stayed within
   0.18 to 1.41 V at tt and ff, but the drain-gate figure moved to the on cells: 1.866 V at tt
   and 1.953 V at ff. An on cell's nodes follow the tank's common mode at twice the frequency
   (1.83 to 1.95 V at ff during the hold) through the MIMs, because the 0.5 um pull-downs cannot
   hold them against it, so they dipped to about -0.065 V at every corner while the gate sat at
   VDD, 1.89 V at ff. The original bank did the same in its on cells.

   The pull-downs therefore return to ON_BIAS, a second tap at about 90 mV on the same divider,
   made by a 1.4 kohm res_high_po to ground and held by a 390 fF MIM. A scratch run of the ff start
   deck over its first 40 ns with this tap kept the on nodes within 0.03 to 0.17 V, for
   1.860 V of drain-gate voltage, and moved the off node A3 to 0.37 to 1.43 V. The on switches
   lose about 90 mV of gate drive, which we estimate raises their resistance by about 7 %. The
   runs of ``signoff sim signoff/antclk.toml osc_start`` on this bank (commits eeb483f and
   62daa94, which differ only in the schematic's labels, schematic) give these figures.

   ======  ==============  ==============  ==========  ==========  =========
   Corner  Off node A3     On node A2      bank_vdg_v  bank_vds_v  class_c
   ======  ==============  ==============  ==========  ==========  =========
   tt      0.230..1.454 V  0.022..0.176 V  1.778 V     1.454 V     35.79 %
   ss      0.221..1.327 V  0.023..0.178 V  1.687 V     1.327 V     44.32 %
   ff      0.256..1.453 V  0.030..0.166 V  1.860 V     1.453 V     31.73 %
   ======  ==============  ==============  ==========  ==========  =========

   The drain-source figure reads each node against ground, which is also the pull-downs' body,
   so it bounds their drain-source voltage from above. At ff the pair's figures, the conduction
   share and the frequency barely moved (31.72 to 31.73 %, 4.2089 to 4.2093 GHz, tail code 0 in
   both). At ss the conduction share rose from the last CI run's 44.15 to
   44.32 %, still at tail code 7, which leaves 0.68 points to the row.

   The ``osc`` bench at tt with OFF_BIAS alone (commit 06a545e, schematic) gave 3.644 GHz at the
   bottom, 4.367 GHz at the top and 175.2 % overlap, against 3.642, 4.376 and 171.5 % from the
   last CI run. The lower bias raises the off switches' junction capacitance, so band 0 lost
   9 MHz. With ON_BIAS as well (commit 62daa94) the same bench gives 3.643 GHz, 4.368 GHz and
   173.8 %, and band 7 still reaches 4.000 GHz at 1.044 V, as before.

Upper varactor oxides at low VCTRL
   The top varactor group sat on VDD, so at ff in band 13 its oxide passed 1.95 V once VCTRL fell
   below about 0.41 V, and a band trial that runs too fast or the one pump pulse before a lost
   reference is caught takes VCTRL that low. The middle group is now nfet_g5v0d10v5 (W 36, L 1) on
   VB1 (1.29 V) and the top group the native nfet_03v3_nvt (W 40, L 0.9) on a new VB2 tap (1.45 V),
   both thick oxide. The native device's threshold sits near zero at its shortest length, which
   would put its step above the tuning range, so it is drawn at 0.9 um, the longest length of its
   model bins, where its step falls near 1.3 V. In a scratch sweep of the branch's capacitance
   at 4 GHz the three groups then step near 0.5, 0.65 and 1.3 V, against 0.5, 0.85 and 1.3 V before,
   and span 95 fF a side from 0.4 to 1.4 V against 94 fF. The thick devices add about 29 fF a side of
   fixed capacitance, so the bank's fixed MIM went from 14.75 to 14.52 um. The tap chain stays on
   res_high_po (see the note on res_xhigh_po below). ``osc_start`` now holds VCTRL at 0 V and then
   at VDD for 100 ns each after its steady state, through the bench's own 200 ohm and filter, and
   reads the thin and thick groups apart.

   ``signoff sim signoff/antclk.toml osc --corner X`` on the schematic of commit 09cbdcd gave these
   tuning figures. Band 7 spans 3.911 to 4.029 GHz over 0.4 to 1.4 V at tt, and 4.000 GHz is held
   in band 6 at 0.77 V at tt, band 1 at 0.86 V at ss and band 12 at 0.73 V at ff.

   ======  ==========  ===========  ===========
   Corner  tuning_low  tuning_high  overlap
   ======  ==========  ===========  ===========
   tt      3.634 GHz   4.360 GHz    184.1 %
   ss      3.411 GHz   4.114 GHz    157.4 %
   ff      3.858 GHz   4.591 GHz    213.8 %
   ======  ==========  ===========  ===========

   ``signoff sim signoff/antclk.toml osc_start --corner X`` (bench of commit 95e17f1, schematic)
   gave the oxides below, with VCTRL at 8 to 10 mV and within 14 mV of VDD at the ends of the
   holds. The thick groups' row takes 3.3 V, the native device's rating in the kit's device list.
   The other stress rows, conduction and envelope held as well (ss: code 7, 44.55 % conduction).

   ======  ===============  ================  ==========  ==========
   Corner  varactor_oxide   thick oxide       class_c     tail code
   ======  ===============  ================  ==========  ==========
   tt      1.409 V          1.831 V           36.00 %     2
   ss      1.346 V          1.746 V           44.55 %     7
   ff      1.470 V          1.913 V           32.12 %     0
   ======  ===============  ================  ==========  ==========

   ``signoff sim signoff/antclk.toml osc_noise --corner X`` (commit 1cba5e6, schematic) gave a
   figure of merit of -179.66 dB at tt and -176.10 dB at ss (estimate, against -172 dB), with
   -115.0 and -112.9 dBc/Hz at 1 MHz. The varactor bias group is still the largest at -117.0 and
   -115.3 dBc/Hz, and the new tap's step resistor adds -130.2 and -127.8 dBc/Hz. The thick devices'
   channels are not among the bench's sources, and no device part read negative in these runs, but
   the sum now clips a negative part to zero in case one does.

   The new curve costs the temperature round trip a band kept cold. In the model bench of the
   clean-clone CI of 500a91f (model, fed by that run's block runs) a band kept at -40 C needs
   1.373, 1.269 and 1.105 V at 125 C at tt, ss and ff, against 1.215, 1.120 and 1.020 V before,
   while a band kept hot needs 0.665, 0.569 and 0.474 V cold against 0.599, 0.402 and 0.296 V. On
   the parameter sets of this design the logic bench's ``temperature_cold_to_hot`` case now misses
   as well (band 2 of the low-gain set runs from 0.955 to 1.487 V), so ``logic_bench`` misses 3
   cases against 2. The fix is the temperature budget's, still open (TRACK, attempt 3 below).

Temperature budget of one band, attempt 3: TRACK (not kept)
   The plan's slow tracking path was built: a ``vco_track`` leaf with three staggered varactor
   groups a side on a node fed by a 4-bit R-2R ladder through 2.5 Mohm and 2 pF (about 5 us),
   bypassed on HOLD_VCTRL, ``rtl/track_control.sv`` (centre code from reset and through every
   search, one step toward VMID after a 64-cycle window outside VLO to VHI, then 32 windows'
   wait, DRIFT only at the end codes), TRACK in the model, and six logic bench cases. In the
   logic bench (model, the plan's 8 MHz a code) lock held from -40 to 125 C and back on every
   parameter set, and TRACK took exactly the two expected steps with the lock 10 MHz past VHI or
   VLO. The ``osc`` bench at tt gave 61.3 MHz below the centre code and 50.1 MHz above it
   (schematic), short of the 56 MHz that ss needs above it. The leaf and its bench runs added
   about a fifth to every oscillator deck's step, three 200 ns runs to each ``osc`` corner and
   14 minutes to the logic bench, and with the other repairs CI was on course for more than its
   120 minutes, so it was taken out. The next attempt needs the CI time back first.

Tail trim, attempt 1: 4 bits of about 13 % (not kept)
   A geometric 4-bit DAC for ITAIL (79 to 500 x IB, 11.7 to 14.2 % a code over the corners in a
   scratch deck) with a 1.04 us RC on the tail's reference after lock was built, with the logic
   and the model at 16 codes. The ``osc`` bench at tt kept code 6 and moved 0.75 MHz for one
   code, the model bench's tail search kept codes 7, 13 and 3 at tt, ss and ff, and the start
   bench at ff ended at code 2 with 32.1 % conduction and every stress row met (schematic). The
   fourth 200 ns run in the tail bisection of the loop and model benches and the longer start
   walk put CI past its limit with the other repairs, so it was taken out. The tail search in
   those benches needs to be cut to the codes near the window before the trim goes back in.

Oscillator decks a third slower from res_xhigh_po
   Drawn on res_xhigh_po, the TRACK ladder and the bank's two new taps made every oscillator deck
   about 40 to 75 % slower a step. The kit's xhigh_po body is a resistor whose value is an
   expression of its own voltage and the substrate's, evaluated at every iteration, while
   res_high_po's is a plain model resistor. Over 20 ns of the ff start deck, three runs side by
   side, the deck took 28.5 s as first drawn and 20.1 s with those resistors on res_high_po at
   2000/325 of their length (scratch runs outside signoff). The bank's taps are on res_high_po
   for that reason.

TRACK varactor as one group
   One varactor pair on the TRACK node puts its whole step into about 0.8 V of the ladder's 0 to
   1.69 V. In a scratch sweep at tt (band 7, VCTRL 0.9 V) one nfet_01v8_lvt pair of W 27 behind
   12.3 um MIMs moved the tank 49 MHz, 6 MHz of it in the steepest 0.1 V, so a pair large enough for
   56 MHz either side steps far more than 10 MHz a code in the middle and almost nothing at the
   ends. Three groups 0.6 to 0.77 V apart still rippled from 6.4 to 10 MHz a code. The varactor is
   now four groups of native thick-oxide pairs (nfet_03v3_nvt, W 21, L 0.9, behind 9.3 um MIMs)
   whose gates sit at 0.2, 0.73 and 1.26 V and VDD, so each group's step overlaps the next.

TRACK sized away from the lock band
   The first sizing sweeps ran in band 7, near 3.8 GHz once TRACK's own capacitance is added. A
   capacitance step moves the frequency by about the cube of the frequency, so the same varactor
   gives about 17 % more at 4 GHz, and a design that stepped at most 10.0 MHz in band 7 would step
   over 11 MHz at the lock band. The sweeps were redone at each corner's lock band (6 at tt, 1 at
   ss, 12 at ff) with the bank's fixed MIM trimmed first.

Bank's fixed MIM with TRACK at code 8
   TRACK at code 8 pulled band 7 at 0.9 V down by about 150 MHz in the scratch sweeps at tt. The
   bank's C1 went from 14.52 to 13.4 um. Over 20 ns at tt in band 6 at 0.9 V (scratch decks) the
   tank then ran at 4.0171 GHz, against 4.0159 GHz for the oscillator without TRACK and with the old
   C1.

TRACK offsets read from altered sources
   The ``osc`` bench first stepped TRACK by altering its sources in place, with no new parse. At ss
   those runs started from another state than a parsed run and read about 6 MHz higher, so code 0
   read -56.6 MHz and the step from code 8 to 12 read 11.2 MHz a code. Each code is now parsed
   again with ``alterparam`` and ``reset``, like the band points, and the same bench at ss then
   read -61.5 MHz and 9.4 MHz a code (``signoff sim signoff/antclk.toml osc --corner ss`` on the
   schematic of commit 8408d2e).

TRACK filter resistor drawn short
   The filter resistor was first sized from a check that printed the sum of two resistors as the
   value of one (133 kohm for 100 um), so it came out at 890 um and the filter's time constant at
   5.97 us at tt, which falls under 5 us at ff. res_high_po 0.35 um wide is about 1 kohm/um at tt,
   and the resistor is now 1110 um.

Drift of the lock band by group
   The lock band drifted 67.1, 78.0 and 55.0 MHz over -40 to 125 C at tt, ss and ff, more than
   the 4-bit TRACK's +/-61 MHz. We split the drift at tt with scratch decks of the ``osc``
   bench's fixture (band 6, VCTRL 0.9 V, TRACK at its centre, the tail searched at each end,
   codes 2 cold and 4 hot), which put a zero-volt source in each group's tank connection. A
   group's capacitance is the fundamental of its current over the tank's voltage in the last
   8 ns of a 300 ns run, and its share is half its change over the whole tank times the
   frequency. The coil's share comes from its own admittance. On the schematic of commit
   2b67cb7 the band drifted 65.4 MHz. The pair with its coupling and bridge took 23.1 MHz, the
   coil 19.3 MHz (its top-metal resistance), the thick g5v0d10v5 group 10.0 MHz, TRACK 7.0 MHz,
   the thin group 6.2 MHz, the native core group -0.9 MHz, the bank 0.5 MHz and the detector
   nothing, 65.3 MHz in all. The pair and the coil carry two thirds of it, and we see no way to
   trim them without the Class-C margin or the coil's Q. The core's thin and g5v0d10v5 groups
   (16 MHz) might move to native devices, which hardly drift at their bias, but that needs the
   stagger refitted, so we kept the design and gave TRACK a fifth bit instead. With the 5-bit
   TRACK below, the same decks give 68.2 MHz, TRACK's share 11.1 MHz. At ss on the final TRACK
   (commit d54d092, band 2, codes 3 cold and 5 hot) they give 83.0 MHz: the pair 26.6 MHz, the
   coil 26.5 MHz, TRACK 13.9 MHz, the g5v0d10v5 group 8.4 MHz, the thin group 5.2 MHz, the bank
   1.9 MHz and the native core group 0.5 MHz.

TRACK of 4 bits short of the drift
   TRACK now has 5 bits, centre code 16, with codes 0 and 31 spare. Its varactors were first
   scaled as one, W 37 behind 12.3 um MIMs. The new ``osc_temp`` bench at tt then gave 71.1 MHz
   of drift and only 95.8 MHz of TRACK from code 16 down to code 1 at 125 C against 109.3 MHz at
   -40 C, because the lowest group's curve moves out of the ladder's range when hot, which left
   5.8 MHz of margin below. At W 42 the margins at ss were 12.6 and 27.0 MHz, but the middle
   codes stepped 9.3 MHz at tt, since the middle groups' curves overlap. The end groups are now
   wider than the middle ones (W 45 and 40 against 36, MIMs scaled with them). On the schematic
   of commit d54d092 (``signoff sim signoff/antclk.toml BENCH --corner X``) the figures are:

   ======  ==========  ==================  =======  ========  ============  =====
   Corner  Step, most  Codes 1 and 30      Tau      Drift     Margin below  Margin above
   ======  ==========  ==================  =======  ========  ============  ============
   tt      8.21 MHz    -114.5, +114.0 MHz  7.72 us  71.0 MHz  14.7 MHz      21.1 MHz
   ss      8.26 MHz    -109.9, +113.0 MHz  10.0 us  81.7 MHz  10.1 MHz      14.7 MHz
   ff      8.06 MHz    -109.8, +108.5 MHz  5.93 us  57.8 MHz  23.5 MHz      29.3 MHz
   ======  ==========  ==================  =======  ========  ============  ============

   The step, the codes and tau come from ``osc``, the rest from ``osc_temp``. The steps are
   larger than the 7 to 7.5 MHz the plan asked for, because TRACK's span at the hot end, where
   it is shortest, sets the size.

Bank's fixed MIM with TRACK at code 16
   The larger TRACK varactor at code 16 added about 47 fF across the tank in the drift decks
   above, which moved band 6 at 0.9 V down by about 115 MHz at tt. The bank's C1 went from 13.4
   to 12.4 um. The ``osc`` bench on commit d54d092 then gave 3.634 to 4.358, 3.429 to 4.140 and
   3.838 to 4.552 GHz at tt, ss and ff, against 3.634 to 4.362, 3.420 to 4.127 and 3.849 to
   4.574 GHz before TRACK grew, and band overlaps of 189.3, 157.5 and 231.7 %.

Pair stress at the temperature ends at ff
   ``osc_temp`` at ff reads the pair's drain-gate voltage over the tail walk and the steady
   state at each end, on the lock band (11 at -40 C). At -40 C code 0 left VGB at 1.58 V, above
   its window, and code 1 took it to 1.03 V, below the window, where the walk stops, and the pair
   reached 2.148 V. At 125 C the walk ended at code 3 inside the window and the pair reached
   2.023 V (``signoff sim signoff/antclk.toml osc_temp --corner ff``, schematic). The scratch
   run behind the drift figures, on the 4-bit TRACK and the ``osc`` fixture's 25 fF a side, kept
   code 0 cold and code 2 hot at ff. We have not split the code's rise between the real next
   stages and the larger TRACK varactors' loss. The 3-bit tail trim's steps are too coarse for
   the Class-C window at ff, and the fix is the finer tail trim (the open tail trim note above).
   Shorter native TRACK varactors (L 0.5 against 0.9 um) would also cut their loss, at the cost
   of wider devices.

Pair stress at the temperature ends at ff, on the 4-bit trim
   The 4-bit trim with the window's top at 0.75 of VDD did not bring the pair under 1.95 V at
   the ff ends (``signoff sim signoff/antclk.toml osc_temp --corner ff`` at b7ce31a, schematic,
   band 11). At -40 C code 0 left VGB at 1.591 V, above the window, and code 1 at 1.231 V, inside
   it, with the pair at 1.980 V. At 125 C the walk climbed from code 0 to 6, with VGB at 1.804,
   1.787, 1.771, 1.737, 1.645, 1.458 and 1.114 V, and settled at 1.065 V with 0.648 V of swing a
   side, 37.7 % conduction and the pair at 2.056 V over the walk and the steady state (2.071 V
   with the VCTRL holds after it). Below the code that meets the swing VGB sits near the supply,
   and one code later it falls by 0.3 to 0.4 V, so the kept VGB lands low in the window. The
   peak drain-gate voltage is about VDD plus twice the swing less VGB, so at 0.648 V of swing VGB
   would have to stay above about 1.24 V, while ``class_c`` at ss wants VGB low. The swing at ff
   and 125 C is 19 % above ss's 0.546 V, about half of it because the detector's reference is a
   fixed fraction of VDD (1.89 against 1.71 V).
   tt and ss meet the row (1.890 and 1.524 V, same runs at their corners).

Pair stress at ff with the swing reference on the bias current (not kept)
   In a trial on this design the swing reference VD - VR came from a 10 uA copy of IB into its
   own string on the bias cell's res_high_po instead of the VDD divider, so ff no longer
   regulated 10 % more swing than ss, and ss kept its swing (0.545 V at code 14 and 125 C). The
   ``osc_temp`` bench at ff (``signoff sim signoff/antclk.toml osc_temp --corner ff``,
   schematic) then put the pair at 1.806 V at -40 C and 1.964 V at 125 C, where the walk climbed
   to code 5 and settled at VGB 1.099 V with 0.618 V of swing, so the row still missed. The start
   bench at ff kept code 0 with VGB at 0.928 V, under the window, and missed ``pair_drain_gate``
   (2.037 V). With the tail reference diode at 24 um as well, the start bench met every row at
   tt, ss and ff, but ss walked to code 15 with VGB still above the window, and ``osc_temp`` at ff
   kept code 1 cold at VGB 1.019 V with the pair at 1.955 V before the bench stopped on its last
   probe (the fault fixed in Benches). At ff one 13 % code moves VGB by 0.35 to 0.4 V, about the
   window's width, so a lower swing at ff moves the kept VGB rather than lifting it. A finer step
   near the window, or a gentler slope of VGB against the tail current at ff, is what is left to
   try. The trial is not in the design.

Tail DAC ratios from the model's width bins
   The geometric trim multiplies a reference through four mirror stages, one a bit, each with a
   switched extra device beside its base device. Drawn first with 0.5 and 1 um fingers, the
   bit-2 stage gave 1.35 instead of 13/8 in a scratch DC sweep of the core, and a 5-finger nfet
   carried 0.7 times the current a finger of an 8-finger one at the same bias, since the kit bins
   its nfet on total width. The 0.5 um fingers at L 0.5 also stopped ngspice with a fatal BSIM
   parameter error at tt, and one 1392 um tail device found no model bin. The nfet stages now use
   2 um fingers, each extra device is sized from the sweep rather than counted in fingers, and
   the tail device is two of 730 um.

Tail DAC switches starved at their source
   With the switch of an nfet stage in the drain, its source sat near 0.9 V below the pfet
   diode, and with the body effect the switch passed only part of the extra device's current.
   Those switches are now at the extra devices' sources, with the full gate drive.

Tail DAC spread over corners
   At L 0.5 each mirror stage's output ran about 10 % above its diode's current through the
   higher drain voltage, so code 0 came out at 79, 71 and 87 x IB at tt, ss and ff: low at ss,
   where the top code is needed, and high at ff, where code 0 must stay below the Class-C
   window. The chain's mirrors are now at L 1 and the IB diode matches the first stage, which
   gives 79, 76 and 82 x IB, and 465, 447 and 485 x IB at code 15 (scratch DC sweep with 20 uA
   of IB, X held at 0.9 V).

No spare code at ff on the first 4-bit scale
   With code 0 at 82 x IB at ff (scratch sweep with 20 uA of IB), the start bench at ff found VGB
   at 1.281 V, inside the window, at the first decision at code 0, so the trim kept code 0 with no
   code spare below it. A run held at code 1 (92 x IB) put VGB at 0.928 V, under the window, and
   the pair's drain-gate voltage at 2.19 V (``signoff sim signoff/antclk.toml osc_start --corner
   ff`` on the schematic of commit 7032ddc), the overstress of one step too many. The reference
   diode went from 22 to 24 um, which puts code 0 at 72, 69 and 75 x IB and code 15 at 435, 418
   and 452 x IB at tt, ss and ff in the same sweep.

Pair's drain-gate voltage at ff in the new states
   Once the start bench read the pair over the VCTRL holds and with TRACK at its end codes, ff
   missed ``pair_drain_gate``: 2.066 V over the walk with its VCTRL holds, 2.033 V with TRACK at
   code 15 and 1.921 V at code 0, all at tail code 1 (85 x IB, VGB settling at 1.094 V), where
   the steady state alone had stayed under 1.95 V in earlier designs (``signoff sim
   signoff/antclk.toml osc_start --corner ff`` on the schematic of commit 3d6b13e). The trim's
   code 0 (75 x IB) asks for more current, so a finer step cannot lower the current that the
   start keeps; the pair's drain-gate voltage at ff with VGB near the window's floor is open.

Class-C at ss on the 4-bit trim
   With the geometric trim the start bench at ss climbed from code 10 (VGB 1.492 V) through 11
   (1.405 V) to 12 (1.301 V, inside the window) and read 45.06 % conduction against the row's 45 %
   (``signoff sim signoff/antclk.toml osc_start --corner ss`` on the schematic of commit
   7032ddc), where the 3-bit trim's top code had left VGB at 1.243 V and 44.8 %. The logic keeps
   the first code whose VGB is below VGB_HI, and one 13 % code moves VGB by about 0.1 V at ss,
   so the kept VGB lies anywhere in the top 0.1 V of the window and conduction between about
   44.8 and 45.1 % whatever the trim's scale. With the trim 8 % lower (commit 3d6b13e) the walk
   went from code 11 (1.467 V) through 12 (1.325 V) to 13 (1.296 V) and read 45.02 %. The margin
   has to come from the window's upper threshold at ss or from the pair's conduction at a given
   VGB, not from the trim. Open.

Class-C window and the trim's scale at ss and ff
   On the 8 % lower scale of commit 3d6b13e the start bench at ff kept code 1 (code 0 left VGB at
   1.592 V, above the window) and the pair's drain-gate voltage over the walk and the steady
   state alone reached 1.96 V, a row the 3-bit trim had met at 1.815 V, while ss kept code 13 at
   45.02 %. Lowering the window's top from 0.78 to 0.75 of VDD (R3 and R4 of ``env_amp`` at 45.0
   and 33.0 um, VGB_LO unchanged) took ss to code 15, the top, at 44.89 %, since the top codes
   move VGB by only 12 to 15 mV at ss. With the trim back on its first scale as well (reference
   diode 22 um, code 0 at about 79 x IB), ss keeps code 14 at VGB 1.271 V and 44.90 %, ff keeps
   code 0 at VGB 1.313 V with the pair at 1.782 V, and tt keeps code 7 (``signoff sim
   signoff/antclk.toml osc_start`` at each corner, schematic of commit 9be6d2b less its TRACK
   rerun). Code 0 at ff leaves no spare code below, and class_c at ss has 0.1 points of margin,
   0.1 less than on the 3-bit trim. The pair's drain-gate voltage with TRACK at code 31 at ff
   was 2.210 V in that run, read at tail code 1, the bench's guess, where the walk had kept code
   0. The TRACK runs now follow the kept code, and at code 0 the same reading is 1.907 V
   (``osc_start`` at ff on the same schematic).

TRACK's end codes in the start walk
   The start bench first held TRACK at code 0 and then 15 for 60 ns each after the VCTRL holds,
   with TRACK_SET high. Bypassed, TRACK's node still follows the ladder's 75 kohm segments on
   its 6 pF filter capacitor, about 0.4 us, and at ss it only moved from 0.85 to 0.73 V and back
   to 0.85 V. The CI run now starts one short run at each end code from its operating point, at
   the corner's chosen tail code, and the whole walk holds each end for 1.5 us.


Stress counted in a state run's kick
   The start bench's first reading of each tail code from its neighbour's settled state counted
   the pair's stress from the run's start, where the kick that sets the swing overshoots the
   pair by up to 0.24 V for a few nanoseconds. At tt that gave 2.127 V on code 7, which settles at
   1.893 V. TRACK's end-code runs settle within two 64 ns chunks, so their settled read began in
   the kick as well, and turned 1.927 V into 2.154 V at ff. Stress now counts from 16 ns after a
   start from another state, and a settled read never starts earlier (``osc_start`` at tt and
   ff, schematic, branch commits d6c6d2d to cf203f1).

The pair on the lock band at ff
   Read on the lock band that the bench finds (band 11 at ff) instead of band 7, the pair misses
   1.95 V at ff in states the loop holds: 2.139 V at tail code 2, one above the kept code, where
   VGB settles at 0.951 V below its window, 2.067 V at code 1 with TRACK at code 31, and 2.134 V
   on the relock's first trial band at code 1 (``osc_start`` at ff, schematic, cbc7c73). These
   are the review's W1 and W3 cases. One 13 % code moves VGB by 0.461 V there against a window of
   0.347 V less 0.053 V of hysteresis, so no code of the present trim rests inside the window in
   every state. No fix went in; the finer tail step with the swing referenced to the bias is
   planned once the whole specification stands, and the rows are listed as pending.

Divider
-------

Tailed CML latch with no swing
   The first tailed CML cut gave 0.12 V of output swing and did not divide at tt. The lvt devices
   are weak (about 145 uA/um at 1 V), and the body effect in the three-high stack put the tail in
   triode. The latches now have no tail; the clock common mode comes from an lvt replica diode on
   IB, and the devices are wider.

Divider parked at its metastable point
   A perfectly balanced divider sat with both outputs equal for the whole run, because the
   simulation has no noise or mismatch to tip the latches. One master load is 0.1 um longer
   (about 23 ohm), so the chain always starts.

Second stage oscillating on its own
   With equal sense and hold pairs, div2_2g oscillated near 6 GHz with 0.1 V of swing at the fast
   and hot crossing instead of dividing its 2 GHz clock, and the same fault set the tt low limit
   at about 1.7 GHz. Both clock devices conduct near the crossing and close a ring of the two
   latches. The hold pair is now three times the sense pair, and the stage divides down to
   1.0 GHz at tt.

Tank load
   The first stage's input loaded each side of the tank with 11.0 fF. A smaller input MIM brings
   it to 10.5 fF.

Output and duty corrector
-------------------------

Duty code of the wrong sign
   The offset DAC steered a set bit into OFSP, so a higher code pulled OFSP down, lengthened
   OUTP's high phase and raised its duty (43.5 % at code 0, 56.4 % at code 63 at tt). The logic
   and the model take a higher code as a lower duty, and the chopped search ran to codes 0 and
   63. A set bit now goes to OFSN and the half-scale unit to OFSP, so code 32 still balances.

Full-scale code past the glitch limit
   At ss the smaller drive (0.86 V peak) and slower edges spread the DAC's range over 39.1 to
   60.8 % duty, so code 63 alone made a 39 % half period, under the 40 % that the no-glitch row
   allows. The unit current is now 3.3 uA instead of 5 uA (a six-unit bias diode), which spans
   43.5 to 56.4 % at ss and 45.6 to 54.5 % at tt. That is still about six times the 0.77 % sigma
   of the uncorrected duty over the 20 mismatch samples at tt.

Duty averages too slow for the trial
   With 25 kohm averages the detector's difference was still moving by 3 mV, about two codes,
   in the last 8 ns of a two-cycle trial after a 16-code step. The averages are now 12 kohm
   against the same 100 and 200 fF, and the difference moves 1.1 mV in those 8 ns (about a fifth
   of a code left) with 0.33 mV of 4 GHz ripple.

Drive level read during an overshoot
   The first oscillator run took the tank's swing 10 ns after each tail step, while the swing
   was still falling from an overshoot (1.24 V against 1.14 V settled at tt), and at band 7,
   3.76 GHz at ss. The run now searches the band nearest 4 GHz and lets the swing settle for
   30 ns before it reads it.


Duty drive read before the swing settled
   The duty bench took its drive level 30 ns after its band search, 1.346 V at tt while the swing
   was still falling to 1.176 V, and its mismatch samples, each walking an oscillator of its own,
   spread it over 1.281 to 1.479 V on codes 6 to 8. The kept band now runs in 50 ns chunks until
   the swing moves less than 0.2 % twice in a row (510 ns at tt), the tail follows the tracker
   where VGB settles outside its window, and the calibration runs at the settled swing, which the
   samples take from the nominal run (``duty`` at tt, schematic, 7e25690).

Pause stepped past in a mismatch sample
   In the calibration run of duty sample 20 at tt, ngspice's time points from 445 ns on fell a
   few femtoseconds off the 5 ps grid, so ``stop when time = 445 ns`` never held and the run went
   on to its end. Every pause after the transient has started now deletes the stops already
   passed and adds a ``stop when time >`` backup, which pauses at most one step late. A
   ``delete all`` sent before the transient started changed that sample's mismatch draw, so the
   commands before the start stay as they were.

Detector and pump
-----------------

Servo too fast
   With 4 pF and 4 uA tails the pump's replica amplifier moved within one pulse and raised the
   sink current by 3.5 %. It now has 8 pF and 2 uA tails, with 20 uA more in each tail during
   the hold for slew.

Servo gain
   Finite servo gain left 3.5 to 5 % of mismatch while the untrimmed sink sat far from the
   source. The sink ratio is now 9.25 with L = 2, and the mismatch is 0.1 to 1.2 % at tt.

Floating pump switches
   Inverters from Q and Q_N let DNB fall before DN rose, so the sink floated (-10.8 fC a cycle).
   NOR and NAND pairs kept one switch of each side on.

Weak switch drivers
   A nor2_1 took 0.5 ns to raise UP into the switch gates. The drivers are nor2_2 and nand2_2.

Hold tap low
   The hold tap read 0.882 V because the mirrored current is 19.6 uA. The resistor segments are
   longer, and the tap holds 0.900 V at tt.

Static phase offset of 97 ps
   The first detector switched UP's current on the flip-flop's Q and DN's on Q_N, which lags Q
   by about 60 ps, through a NOR pair on one side and a NAND pair on the other. The zero-charge
   offset was -97 ps at tt and -140 ps at ss. Both sides now come from Q through identical
   splitters, and the pump's switch gates are matched NAND and NOR pairs; the offset is +3 ps at
   tt, +9.5 ps at ss and -5.5 ps at ff.

Lock window loading the detector
   The first LOCK_WIN loaded UP and DN unequally through the two inputs of a kit XOR and had its
   own tap on REF, which left -14 ps of offset. A symmetric transistor pulse filter on UP, DN,
   UPB and DNB brought it to about -1 ps.

Both pump switches off mid-crossing
   With the switch gates crossing at mid-rail, both switches of a side were briefly off, so the
   source node rose to 1.34 V and the sink node fell to 0.51 V. The gates are skewed so each pair
   turns on before it turns off.

Hold through the servo
   The first HOLD_VCTRL reused the replica amplifier (a few uA), which left VCTRL 35 to 55 mV off
   and, in the whole PLL, let the pump's pulses walk VCTRL from 0.95 to 1.18 V. While held, both
   pump currents now go to the dummy node and a follower with a 200 uA tail drives VCTRL from the
   0.9 V tap. Its input pair is lvt (a plain nfet tail went into triode at 0.9 V) and 10 um wide
   (20 um gave a 5.6 mV kick at release, 10 um gives 3.5 mV).

Lock window losing late pulses
   A latch cleared by a pulse 0.45 ns after CLK62 lost every long pulse that started after the
   sample and ended before the clear, which is FB lagging by 0.5 to 1.25 ns. The flag is now a
   flip-flop set asynchronously by the pulse and cleared by the same CLK62 edge that samples it,
   with the set winning.

Monitor kickback
   The high-impedance reference taps of vctrl_mon took kickback from the StrongARM comparators.
   Each tap now has a 0.5 pF MIM; trip offsets of +8 to +47 mV remain.

Monitor clock tied to its own buffer
   vctrl_mon named its buffered clock ``clk`` beside the port ``CLK``, and ngspice reads names
   without case, so the buffer's output drove its own input and CLK62 stayed below 0.22 V in the
   first pump bench run. The buffered clock is now ``clk_buf``. The same run showed VLO high
   below its threshold while VMID and VHI were high above theirs; all three are now high above.

Kit flip-flops mismatched
   With the kit's dfrtp_1 in the detector, 20 mismatch samples at tt gave a static phase of
   -53 to +60 ps, 7 of them past 30 ps. In the worst samples the two flip-flops' clock-to-Q
   differed by 16 to 38 ps and their reset-to-Q by up to 26 ps, in a path of 0.4 ns through
   0.36 to 0.42 um devices. The detector now uses the project's ``pfd_flop``, an arming node and
   one 3 um NMOS stack from CK to Q, with kit inverters of two and four widths in front. The same
   20 samples now give -22.5 to +7.7 ps.

Slow LOCK_WIN ramp
   The first ramp, 20 uA into a 3 um MIM, fell to 0.8 V only at the end of a 1 ns pulse, so no
   long pulse set the flag. It is now 40 uA into a 2 um MIM, with a trip inverter near mid-rail,
   which trips 0.50 ns after UP XOR DN rises at tt, 0.62 ns at ss and 0.39 ns at ff.

FB's edge in the static phase
   With both detector inputs driven by the same buffer, FB's 25 fF wire against REF's 10 fF made
   FB's edge slower, and the detector's input inverter crossed 14 ps later on FB, which moved the
   static phase by that much. The pump bench now gives FB the same buffer and wire as REF. In the
   PLL, ``div8_tspc`` drives FB into its 25 fF wire and does not give the detector an edge like
   REF's.

Pump sinking through a lost reference
   CLK62 comes from REF, so when REF stopped, the sequencer froze with HOLD_VCTRL low and the DN
   flip-flop, set by the next FB edge, was never reset. The pump sank its full current and VCTRL
   sat near 0 V for the whole outage (design review, Review of the revised plan after the model
   and corners, N2). The detector now watches REF in the FB domain. Two chains of ``pfd_flop``
   stages are clocked by FB, and each REF level clears one of them, so a chain fires only on a
   second FB edge within one REF level. No FB period above 4 ns does that, so only a stopped REF
   sets it off, and FB keeps running from the oscillator. A fired chain sets a latch that holds
   both detector flip-flops in reset through the reset gate (now a NAND2 with the latch's output),
   so UP and DN stay low and the filter keeps VCTRL. There is no clamp on VCTRL. The one DN pulse
   before the watch acts, an FB period long, takes VCTRL down for a few tens of nanoseconds and
   leaves it 42 to 59 mV low. In the pump bench's reference-loss case (``signoff sim``,
   schematic) the dip reached 0.127 V at tt (commit d01bee0), 0.213 V at ss (commit 5d4ec0c) and
   0.068 V at ff (commit 0ce7250). In a run of the same case at tt outside signoff on the
   corner's header (commit 0ce7250), VCTRL moved by less than 0.05 mV over the last 0.8 us of the
   1 us outage.

Watch released by REF's rising edge
   The first watch let go as soon as REF's first edge back cleared its chain, about 0.4 ns after
   that edge, so the UP flip-flop missed the edge. With REF back 1 ns ahead of FB, the detector
   then read FB as 7 ns ahead, the pump sank 0.37 to 0.83 pC a cycle and VCTRL fell to 0.04 V
   within five cycles (a scratch run of the same case at tt on the first watch, commit 0f08eca,
   schematic). The latch now lets go only while REF is low, half a period before REF's next
   rising edge, so the detector restarts idle and reads the phase the short way. The same case now gives 176 to 188 fC of UP a cycle from the second cycle back (the run
   outside signoff at tt, commit 0ce7250).

Benches
-------

Control variables shadowing saved nodes
   In the oscillator deck a control variable named ``hi`` or ``lo`` overwrote the saved node
   vectors of the same name, and ``meas find at=`` failed when the transient's output started
   after zero. The deck uses other names and measures from zero.

Settled state keyed by the supply
   The first oscillator deck took its settled VGB, tail and swing from a table chosen by the
   supply voltage, with guessed rows for ss and ff. The deck now trims the tail itself at its
   corner and starts every band point from that settled state through ``alterparam`` and
   ``reset``.

Closed loop too slow for CI
   The whole PLL is about 580 transistors, and at 5 ps a step ngspice spends about 12 ms a step
   evaluating them, so the 1.62 us lock run alone passed 82 minutes at tt and every corner hit
   the bench's 100-minute limit. The loop bench now makes two runs at each corner: a settling run
   of the loop's path on transistors around a phase model of the oscillator and dividers fitted
   at that corner, and ten reference cycles with every block on transistors, started in lock.

Detector starting with its pump on
   The first settling runs pulled VCTRL from 0.95 to 0.43 V before the first reference edge. The
   operating point leaves the kit flip-flops of the detector in whichever state the solver finds,
   and with FB static it found the DN flip-flop set, so the pump sank its full current from time
   zero. Forcing Q alone did not hold, because the latch behind it disagreed and flipped at
   release. The bench now sets both latch nodes of each flip-flop (the reset state) by ``.ic``.

Transistor run short of swing with the Class-C oscillator
   With the Class-C oscillator the loop bench's transistor run started with 1.03 % (tt) and
   2.98 % (ss) less tank swing than the open-loop fit run, against the bench's 1 % bound, so the
   bench stopped there at both corners; ff started 0.50 % low and passed. Two causes were found
   in scratch runs of the ss decks. First, the fit read its state 180 ns after the start, while
   the envelope loop still moved the swing by 3 % between 180 and 300 ns; the fit now warms up
   for 300 ns, and the error at ss fell to 1.52 %. Second, the kick moved the pair's gates, which
   are AC-coupled to the tank like the varactors, 8 mV below their settled average. The tail
   node followed the gates down by 10 mV, and its step through the tail device's overlap
   capacitance pulled VGB down by 4 mV, which left the swing 1.5 % short for tens of
   nanoseconds. The pair's gates now start at the fit's averages less the kick's measured
   shift, as the varactor gates already did, and the scratch run held VGB within 0.3 mV and the
   swing 0.2 % low.

Transistor run off in frequency by VCTRL's jump
   On the 5-bit TRACK and the 4-bit trim the transistor run at ss started 2.015 MHz above the
   fit run's frequency at the lock VCTRL, past the bench's 2 MHz check, and the bench stopped
   (``signoff sim signoff/antclk.toml loop --corner ss`` at 6f4f4da, schematic). Read from its
   data, VCTRL rose from 0.735 to 0.747 V within 0.5 ns of the start, before any pump pulse,
   because the swing's onset pushes charge into VCTRL through the varactors, while the fit run
   holds VCTRL with a source. At the VCTRL it actually had, the run was 0.94 MHz off. The
   prestep run now reads that jump before FB's first edge (8.97 mV at ss) and VCTRL starts that
   much below the lock point, with the filter's zero node at it. The same run then started
   0.939 MHz off and met every loop row at ss.

Temperature bench's last window on the run's end
   The ``osc_temp`` deck stopped at the end of its last VCTRL probe, and the bench read that
   probe's frequency over the 10 ns ending there, with the end rebuilt from the decision time
   that the log prints. At ss and ff that end fell a rounding error past the run's last point and
   the bench stopped (``signoff sim signoff/antclk.toml osc_temp`` at 6f4f4da), while tt passed.
   Every start deck with probes, the start bench's VCTRL holds among them, now runs 1 ns past
   its last probe (``sequence_deck`` in the start bench), so no probe's window ends on the run's
   end.

CI past its 120-minute stop
   CI's run of 446bca6, whose code had passed a clean-clone run in 115 minutes, did not finish
   within its 120 minutes. Single benches at one corner, each timed by
   ``/usr/bin/time`` around ``signoff sim`` at 446bca6 (schematic), showed where the processor
   time went at ss: ``model`` 31 minutes of ngspice in its printed runs, ``loop`` 34, ``osc_start``
   24, ``osc_noise`` 16, ``osc`` 7, ``pump`` 11 and ``duty`` with its 20 samples 55; the
   oscillator deck costs about 2 ms a 5 ps step, most of it in the devices' evaluation. Three
   runs were waste. The tail trim of the ``loop`` and ``model`` benches guessed code 7 at tt where
   both keep 6, so two more trim runs of 532 ns followed one after the other. The ``model`` bench
   started its fit in the band nearest 4 GHz at 0.9 V beside the sweeps, and at ss the sweeps
   chose the next band, so a second fit ran after the first. ``osc_temp`` walked each end from
   the lowest code, and at ss and 125 C that walk reached code 11 after 755 thousand steps, about
   half an hour on one core, and started last. The guesses are now the codes kept, the ``model``
   bench fits in the band that its sweeps choose, the run at the far temperature end starts
   beside the first trim runs at the guessed code, the ``loop`` bench's trim runs no code four
   away (its step response reads no VGB table), and ``osc_temp`` walks an end whose kept code is
   above 6 from two codes below it, with a run from rest at the lowest code beside it, as the
   start bench does. At ss and -40 C such a walk from code 3 kept code 6 where the walk from the
   lowest code kept 5, because VGB falls more slowly after a later release, so ends with a kept
   code of 6 or less still walk from the lowest code, which costs no more. The clean-clone CI of
   3dace23 with these changes took 99 minutes: rows 73, faults 26. There ``osc_temp``, whose rows
   are all the project's own, started 53 minutes in, after the 40 mismatch samples of ``pump``
   and ``duty``, since signoff starts the benches eight at a time in the order of their rows, and
   ran 16 to 20 minutes a corner. A trial ran the temperature ends inside the start bench, in a
   process of their own beside its runs, so that they started 25 to 32 minutes in (1fbbcfd, not
   kept). In its clean-clone CI the benches that followed started later instead, ``pump`` at tt
   49 minutes in against 37, and 65 minutes in the start bench and ``osc_noise`` still ran and
   ``duty`` had not started, where the run of 3dace23 had ``duty`` done by 48 minutes: the run is
   bound by the processor time of all its oscillator runs, not by their order, so the trial was
   reverted and its CI run stopped there.

   A second round looked for runs made twice and for time lost between the processes. Timed by
   ``/usr/bin/time`` around ``signoff sim`` at tt on this machine, ``duty`` with its 20 samples took
   52 processor minutes, ``osc_start`` 26, ``osc_temp`` 26, ``loop`` 25, ``osc_noise`` 12, ``pump``
   with its samples 11 and ``osc`` 6, and ``model`` at ss 36. Four wastes showed. The ``loop`` and
   ``model`` benches ran the same tail trim, far-end trim and band run at each corner, deck for
   deck. The start bench guessed code 7 at tt where its walk keeps 6, so its two TRACK end runs
   ran twice. The oscillator's phase-noise estimate ran its sixteen kick runs one after another,
   on the model bench's path at ss. And CI kept two to three ngspice processes a core: sixteen
   copies of one oscillator deck on the eight cores took 91 s where two rounds of eight took
   82 s, so the crowding cost about a tenth of the machine. Now the two benches share those runs (the first
   to claim a deck runs it, by a hash of its text and the files it includes, and the other reads
   its data), the loop bench's preset takes the model bench's sweeps and fit, so those are shared
   too, the start bench guesses 6 at tt, the kick runs and ``.noise`` run side by side, and every
   ngspice process of a sign-off run waits for one of eight slots. The clean-clone CI of 8c17e7c
   took 4,999 s (83 minutes): rows 57 minutes, faults 26. The model bench's figures and every
   other bench's came out as before; the loop bench's moved by its new preset (model agreement
   4.85 % at tt against 5.69) and the start bench's at tt by its walk from code 4 (class_c
   35.45 % against 35.46). Two causes remained. The filter fault's model bench ran its third
   corner after the first two, because signoff shares its ``-j`` of eight out to the three faults,
   two each. And the rows ended with one run alone on the machine, ``osc_temp``'s walk at ff and
   125 C from the lowest code to code 6, 498 thousand steps, 16.5 minutes from the bench's start
   40 minutes in. In 308def7 ``make test`` runs signoff with ``-j 9``, three benches a fault,
   and that end walks from code 4 beside a run from rest (it kept code 6 with the same rows in
   ``signoff sim`` at ff). Its clean-clone CI took 4,879 s (81 minutes): faults 22 minutes, with
   the filter fault's three model benches at once, but rows 59, since nine benches share the
   slots more thinly and the rows now end with the walks from the lowest code at -40 C at tt and
   ss, 395 and 446 thousand steps from 41 minutes in. Every row's figure was the same in both
   runs. The budget is still missed by 6 minutes; what is left is in the pending list under
   ci-time.

Reference buffer's DC sweep crossing many times at ff
   The model bench found the trip point of ref_buf's first inverter with a DC sweep, with the
   detector on REF as its load. The buffer's divide-by-two flip-flop toggles and has no steady
   state, and at ff the sweep's solution jumped so that the inverter's output crossed half the
   supply 22 times, and the bench stopped. The bench now ramps REF_IN from 0.3 to 0.7 of the
   supply in 10 ns and reads REF_IN where the inverter's output crosses; at ff the model bench
   then ran to its end.

Tail trim of the benches not the logic's
   The loop and model benches trimmed the tail by successive approximation from code 4, which
   reaches codes 1 to 7 but never code 0. At ff the benches ended at code 1 with VGB at
   0.965 V, just below VGB_LO, while the model's sequencer, which steps up from the lowest code
   as the logic does, kept code 0 inside the window. The benches now find the logic's code, the
   lowest whose VGB_HI is low, by bisection in at most four runs.

Detector's own flip-flops firing at the start
   With the project's detector flip-flops in place, the transistor run at tt pulled VCTRL from
   1.00 to 0.14 V in its first 9 ns and started 63 MHz slow. Each flip-flop has an arming node
   that charges while its clock is low and fires the output when the clock rises. The bench had
   set the arming node high, and FB starts high after the divider's preset, so the DN flip-flop
   fired at once. The bench now starts the arming node low, which re-arms on the clock's next
   low phase. The same run then started 1.04 MHz fast with the step at 600 ps, as before.

Divider's first edge too early
   The transistor run is meant to start just after an FB edge, so that the tank has about 8 ns
   to settle before the step. Forcing the three TSPC outputs alone gave
   the first FB edge at 1.5 ns, because each stage starts in its evaluate phase and its X and Y
   nodes overrode the output at release. Setting X, Y and the output of each stage to one
   consistent state put the first edge at 8.5 ns at tt.

Open-loop run on an ideal VCTRL
   The first transistor runs started 4.1 MHz slow and with 1 % more swing at ff than the
   open-loop run that set their lock point, so the check at the step failed. The varactors'
   channels carry tank current at 2 f0 into VCTRL, and an ideal source there is a short where
   the PLL has the loop filter. At ff the same oscillator ran at 4.0001 GHz on the ideal source
   and at 3.9944 GHz on the filter. The loop bench now forces VCTRL through 200 ohm onto the
   loop filter. The ``osc`` bench still forces VCTRL from an ideal source, so its tuning
   figures carry a shift of this size (lower on the filter), with 17 MHz or more of margin left
   in the tuning rows.

Transistor run starting fast
   The transistor run started 1.87, 1.46 and 1.74 MHz fast at tt, ss and ff against the fit run's
   settled frequency, inside the 2 MHz that the bench allows but close to it. The same oscillator
   bench started the same way (``.ic`` of VGB, the tail and the envelope node, then the kick) ran
   1.6 MHz fast at tt in its first 2 ns and came down by about 1.3 MHz over 60 ns. Part of it was
   the varactor gates: they are AC-coupled to the tank through a nonlinear divider and biased
   through about 50 kohm, so the swing's onset pulls their averages 5 to 13 mV below the settled
   values, and they return over tens of nanoseconds. The kick run now measures that offset, and the
   gates start that much above the fit run's settled averages. The start is now 1.05, 0.71 and 1.06
   MHz fast at tt, ss and ff. The rest is not attributed yet. The fit run's own VGB and tail node
   are still falling at the end of its 180 ns warm-up, with the frequency steady, so the envelope
   loop's nodes are the next suspects.

Lock point from the coarse tuning curve
   The band choice reads each candidate band every 0.1 V with 8 ns a point, which at tt put the
   lock VCTRL 3 MHz (about 30 mV) off. The phase model's fit run settles for 180 ns at that VCTRL
   and then reads seven points 0.05 V apart for 30 ns each, and the lock VCTRL of both closed-loop
   runs comes from those points.

Pump current read from a lone pulse
   The first pump current table read UP alone and then DN alone, and gave 189 uA up and 173 uA
   down at 0.9 V. A lone UP pulse leaves the replica node with the sink current only, which pulls
   the servo off for many nanoseconds, so the DN read came from a disturbed sink. The bench now pulses UP and DN together (the net current)
   and then UP alone, and takes DN as their difference: 189.05 and 188.79 uA.
Bridge comparison at two frequencies
   The first ``bridge`` runs removed the bridge outright, which also removed its reflected
   capacitance and raised the tank's peak from 4.0625 to 4.095 GHz at tt. The higher frequency
   alone raised the coil's parallel resistance, so the bridge seemed to cost 0.094 dB of peak
   impedance. The bare core now keeps that capacitance across the drains (the bridge's side
   scaled by the gate swing ratio of 0.92), both tanks peak at 4.0625 GHz, and the bridge gains
   0.011 dB at tt.


Preset trimmed on band 7 and read before VGB settled
   The loop and model benches trimmed the tail on band 7 and read VGB 512 ns after its release,
   before it settled. They kept code 6 at tt and 14 at ss, where the tracker holds code 5 on
   band 6 and code 10 on band 1 (settled VGB 1.298 and 1.254 V), and the fit, started from rest,
   read VGB at 1.372 V at tt, above the window, so the transistor run started in a state that
   the tracker leaves. Each bench now finds its lock band, holds the tail there from settled
   states by ``.ic`` with VGB's settled value fitted, and starts the fit from the held state.
   The two benches also stopped sharing runs, so each makes its own (``loop`` at tt and ff and
   ``model`` at tt and ss, schematic, 9c05117 to dfeb8c4).

Phase noise
-----------

These figures come from the ``osc_noise`` bench (``signoff sim signoff/antclk.toml osc_noise
--corner tt,ss,ff``) on the schematic. Phase noise is an estimate from the impulse sensitivity
function and ``.noise`` at the cycle's bias points, since ngspice has no periodic noise analysis.
The first three notes were met on the first oscillator, before the Class-C core.

Tail flicker up-converted at ss
   At ss the phase noise at 1 MHz is -98.9 dBc/Hz against the -112 dBc/Hz target, and the
   figure of merit is -162.2 dB against the -172 dB of the stretch row (tt gives -113.2 dBc/Hz
   and -177.0 dB, ff -113.9 dBc/Hz and -179.2 dB). The tail source alone gives -99.1 dBc/Hz at
   ss. The tail devices copy the 20 uA of IB_VCO about 260 times at code 7, and the flicker
   noise of the mirror's input side (the bias output device and the 2 x 0.5 um diode) is copied
   with it. A lasting change of the tail current changes the swing, and the swing moves the
   frequency: Gamma_dc of the tail node is 0.039 at ss against 0.008 at tt. A 20 uA step into
   the tail node of the settled oscillator at ss moved the frequency by about 120 kHz, against
   165 kHz from the kick's Gamma_dc, so the estimate may be up to 3 dB high. This is open. A
   low-pass filter between the diode and the tail devices' gates, and a larger diode, would cut
   the copied flicker. At ss the tail trim also ends outside the VGB window at code 7, and VGB
   is still falling when the kicks start.

Varactor bias noise
   The thermal noise of the varactor gate resistors (about 50 kohm each) and of their bias
   divider gives -117 to -120 dBc/Hz at 1 MHz at every corner, more than the coil's loss (-122 to
   -130 dBc/Hz). A charge on one gate moves the frequency for 15 to 65 ns before the resistor
   returns it, so the gates' RC corners lie at 2 to 11 MHz and their noise at 1 MHz is close to
   the full 4kTR. This is open. A much smaller resistor, or a corner well below 1 MHz, would
   lower it.

Slow kicks landing on earlier kicks
   The first bench put all slow-node kicks in one run, 45 ns apart. The varactor gates and VGB
   relax over 20 to 45 ns, so each kick's step took in about a quarter of the step still to come
   from the previous one, and the tail node read a Gamma_dc of -0.24 from the tail of the divider
   kick. A 20 uA step into the tail node showed about 30 times less frequency pushing. Each slow
   node now gets its own run against one run without kicks, and the step still to come at the
   end of its 50 ns window is extrapolated from the decay of the lag's slope.

Slow kick runs stopped at a clock edge
   With the VB2 tap the bench kicks eight slow nodes, and the kicks fell on eighths of the cycle.
   The runs kicked on vp1 and vb2 then stopped with "timestep too small" at 37 ns, the envelope
   comparators' clock edge 7 ns after the kick, at tt and at ss. They stopped the same way with
   no charge in the kick, with gear integration and with a sparse solver, so the kick's time
   point alone set it off. Each kick now sits half a slot into its share of the cycle, and all
   eight runs pass at both corners in scratch runs of the bench's decks.

Model
-----

Pump currents from two skews
   The first extraction of the pump solved each VCTRL level from two runs, FB 1 ns late and
   1 ns early, and gave an up current 4 % below the down current at tt (195 and 203 uA at
   0.9 V). The switches inject charge each time the detector resets, and two runs cannot tell
   that charge from a current mismatch, so the model would have carried about 16 ps of static
   offset where the settling run shows a few. A third run with FB on time adds the injected
   charge per cycle as an unknown. At tt the net charge of a cycle with no skew is now -0.7 fC,
   about 4 ps of offset.

Slow sweep of the reference buffer
   A 1 mV DC sweep of ref_buf over the whole supply, to find the trip point of its first
   inverter, took 145 s (80 ms a point) because the CLK62 flip-flop is solved at every point.
   The sweep then covered 0.3 to 0.7 of the supply in 5 mV steps; it has since been replaced by
   a transient ramp (see the note on the sweep crossing many times at ff).

Two bands inside the monitor's window
   The band search keeps a band whose VCTRL lies between VLO and VHI, and the plan sizes that
   window to half a band step either side of VMID so that one band qualifies. The vctrl_mon
   taps sit at 0.594, 0.892 and 1.189 V at tt, which is 0.3 V either side, while half a step
   is about 0.18 V (the 40 MHz from band 6 to band 7 at 114 MHz/V). Both bands next to 4 GHz
   then pass, and the model's search keeps band 6, which locks at 0.632 V where the gain has
   fallen to 91 MHz/V, while the loop bench's preset rule (lock VCTRL nearest 0.9 V) keeps
   band 7 at 0.998 V. The model keeps the search's own result when both pass. This is not
   fixed yet; the taps are part of vctrl_mon.

Logic
-----

The notes below come from the logic bench (``benches/logic.py``), the RTL on Icarus against the
plant of ``antclk/model.py`` with the tt parameters unless another set is named.

New search after a lost reference
   With the reference gone for 5 us during lock, the plant's VCTRL ran to about -33 V (the
   model's pump has no rail), and once the reference returned the search never locked. The hold
   ties VCTRL to 0.9 V, but C1 follows it only through R (R C1 = 0.48 us), so after the 128 ns
   hold of each trial VCTRL went back towards C1's voltage. Every trial read VCTRL below VMID,
   the search walked to band 15 and raised CAL_FAIL. The first hold of a search after a loss of
   lock or a restart now lasts 64 CLK62 cycles (about two R C1), and the case locks again. A
   cold start needs no long hold, because VCTRL is held from reset through the tail trim.

Band trial read before VCTRL settled
   The logic and the model's sequencer both end a band trial after 0.8 us of closed loop, but
   the logic reads the clocked comparators two CLK62 cycles late, through the comparator and its
   own input register, so its trials saw VCTRL 32 ns earlier. The logic also asked for VCTRL
   inside the window over the trial's last eight cycles, which the model does not. With a band
   whose VCTRL was still settling near a window edge the two kept different bands, band 2
   against the model's band 1 on the ss parameters. Each trial now lasts 52 CLK62 cycles and the
   decision reads the last sample, as the model does. Since then the logic has kept the model's
   band at tt, ss and ff on each parameter set (bands 6, 1 and 13 on the sets of the model
   bench's runs).

No band inside the window at high capacitance and low gain
   The ``band_gap`` case puts the target halfway between the windows of the two neighbouring
   bands that overlap least at the high-capacitance, low-Kvco parameters. On the parameter sets
   of the model bench's runs the monitor taps sit at 0.694 and 1.094 V (ss set), 0.4 V apart,
   and at 88 MHz/V a window spans about 35 MHz against a band step of about 40 MHz. Bands 7 and
   8 then leave a 16.05 MHz gap between their windows, bands 3 and 4 a 14.35 MHz one (model
   bench runs ``signoff sim signoff/antclk.toml model --corner X --out build/sim/params_X``,
   logic bench run ``build/sim/logic1``). No band holds VCTRL inside the window there, the
   search raises CAL_FAIL and the case fails. This is the first review's R1 case at that corner,
   and it needs more window or more gain there, not a change in the logic. The case stays in as
   a listed miss.

   The half-window that makes every pair of neighbouring windows overlap, found by bisection on
   the committed parameter sets (model), is 0.294 V on the high-capacitance, low-Kvco set, and
   0.204, 0.203 and 0.198 V at tt, ss and ff against the 0.201, 0.200 and 0.200 V of the taps.
   Bands 7 and 8 set it on every set: their step (52.7 MHz at tt, against 39.6 and 33.6 MHz for
   the steps on either side) is the carry of all four bank bits. Each bit has the same
   pull-downs and bias resistors whatever its size, and a fixed part of each bit's step would
   make bit 3 add one unit and some more than bits 0 to 2 give up; no run has checked that cause
   yet. The design's own corners thus sit within a few millivolts of a gap at bands 7 and 8 too. A fix wants the bank's carry steps evened out and
   the window widened together with the temperature budget, since a wider window leaves less
   of the controlled range for drift.

Tail tracking over a temperature ramp
   The ``tail_tracking_ff`` case trims the tail at -40 C with the ff parameters, ramps to 125 C
   and expects ITAIL to follow VGB. While the model's VGB depended on the tail code alone, VGB
   stayed in its window, the tracker never moved and the case failed. The model bench now runs
   the trimmed code again at the far end of the temperature range, and the plant moves VGB along
   that slope. At ff the trim picks code 0 at -40 C, whose VGB rises by 3.45 mV/C (1.790 V at
   125 C, schematic). Over the ramp VGB leaves the 1.073 to 1.475 V window, the tracker steps to
   code 3, VGB ends at 1.446 V and lock holds, so the case passes. The slopes at tt and ss are
   3.86 mV/C (code 2, run at 125 C) and 1.59 mV/C (code 7, run at -40 C).

High-capacitance, low-Kvco set started hot
   The ``temperature_hot_to_cold`` case locks from reset at 125 C on the high-capacitance,
   low-Kvco set, which is the ss set with its curves turned to 88 MHz/V. On the sets made anew
   from the Class-C oscillator only band 1 holds 4 GHz inside the window, with its lock point at
   0.699 V, 5 mV above VLO. Its 0.8 us trial starts from the 0.905 V hold and ends at 0.561 V,
   below VLO. Band 2 locks at 1.221 V, above VHI, and the search raises CAL_FAIL, so the case
   misses. The model's own sequencer also raises CAL_FAIL on that set
   (pytest ``test_committed_sets_lock[high_cap_low_kvco]``). Started cold, the same set's bands
   sit 38 MHz higher and ``temperature_cold_to_hot`` locks on band 2 and holds over the ramp.
   Like ``band_gap`` this needs more window or more gain at that corner, and both stay in as
   listed misses.

   TRACK does not change this, because it sits at code 8 with its RC bypassed through every
   search. The case still misses with TRACK in, both on the plan's TRACK table and on the sets
   that ``make params`` wrote with the TRACK leaf in (``signoff sim signoff/antclk.toml logic`` at
   1fc6c46 with those sets, model). On those sets, with the bank's fixed MIM trimmed again and
   the ss set kept on band 1 at 0.813 V, the model's own sequencer on the low-gain set raises
   CAL_FAIL at 125 C again, so ``test_committed_sets_lock[high_cap_low_kvco]`` is a listed xfail
   once more.

DRIFT raised on every excursion
   The sequencer raised DRIFT whenever VCTRL stayed outside VLO to VHI for a whole lock window.
   With TRACK taking the temperature drift after lock, every excursion that TRACK corrects
   would have set the sticky bit, so the bit no longer told anyone that the loop was running
   out of range. DRIFT now comes from ``track_control`` alone, when a window asks for a step
   past code 0 or 15 (case ``track_drift_at_end_code``).

Temperature ramps faster than TRACK can follow
   The temperature cases ran 165 C in 64 us (4000 CLK62 periods). TRACK steps at most once in
   33 windows (about 34 us), so a ramp that fast outruns it. In the model's own sequencer with
   the plan's TRACK table (a scratch run outside signoff), the high-capacitance, low-Kvco set
   warmed over 64 us took three steps and still reached 1.276 V, past the controlled range. A
   real part drifts over seconds, so we slowed the ramp rather than the wait, since a shorter
   wait lets the tracker wind up before a step has slewed in. Each leg now lasts 150 us with a
   60 us hold at each end, and the cases go from one end to the other and back. The highest
   VCTRL on that set is then 1.121 V, and at ss the tracker keeps pace one step every 33
   windows (logic bench run ``build/logic-after``, model).

Logic bench time spent in the model's table look-ups
   The plant spent about 1.2 ms a reference period, most of it in numpy's interp and diff on
   the 21-point tuning tables, called at each of the 64 FB half-cycles of a period. Each band's
   curve and slopes and the pump's table are now built once and read with a scalar
   interpolation, which gives 0.17 ms a period and the same VCTRL to the last digit after 4000
   periods at tt (model). With seven more cases the logic bench simulates 2.82 ms against
   0.65 ms and took 123 s against 120 s before (``signoff sim signoff/antclk.toml logic``, one
   core, with other simulations running on the machine).

Class-C core short of the target at ss
   With the Class-C core the phase noise at 1 MHz is -113.2 dBc/Hz at tt, -110.4 dBc/Hz at ss
   and -115.1 dBc/Hz at ff, and the figure of merit is -178.1, -173.7 and -181.2 dB. The stretch
   row is met at every corner, but ss misses the -112 dBc/Hz target by 1.6 dB. At ss the
   varactor bias (-115.8 dBc/Hz), the tail source (-114.6 dBc/Hz, its flicker through a
   Gamma_dc of 0.038) and the envelope amplifier (-118.4 dBc/Hz, now that VGB sets the tail
   current) lead, ahead of the pair (-119.9 dBc/Hz) and the coil (-122.6 dBc/Hz). At tt and ff
   the envelope amplifier and the varactor bias lead. This is open, and the varactor bias note
   above gives the largest single step.

TRACK path noise and the ss figure of merit
   The bench now counts the TRACK path's noise with the filter switched in (TRACK_SET low, code
   8), as the oscillator runs once locked. A kick on the TRACK node holds for microseconds, so its
   sensitivity is read as a steady frequency shift, and the node's resistance comes from the
   fixture's admittance in the ``.noise`` deck. The ladder, the filter resistor and the pass gate
   give -135.4 dBc/Hz at 1 MHz at tt and -134.8 dBc/Hz at ss (76 and 84 MHz/V, 6.5 and 7.2 pF,
   1.14 and 1.34 Mohm, 7.4 and 9.7 us), but the whole TRACK group gives -118.2 and -116.4 dBc/Hz.
   Most of it is the thermal noise of the TRACK varactors' gate resistors and their divider (the
   divider's top resistor alone gives -122.9 and -121.0 dBc/Hz), the same mechanism as the
   varactor bias note above. With the group in, the phase noise at 1 MHz is -112.84 dBc/Hz at tt
   and -107.52 dBc/Hz at ss, and the figure of merit is -177.41 and -170.66 dB, so ss misses the
   -172 dB row (``signoff sim signoff/antclk.toml osc_noise --corner X``, schematic, estimate).
   The other groups are unchanged by the new sources, and without the TRACK group ss would give
   -108.1 dBc/Hz and -171.3 dB, so the tail source (-109.8 dBc/Hz at code 7) leads the miss and
   TRACK adds 0.6 dB to it. At ff the row holds at -182.38 dB (-116.73 dBc/Hz, TRACK group
   -120.4 dBc/Hz). This is open. A smaller gate divider and gate resistors on the TRACK
   varactors, or a gate corner well below 1 MHz, would take most of the TRACK group out. The seven
   extra slow kick runs (TRACK gates and divider taps) and the one on the TRACK node add about
   2.7 minutes a corner to the bench and to the model bench's oscillator estimate at ss.

TRACK path noise with 5 bits
   With the 5-bit TRACK (commit d54d092) ``signoff sim signoff/antclk.toml osc_noise --corner ss``
   gives -107.92 dBc/Hz at 1 MHz and -171.04 dB, still short of the -172 dB row. The TRACK group
   gives -112.31 dBc/Hz, led by the tap divider's top and middle resistors (-117.4 and
   -118.9 dBc/Hz) and the second group's gate resistors (-120.0 dBc/Hz). A trial with 11 pF MIMs
   on the three taps read -174.09 dB, but the divider's share fell by about 30 dB where the taps'
   RC (about 48 kohm and 11 pF) gives about 11 dB at 1 MHz, and the tail source moved by 4.6 dB
   with nothing changed near it. The estimate's slow kicks do not hold on a node that slow, so the
   trial was not kept. The taps need the holding treatment that the TRACK node has before such a
   filter can be judged. On the 4-bit tail trim, where ss keeps code 14, the clean-clone CI of
   6336e60 read -173.13 dB at ss with the same TRACK group, inside the row. We have not split
   that gain by source.


Band trials cut short by the longer walk
   With the settling waits of the tail walk, the model's ss set reached its band trials at
   another phase of the reference, and band 1's 0.8 us trial read VCTRL at 0.691 to 0.704 V
   against VLO at 0.694 V, depending on that phase, so a quarter of the start phases raised
   CAL_FAIL and ``lock_ss`` failed. The trials now last 1.6 us and read 0.727 V at every phase
   (logic bench at a4582a2, model).

Setup missed on the status read
   The flow's first run ended at -1.35 ns of setup slack, on the path from the FB-domain
   reference-lost flag through STATUS's LOCKED bit to PRDATA. The FB-to-CLK62 bound of 8 ns less
   the bus's 6.4 ns output budget left 1.6 ns for about 3 ns of logic. FB paths to the APB
   outputs now get one CLK62 period, and pass with 5.9 ns to spare. The flag still reaches the
   bus without a synchroniser, which is listed as pending.

Per-corner slack report rejected
   The flow's OpenROAD rejects ``report_worst_slack -corner`` (STA-0562, corners are now
   scenes), and the stock make still left its final log behind, so a second make of the same
   folder skipped that step. The hook uses ``sta::worst_slack -scene`` instead, and the flow
   script clears its run folder every time.

Layout
------

The notes below come from Magic's own DRC run inside ``layout/div2_4g.tcl`` while div2_4g was
drawn. No figure here is from a simulation.

Contacts without their one-direction enclosure
   The first build had 1047 DRC errors, most of them via1 and via2 enclosures. Each contact
   had been painted as one box, with the metal the same size, but Magic's sky130 rules want the
   metal 0.03 um (via1) or 0.045 um (via2) past the contact on two opposite sides. The via
   procedures now paint the contact at Magic's smallest size (0.26, 0.28 and 0.32 um) and the
   metal pads longer in y.

Overlapping ring contacts
   Devices at a 2.1 um pitch share the sides of their guard rings, and with the generator's
   ring contacts turned on the two cells' mcon rows sat too close on every shared side
   (mcon.2). The generator now draws the rings in li alone, and the top cell paints one mcon
   strip and one m1 rail over each run of shared ring sides.

MIM cap too close to the other clock line
   The coupling caps sat 1.1 um below the clock lines, and the MIM of CCP was within 1.34 um of
   CKN, which passes over it (capm.11). Both caps moved down to 1.6 um below the lines.

Notches between via2 pads
   On 0.3 um m3 lines, two via2 pads (0.37 um) of the same line 0.24 um apart left notches that
   broke the 0.3 um m3 spacing. The lines are now as wide as the pads.

Replica contact beside the other strip
   The replica's IB via1 first sat on its gate contact, 0.115 um from the grounded strip
   (met1.2). It now sits on the diode-connected strip itself.

Layout fault passed on a stale build
   The planted fault (``tests/faults/div2_4g_tail_via_missing.patch``, a via2 left out between
   the clock devices' drains and the data-pair tails) first passed LVS. The layout script ran
   in ``build/layout``, where Magic loaded the top cell left from the last build, with the via
   already painted, and drew over it. The script now deletes the folder's cells before it
   draws, and the fault fails LVS.
