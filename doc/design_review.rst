Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and who read
only the requirements and the plan. Each finding below is a failing case worked by hand, the fix
that the plan took, and the test or run that covers it. A row that says "not covered yet" names a
part that is not built; that part is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The band search window (0.6 to 1.2 V) was no wider than one band step, so at ss a target
       between two windows was accepted by no band and the clock never started.
     - high
     - Bank of unit MIM cells spanning +/-7 %, Kvco held near 110 MHz/V over 0.55 to 1.25 V by
       staggered varactor groups, search on VMID plus a fifth trial on the neighbour.
     - ``band_overlap`` in the ``osc`` bench at every corner, and four logic bench cases on the
       model. ``band_0000``, ``band_1111`` and ``outside_bank`` (CAL_FAIL, never lock) pass at
       tt. ``band_gap`` puts the target halfway between the windows of the two neighbouring bands
       that overlap least at the high-capacitance, low-Kvco parameters, and is a listed miss:
       bands 7 and 8 leave a 16.05 MHz gap there (monitor taps at 0.69 and 1.10 V, 88 MHz/V,
       across the bank's carry step of 52.7 MHz). ``lock_time`` comes from the ``model`` bench's
       sequencer, band search included, at every corner.
   * - R2
     - No fixed tail current keeps the pair in Class-C from ss (Q about 7) to ff (Q about 18).
     - high
     - Three-bit tail trim (ITAIL), stepped at start until VGB sits inside the window read by
       VGB_LO and VGB_HI. The range became 1.44 to 5.22 mA once the oscillator was simulated at
       ss, and the pair grew to 96 um for start-up there.
     - The ``osc_start`` bench steps the tail up from code 0 on the real bias and ends inside
       the window at every corner, where ``class_c`` and ``no_squegging`` hold (see L1 and L2).
       The crossings run is not covered yet.
   * - R3
     - A 1 ns phase step drove VCTRL past the pump's range and the linear model.
     - high
     - Icp 200 uA, C2 1.2 pF, a 0.6 ns step from the band whose lock VCTRL is nearest 0.9 V.
     - Both closed-loop runs of the ``loop`` bench apply the 0.6 ns step from that band, covered
       by ``lock_start`` at every corner. The same bench runs the model on the step from its own
       block runs (pump current against VCTRL, filter, f(VCTRL) every 0.05 V around the lock
       point) and prints ``model_agreement``. One ``signoff sim`` run of the bench at each
       corner, on schematics with the oscillator as it was before the Class-C rework, gave
       6.70, 7.31 and 4.80 % of the step at tt, ss and ff against 20 %.
   * - R4
     - The bandwidth row's figure was undefined; as crossover the high-gain corner failed.
     - high
     - The row is the closed-loop -3 dB of the jitter transfer, 1.7 MHz crossover.
     - ``loop_bandwidth_low``, ``loop_bandwidth_high`` and ``phase_margin`` from the ``model``
       bench at every corner, for the preset band and for the band that the model's search
       keeps. The model, fed by one ``signoff sim`` run of the bench at each corner (schematics,
       oscillator before the Class-C rework), gave 2.04 to 2.79 MHz and 62.4 to 64.4 deg. With
       the Class-C oscillator (``signoff sim`` runs of 441067c) it gave 2.98 MHz and 61.8 deg at
       tt and 3.22 MHz and 60.8 deg at ss.
   * - R5
     - The static phase budget assumed 0.2 ns of UP/DN overlap; kit flip-flops give 0.8 to 1.1 ns
       at ss.
     - high
     - Replica amplifier matching sink to source at VCTRL, LOCK_WIN from UP XOR DN. The kit
       flip-flops were then replaced by the project's ``pfd_flop`` (one 3 um NMOS stack from CK to
       Q), because their own clock-to-Q and reset-to-Q differed by up to 38 ps between UP and DN in
       the mismatch run. The overlap is now about 0.45 ns at tt.
     - ``static_phase`` at every corner and ``static_phase_mismatch``. Runs of the ``pump`` bench
       by ``signoff sim`` on the schematic, with extracted kit cells, gave 5.0, 1.4 and 12.0 ps
       at tt, ss and ff, and at most 22.5 ps over the 20 samples at tt. The pump's up and down
       currents match within 0.44 % from 0.7 to 1.1 V at every corner. The bench drives FB
       through a copy of ``ref_buf``, not through ``div8_tspc`` as the PLL does, so it does not
       measure the PLL's static phase (README, Results).
   * - R6
     - Icp R had no basis for holding within 10 %.
     - medium
     - Bandgap-referenced voltage across a res_high_po resistor of the filter's width, mirrored to
       the pump and the CML tails.
     - The ``model`` bench prints Icp R from its pump and filter runs (schematic): 3.10, 3.11
       and 3.07 V at tt, ss and ff in the same runs. ``loop_bandwidth_low`` and ``phase_margin``
       at every corner, and ``output_swing`` in the ``duty`` bench at every corner.
   * - R7
     - Enabling the output moved the oscillator by 10 to 15 MHz and could cycle lock.
     - medium
     - The buffer's input stage stays biased from reset; EN switches the driver tail, a predriver
       shunt and the DAC.
     - ``quiet_until_lock`` in the ``duty`` bench at every corner, with the real oscillator
       running and the output disabled. The same run raises EN with VCTRL held and prints the
       oscillator's frequency step, ``enable_step_mhz``: -0.73, -0.59 and -0.89 MHz at tt, ss and
       ff on the schematic. The logic bench's ``en_step`` case steps the oscillator by -15 MHz as
       EN rises, and lock holds with at most 322 ps of phase error (model, tt).
   * - R8
     - The lock detector sampled the FB counter as it changed.
     - medium
     - Gray counter on FB's falling edge, counts compared over 64-cycle windows.
     - The logic bench's ``fb_phase_sweep`` case moves CLK62's capture point across a whole FB
       period, through both FB edges, and lock holds. Icarus has no metastability, so the case
       checks the Gray count and the window tolerance, not the synchroniser's settling.
   * - R9
     - One HOLD net served both VCTRL and VGB.
     - low
     - Separate HOLD_VCTRL and HOLD_VGB; a new search leaves HOLD_VGB off.
     - The logic bench checks at every CLK62 period that HOLD_VGB rises only in reset or with
       the logic disabled, checks that VGB is released before the first trial opens the loop, and
       checks that the searches after a lost reference, a 5 % reference step and a restart leave
       HOLD_VGB off. The closed-loop runs start with both holds released.
   * - R10
     - The CPU plan undercounted the duty and oscillator benches.
     - medium
     - Duty bench through the tank's impedance, oscillator points from the settled bias, ms per
       step recorded by every bench.
     - CI's wall time printed by ``.ci/run``; the ``loop`` and ``duty`` benches print their steps
       and ms per step. The ``duty`` bench takes the swing from a short run of the real clock path
       (18,000 to 30,000 steps at 3.4 to 4.0 ms) and calibrates on an equivalent tank in one
       ngspice process (94,500 steps at 0.88 to 1.05 ms). It took 2.4 to 3.7 minutes a corner and
       55 minutes for the 20 mismatch samples, run one at a time beside other benches.

Second review
-------------

A second reading of the plan against the specification raised three cases that only show when
the die temperature moves after lock. Each was checked with the shortest run that shows it, where
the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A part that finds its band at -40 C and then warms to 125 C loses about 0.5 % of
       frequency to the coil's falling Q alone, which at 88 MHz/V asks VCTRL to rise about
       0.23 V, past the controlled range (1.25 V) and near the end of tuning (1.4 V). DRIFT only
       reports it, and every bench calibrates and runs at one temperature.
     - high
     - The band search keeps a band whose VCTRL lies between VLO and VHI (VMID +/- half a step),
       and the varactor range must hold the whole -40 to 125 C drift of one band. No PTAT shift
       of the varactor biases is in the design yet.
     - Partly. The ``osc_temp`` bench runs band 7 at VCTRL 0.9 V cold and hot at the corner's
       process and supply, each at its own trimmed tail code, and prints the drift, the local Kvco
       from 0.9 to 1.0 V and the step to band 8 at both ends, and the budget (step plus drift
       against 0.7 V of the smaller Kvco). At tt band 7 runs at 4.0005 GHz cold and 3.9530 GHz hot
       (47.6 MHz of drift), Kvco is 133 and 123 MHz/V and the step 45.5 and 44.5 MHz, so the budget
       needs 93.1 MHz against 85.9 MHz and does not close (schematic). A first attempt at
       taps that fall with temperature, left out of the design, closed the budget at tt and ff
       but missed at ss by 9.7 MHz and halved the hot Kvco. A second, with all three taps falling
       together, closes it at every process in ``osc_temp`` but raises Kvco cold to 155 to
       195 MHz/V, and its tap regulator's noise takes the oscillator's figure of merit to -167 to
       -169 dB against -172 dB, so it is not in the design yet (Design failures, Oscillator). The logic bench's
       ``temperature_cold_to_hot`` and ``temperature_hot_to_cold`` cases choose the band at one
       temperature end at the high-capacitance, low-Kvco parameters and run to the other. On the
       parameter sets of the present design (monitor taps 0.2 V either side of VMID, VMID not
       aimed with temperature) the cold start locks on band 2 and holds over the ramp, but
       started at 125 C no band settles inside the window and the search raises CAL_FAIL, a
       listed miss (model, logic bench).
   * - S2
     - LOCK_WIN flagged a long UP XOR DN pulse only around the pulse, and the logic samples it
       on CLK62, every second reference cycle, after REF. With the oscillator 10 MHz fast and
       VCTRL at its limit, every sample reads low, the counts stay within 1 and lock is asserted
       on a wrong frequency.
     - high
     - LOCK_WIN is a registered level: a sticky flag set by any long pulse in the two reference
       cycles since the last CLK62 edge, captured by CLK62 and cleared after the capture.
     - The project rows ``lock_win_fb_ahead``, ``lock_win_fb_behind`` and ``lock_win_fb_near`` in
       the ``pump`` bench at every corner: LOCK_WIN read at CLK62 edges whose two reference
       cycles lie wholly at one offset, high with FB 1 ns ahead and 1 ns behind, low with FB
       0.2 ns ahead and behind.
   * - S3
     - The tail is trimmed only at start. Trimmed at -40 C (about 1.5 mA for 0.55 V a side) and
       warmed to 125 C, where Rp is about 410 ohm, the tank reaches about 0.31 V a side, the
       envelope loop runs VGB to its limit and the pair leaves Class-C.
     - medium
     - After lock the logic keeps reading VGB_LO and VGB_HI and moves ITAIL one code at a time,
       slowly enough to hold lock.
     - Yes. The ``osc_temp`` bench trims from code 0 at -40 C, restarts at 125 C with that code
       and steps one code at a time both ways, as the tracker does. At tt the part trims to code 1
       cold, starts hot with VGB at 1.69 V above the window, and needs codes 2, 3 and 4 to return,
       ending at 40.6 % conduction (schematic). The tracker is in the logic. The model bench runs
       the trimmed code again at the far end of the temperature range, and the model moves VGB
       along that slope, which is one code's slope applied to every code. On the ff set the trim
       picks code 0 at -40 C and VGB rises 3.45 mV/C, so over the ramp to 125 C the logic's
       ``tail_tracking_ff`` case sees the tracker step to code 3, VGB end at 1.446 V inside its
       window and lock hold (model). The ``tail_tracker_steps`` case moves the model's VGB table
       by the bench, and the tracker steps one code at a time to the code the window calls for,
       stays there and holds lock.

Review of the first landing
---------------------------

The first landing was read from its netlists and the waveforms of one clean-clone CI run, with
short single-block runs at one corner to confirm each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The pair runs Class-AB: each device conducts for 198 deg of a period at tt, 228 deg at ss
       and 189 deg at ff, with the DC gate-source bias above threshold, and the envelope
       amplifier barely sets VGB.
     - high
     - Coupling capacitors of 28 um and a 2.5 um bridge put the gate swing at 0.92 of the
       tank's, on a 104 um pair. The tail current flows through a wide nfet (MC) whose gate is
       VGB, under a mirror that caps it at the code's current, so VGB sets the current at every
       corner. The envelope amplifier lost its resistive load and most of its degeneration.
     - ``class_c`` and ``no_squegging`` in the ``osc_start`` bench: 35.7 % and 0.84 % at tt,
       44.2 % and 0.77 % at ss, 31.6 % and 0.94 % at ff (schematic). The ``bridge`` bench
       compares the tank and the waveform with and without the bridge: +0.011, +0.005 and
       +0.023 dB of peak impedance and +0.044, +0.095 and +0.037 dB less second harmonic at tt,
       ss and ff (schematic).
   * - L2
     - With the real ``bias`` the tail trim runs out at ss: the search ends at code 7 with VGB at
       1.329 V, outside the window.
     - high
     - The trim range grew instead of the reference: 88 x IB floor and 48 x IB a code, up to
       424 x IB, with the mirror's drain resistors (12 kohm x IB) setting where VGB takes over.
       The reference is still the bandgap current over res_high_po.
     - ``osc_start`` and ``osc`` trim on the real bias at every corner and print whether the code
       sits inside the window. ``osc_start`` ends inside the window at every corner: code 2
       at tt, 7 at ss and 0 at ff, with VGB at 1.220, 1.243 and 1.179 V (schematic). The
       ``loop`` bench prints ``preset_itail_in_window``.
   * - L3
     - At ff, with HOLD_VGB high and tail code 4, the pair and the varactors see up to 2.9 V.
     - high
     - The start bench and the plan's sequencer step up from code 0 with HOLD_VGB high, which
       caps the held current at the floor, and the window's lower edge (0.567 of VDD) keeps VGB
       high enough for the pair's drain-gate voltage.
     - Project rows ``pair_drain_gate``, ``pair_drain_source`` and ``varactor_oxide`` (at most
       1.95 V over hold, search and steady state) in the ``osc_start`` bench: 1.69, 1.57 and
       1.46 V at tt, 1.55, 1.57 and 1.31 V at ss, 1.88, 1.62 and 1.51 V at ff (schematic).
   * - L4
     - The loop bench's phase step came with a frequency step, because the warm-up held VCTRL at
       0.9 V and not at the lock point.
     - high
     - Both closed-loop runs start at the lock VCTRL that the bench measures at the corner, with
       the filter charged to it. The transistor run starts from the oscillator's settled state
       in an open-loop run at that VCTRL and fails when the frequency at the step is 2 MHz or the
       swing 1 % off.
     - ``lock_start``, ``lock_correction``, ``model_agreement`` and the transistor run's own
       check at every corner. With the Class-C oscillator that check stops the bench at tt and
       ss, where the run starts 1.03 % and 2.98 % short of the open-loop swing (``signoff sim``
       runs of 441067c, schematic); ff passes with 0.50 %.
   * - L5
     - The whole transistor loop costs about 12 ms a 5 ps step, over 100 minutes a corner.
     - high
     - The specification's two runs: the settling run holds only the loop's path on transistors
       around a phase model of the oscillator and dividers fitted at the corner, and the
       transistor run lasts ten reference cycles.
     - ``lock_typical``, ``lock_corners``, ``lock_start``, ``lock_count``, ``lock_correction``
       and ``power``. ``make lock-full CORNER=...`` runs the whole transistor loop from the
       preset with a clean 0.6 ns step in one ngspice process; run on commit 0a564d5 for 0.8 us
       it locked at tt, ss and ff with 12.22, 5.97 and 18.10 ps over the last 16 cycles, count
       error 0, in 43 to 68 minutes a corner (schematic, figures in the README).
   * - L6
     - The kit's standard-cell netlists carry no junction areas, so the detector's timing is
       optimistic.
     - medium
     - Each kit cell that a leaf uses is simulated as Magic extracts it from the kit's layout
       (junction areas, perimeters and wiring capacitance). ``make netlist`` runs ``signoff
       extract`` on the kit cell and writes it, renamed ``hd_CELL``, to ``build/spice``, and
       ``library.cells`` lists each ``hd_`` cell. A leaf picks the extracted view by setting
       ``prefix=hd_`` on the kit symbol's instance. ``pfd``, ``ref_buf`` and ``vctrl_mon`` do;
       ``duty_det`` and ``dcc_dac`` can do the same, since ``hd_inv_1`` and ``hd_nor2_1`` are
       already built (another cell goes into ``STDCELLS`` in the Makefile and into
       ``library.cells``).
     - ``static_phase``, ``static_phase_mismatch`` and ``ref_spur`` in the ``pump`` bench, with the
       extracted cells.
   * - L7
     - The coil's halves are uncoupled, which leaves a common-mode resonance near 2 f0.
     - medium
     - Coupled halves, k = 0.65, 0.606 nH each: 2.02 nH and Q 10.9 differential at 4 GHz, 0.106
       nH common mode (ac check at tt).
     - The ``bridge`` bench's second-harmonic figure and every oscillator bench use the coupled
       coil, and so does the ``osc_noise`` bench's impulse sensitivity.
   * - L8
     - The divider bench drives the divider from an ideal bias at more swing than the tank gives.
     - low
     - The ``div`` bench takes its three bias currents from ``bias`` and drives the divider at the
       swing that ``osc_start`` settles to at the corner (0.548, 0.576 and 0.610 V a side at ss,
       tt and ff).
     - ``divider_range`` at every corner, at 3.4 and 4.6 GHz.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A band kept anywhere in 0.6 to 1.2 V at one temperature end can need more than the tuning
       range at the other end.
     - high
     - Not in the design yet: no PTAT shift of the varactor biases, so the drift budget of one
       band does not close at tt (see S1).
     - Partly, by the ``osc_temp`` figures of S1 at tt and the logic bench's two temperature cases
       (see S1). The ``model`` bench runs its search at -40 C and at 125 C and prints the lock
       VCTRL of the kept band at the other end. In CI's run it kept bands 7, 2 and 12 cold, which
       need 1.215, 1.120 and 1.020 V hot at tt, ss and ff, and bands 6, 1 and 11 hot, which need
       0.599, 0.402 and 0.296 V cold (model, with the drift of 0.229 MHz/C measured at tt), so a
       part that starts hot at ss or ff leaves the controlled range when it cools.
   * - P2
     - A settling run that keeps everything but the oscillator and dividers on transistors still
       switches at 4 GHz and takes about 43 minutes a corner.
     - high
     - The settling run holds only bias, ref_buf, pfd, cp, loop_filter and vctrl_mon; the bench
       fits the phase model on the preset band alone.
     - CI's wall time, printed by ``.ci/run``, and each run's steps and ms per step. In the
       ``signoff sim`` runs above the ``model`` bench took 15 to 17 minutes a corner and the
       ``loop`` bench 17 to 22, each with at most two ngspice runs at once.
   * - P3
     - The transistor run could not start in lock from a 0.9 V hold.
     - high
     - The oscillator's state comes from an open-loop run at the lock VCTRL after a 300 ns
       warm-up, with the gates AC-coupled to the tank (varactors and pair) started at its
       averages less the kick's shift; the divider starts just after an FB edge, and REF's first
       edge is placed 0.6 ns after the FB edge of that start.
     - ``lock_correction``, ``model_agreement`` and the transistor run's check of frequency and
       swing at the step.
   * - P4
     - A tail code change after lock is a frequency step that can drop lock.
     - medium
     - The logic moves ITAIL by one code only after VGB stayed outside its window at every edge
       of 128 CLK62 cycles (2 us), and a reversal needs eight such windows. Loss of lock needs a
       count off by 2 or LOCK_WIN at every edge of a 64-cycle window. LOCK_WIN's delay is the
       bias current into a MIM: 40 uA mirrored from the pump's IB diode into a 2 um MIM and the
       node's own capacitance, 0.50 ns at tt, 0.62 ns at ss and 0.39 ns at ff (scratch runs of
       the pump's circuit). The slew of the tail's reference is not in the design yet.
     - The ``pump`` bench's LOCK_WIN rows at every corner. The logic's ``tail_tracking_ff`` case
       holds lock while the tracker steps ITAIL from 0 to 3 over the ramp on the ff set, but a
       tail code does not move the model's frequency, so the case does not test the step itself.
       ``tail_tracker_steps`` (see S3) checks the tracker's pace and its stop in the window. The ``en_step`` case (see R7) shows a -15 MHz step held in
       lock. The model's own case is not covered yet. A scratch run of ``make lock-full``'s deck
       at tt (schematic, 151 cycles) stepped ITAIL from 2 to 3 with 100 ps edges 0.5 us after the
       phase step: FB moved about 17 ps early against the model's trajectory within 40 ns, and the
       loop took it back over about 0.3 us, with no count error. The steady step of one code at
       tt, 0.03 MHz in the ``osc`` bench, would move FB by well under 1 ps, so the figure comes
       from the transient that follows the change (the run did not record the swing). It stays
       inside 50 ps.
   * - P5
     - A count error taken as the largest signed value passes a short count.
     - medium
     - ``count_error`` is the count minus 32 that is largest in magnitude, with its sign.
     - ``lock_count``, and unit tests that give short and long counts in both orders. The
       whole-loop run of ``make lock-full`` prints the same figure over all its cycles.

Reviews of the model, the corners and the tracking path
-------------------------------------------------------

Three more reviews followed the work that gave every block a bench at the three corners. The
first read the netlists, benches, model and RTL, made one clean-clone CI run and confirmed each
suspicion with a short run at one corner (M1 to M6). The second read the revised plan against the
measured parameter sets, with the band rule applied to the committed tuning curves and a list
schedule of CI (N1 to N5). The third added the TRACK rule to the edge model and swept the kit's
thick-oxide device (T1 to T5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The bank biased each cell's switch nodes from TP and TN, so an off cell's nodes followed
       the tank about VDD. At tt in band 7 A3 swung from 1.24 to 2.33 V, and at ff in band 13 A1
       peaked at 2.48 V settled and 2.53 V just after release, against the kit's 1.95 V across
       the off switch and its pull-downs.
     - high
     - The off nodes hang from OFF_BIAS, a resistor tap near half the tank's DC taken from the
       tank's centre and held by a MIM, so an off node swings about mid-supply. The pull-downs
       return to ON_BIAS, about 90 mV, because an on cell's nodes follow the tank's common mode
       and dipped to -0.063 V at ff under a 1.89 V gate.
     - ``bank_drain_gate`` and ``bank_drain_source`` in the ``osc_start`` bench at every corner,
       over all cells of band 7, on and off. The runs of this bank (schematic) give 1.778, 1.687 and
       1.860 V of drain-gate and 1.454, 1.327 and 1.453 V of drain-source voltage at tt, ss and ff,
       with the off node A3 inside 0.22 to 1.46 V.
   * - M2
     - The top varactor group sat on VDD, so at ff in band 13 its oxide passed 1.95 V once VCTRL
       fell below about 0.41 V, while the stress row read only at VCTRL 0.9 V.
     - high
     - The middle group is nfet_g5v0d10v5 on VB1 (1.29 V) and the top group the native
       nfet_03v3_nvt on a new VB2 tap (1.45 V), both thick oxide, with the stagger and the bank's
       fixed MIM refitted. The lowest group keeps the thin lvt device on VB0 (0.99 V), which sees
       at most VB0 plus its swing with VCTRL at 0 V.
     - ``varactor_oxide`` (thin group, 1.95 V) and ``thick_varactor_oxide`` (thick groups, 3.3 V)
       in the ``osc_start`` bench at every corner, read over hold, tail search, steady state and
       VCTRL held at 0 V and at VDD through the bench's source. ``signoff sim`` runs on the
       schematic gave 1.409, 1.346 and 1.470 V on the thin group and 1.831, 1.746 and 1.913 V on
       the thick ones at tt, ss and ff, with the tuning rows met (Design failures, Oscillator).
   * - M3
     - The clean-clone run took 96 minutes, with every oscillator deck carrying the whole clock path
       at 4 GHz and the model bench counted twice (rows, then its fault), which leaves no room under
       CI's 120 minutes for the layout and the flow.
     - high
     - The locked rows stand longest bench first. The start bench and the oscillator runs of the
       loop and model benches load the tank with its next stages alone (``loaded_vco``), 31 to 33 %
       less a step at tt. The bank's new taps use res_high_po, because the kit's xhigh_po model
       costs a third of every oscillator deck's step. The band run and the sweeps of the loop and
       model benches start from the trimmed code's settled state and read after 50 ns instead of
       150 ns, and the model bench's fit runs beside its sweeps from a guessed lock VCTRL. At tt,
       with two or three other runs on the machine, the model bench took 8.2 minutes against 9.6
       and the loop bench 12.6 against 12.8, with the same rows within 1 % (``signoff sim`` at
       acb74d5 against d91965f, schematic).
       The tail search of both benches runs the corner's guessed code, the code below it and one
       four away side by side before any bisection.
     - Partly. CI's wall time, printed by ``.ci/run``, and the README's table of minutes a corner.
       The clean-clone run of 22b079d, with the thick varactors, TRACK and the drawn ``div2_4g``
       in, took 55 minutes against the 75 minute budget, which leaves 20 minutes for the
       flow (``signoff/pending``, ci-time). The 4-bit tail trim is still out (M5).
   * - M4
     - One band spans 81 to 95 MHz over 0.55 to 1.25 V, while the step near 4 GHz reaches 52.7 MHz
       at tt and 51.4 MHz at ss and the drift over -40 to 125 C is 47.6, 56.2 and 38.2 MHz at tt, ss
       and ff.
     - high
     - TRACK after lock: the ``vco_track`` leaf (four staggered thick-oxide varactor pairs on a node
       fed by a 4-bit R-2R ladder through 1.1 Mohm and 6 pF, bypassed on TRACK_SET before lock),
       ``rtl/track_control.sv`` and TRACK in the model's plant and sequencer, with fixed VLO, VMID
       and VHI. The bank's fixed MIM was trimmed again with TRACK at code 8.
     - ``track_range_below``, ``track_range_above``, ``track_step`` and ``track_tau`` in the ``osc``
       bench at every corner (-63.2 / -61.5 / -61.1 MHz, +62.1 / +63.3 / +59.1 MHz, 9.10 / 9.43 /
       8.47 MHz a code and 7.39 / 9.64 / 5.65 us at tt / ss / ff, ``signoff sim`` of 1311be5,
       schematic), and the logic bench's round trips from -40 to 125 C and back on every
       parameter set (model). The hot start on the low-gain set still misses (``signoff/pending``,
       logic_bench and review-S1).
   * - M5
     - The start bench ended at code 7, the top, at ss and at code 0, the bottom, at ff, and each
       ITAIL change after lock was a step (17 ps of FB for one code at tt).
     - medium
     - A geometric 4-bit trim of about 13 % a code (about 79 to 465 x IB), walked one code at a
       time, and an RC of 1.03 us on the tail's reference after lock, bypassed by TRACK_SET before
       lock. The start bench keeps codes 6, 14 and 0 at tt, ss and ff in the clean-clone CI of
       6336e60, so ff has no spare code below (Design failures, Oscillator).
     - ``class_c`` and the stress rows of the ``osc_start`` bench at every corner. FB's move for
       one slewed code is an estimate, 10 ps against 32 ps unslewed, from the lean deck's
       frequency step fed to the model (README). The spare code at ff is open
       (``signoff/pending``, tail-trim).
   * - M6
     - Smaller findings: the duty bench calibrates at a swing from a short tail walk, the jitter
       estimate leaves out the dividers and the detector's flip-flops, the loop bench types
       LOCK_WIN's delay and the duty figures into the model, the bridge's label claimed more than
       its bench shows, the osc bench loaded the tank with 25 fF, the start bench never stepped back
       as the logic does, and the R1 row named old monitor taps.
     - low
     - The bridge's label says that it shunts R1 and R2, and the README says what it buys here. The
       R1 row names the monitor's present taps. The loop and model benches read LOCK_WIN's delay
       from their own pump runs (the time from UP XOR DN rising to the window's trip, with FB 1 ns
       off), and the model takes it from there.
     - Partly. The rest is listed in ``signoff/pending`` (duty-drive, jitter-sources, typed-model-
       figures, osc-loads, start-logic-pace).
   * - N1
     - At ss 4 GHz sits where every step is about 51 MHz, and with 56.2 MHz of drift a band needs
       107.6 MHz against 91.8 MHz over the controlled range.
     - high
     - TRACK, as M4.
     - As M4. The round trip on the ss set holds lock with VCTRL inside VLO to VHI (logic bench,
       model).
   * - N2
     - CLK62 comes from REF, so when REF stops the sequencer freezes with HOLD_VCTRL low, and the
       DN flip-flop, set by FB, is never reset. The pump sinks its full current and VCTRL sits
       near 0 V for the whole outage, 2.36 to 2.46 V across the top varactor group's oxide at ff.
     - high
     - The detector watches REF in the FB domain. Two FB edges within one REF level set a latch
       that holds both flip-flops in reset, so the pump idles and the filter keeps VCTRL. The
       latch lets go while REF is low after its return, so the detector restarts idle. There is
       no clamp on VCTRL (see N3). The logic is unchanged, since the hold does not need CLK62.
     - ``ref_lost_vctrl_move`` and ``ref_return_charge`` in the ``pump`` bench at every corner: a 1
       us outage with FB running on from its source, then REF back 1 ns ahead of FB. ``signoff sim``
       runs of the bench on schematics gave a move of 51.67 mV and 186.2 fC at tt (commit d01bee0),
       41.68 mV and 158.7 fC at ss (commit 5d4ec0c) and 58.95 mV and 213.5 fC at ff (commit
       0ce7250), against 100 mV and 100 fC. The ff run was stopped by signoff's 30 minute time-out
       in its tuning run on a loaded machine, after these figures. The one DN pulse before the watch
       acts takes VCTRL to 0.127 V at tt, 0.213 V at ss and 0.068 V at ff for a few tens of
       nanoseconds, as in acquisition, so the upper varactor groups must still survive VCTRL near 0
       V. The edge model holds its detector in reset on the same rule, released while REF is low,
       and ``test_lost_reference_costs_one_feedback_period_of_down_current`` checks that an outage
       costs it one FB period of DN current and that UP charges again once REF is back.
   * - N3
     - No floor on VCTRL near 0.45 V stops 231 to 243 uA of DN at ff and still passes under 1 uA at
       the lowest lock point, and lowering only the taps collapses the stagger.
     - high
     - No clamp. The upper groups are thick oxide (M2), so VCTRL may reach either rail. The
       phase-noise estimate sums each device's noise parts with a negative part clipped to zero,
       since the kit reads negative thermal noise for a fully-on g5v0d10v5 device.
     - As M2 for the oxides. ``antclk/noise.py`` (``device_sum``) and its test in
       ``tests/test_noise.py`` for the noise sum.
   * - N4
     - At ff and -40 C the Class-C window spans about 84 to 96 x IB, and one 48 x IB code is +55 %
       at code 0, so after the tracker's step at 125 C the pair's drain-gate voltage is 1.954 V.
     - high
     - The 4-bit trim of M5.
     - ``pair_drain_gate_temperature`` from the ``osc_temp`` bench, which walks the tail at each
       temperature end at every corner.
   * - N5
     - With every bench at 15 minutes CI still takes about 59 minutes before the layout, because the
       loop bench starts late and the model bench's fault follows it.
     - high
     - The locked rows reordered longest bench first, and the lean decks of M3.
     - As M3.
   * - T1
     - A 5 us slew delivers a tenth of a step in one 0.512 us window, so without a wait TRACK winds
       up.
     - high
     - A 32-window wait after each step and TRACK at its centre, RC precharged, from reset and
       through every search and relock. The slowest RC, 9.64 us at ss, gives 29 us for three time
       constants against the 32.8 us wait.
     - The logic bench's ``track_past_vhi`` and ``track_past_vlo`` (exactly the steps needed, no
       more) and ``track_relock``, and the logic bench's own check on every period that TRACK
       never steps twice within 33 windows (model).
   * - T2
     - An aimed VMID moves the TRACK window with VCTRL, so TRACK never steps.
     - high
     - VMID, VLO and VHI stay fixed over temperature.
     - The monitor's taps are fixed, and TRACK's window is VLO to VHI (logic bench, model).
   * - T3
     - With 48 x IB codes the start search at ff either leaves Class-C at code 0 or lands at 1.36 to
       1.55 times the need at code 1.
     - high
     - The 4-bit trim of M5, walked one code at a time from code 0.
     - The ``osc_start`` bench at ff, which reads the pair over the walk (``pair_drain_gate``).
   * - T4
     - TRACK on an existing group's bias collapses Kvco, so the ss search raises CAL_FAIL.
     - medium
     - TRACK on varactors of its own in ``vco_track``, which moves no bias of the VCTRL groups.
     - As M4.
   * - T5
     - A walk of 16 codes at the logic's pace would make the start bench the longest, and one TRACK
       step on the whole transistor loop is a million steps.
     - high
     - The start bench walks at the logic's pace (first decision 512 ns after release, then 256
       ns a code) from two codes below the corner's kept code, after a run from rest at code 0
       to its first decision. The whole walk is ``make start-walk CORNER=...``.
     - The ``osc_start`` rows at every corner, and the whole walk at ff (README).

Review of the TRACK path and the drawn divider as built
-------------------------------------------------------

The design as built after TRACK and the drawn divider was read against the specification, the
plan and the earlier findings, with short scratch decks run one at a time (V1 to V4). The fixes
for V1 and V2 were then read again with the edge model (V5 to V8).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The lock band drifted 67.1, 78.0 and 55.0 MHz over -40 to 125 C at tt, ss and ff, while
       TRACK spanned about +/-61 MHz and the model took a typed 37.8 MHz.
     - high
     - TRACK has 5 bits about code 16 on wider native varactors, codes 0 and 31 spare. The drift
       is measured at every corner and ``make params`` copies it into the parameter sets, so no
       drift is typed.
     - ``drift``, ``track_margin_below`` and ``track_margin_above`` from the ``osc_temp`` bench
       at every corner, and the logic bench's round trips on each set's measured drift.
   * - V2
     - The band search keeps only a band inside VLO to VHI, narrower than a band step on the
       low-gain set.
     - high
     - Not in the design yet (VMIN and VMAX in the search).
     - Not covered yet (``signoff/pending``, logic_bench).
   * - V3
     - The pair's and the bank's rows were not read with VCTRL at the rails, nor TRACK's
       varactors at their end codes.
     - medium
     - The start bench holds VCTRL at 0 V and at VDD after the steady state and runs TRACK at
       codes 0 and 31 at the kept tail code.
     - ``pair_drain_gate_held`` for the pair and the worst of every state for the bank, varactor
       and pair drain-source rows, at every corner.
   * - V4
     - The drawn divider's outputs extracted at 12.47 and 11.67 fF, and the route to div2_2g had
       lost its estimate.
     - low
     - Every output stub crosses all four lines and the right half's loads swap, so the outputs
       extract at 13.27 and 13.47 fF. The route keeps 5 fF a side in the divider level, the
       tank's loads and the count bench.
     - ``signoff/div2_4g.toml`` and the benches that hold the divider. The figure of merit at ss
       with the 5-bit TRACK group counted is -173.13 dB against the stretch row's -172 dB
       (``oscillator_fom``, clean-clone CI of 6336e60, schematic, an estimate).
   * - V5
     - A 0.8 us band trial reads VCTRL up to 0.47 V off at the controlled range's ends.
     - high
     - Not in the design yet (1.6 us trials).
     - Not covered yet (``signoff/pending``, logic_bench).
   * - V6
     - The logic bench's 150 us ramps outran a 5-bit TRACK.
     - medium
     - The benches ramp 165 C in 500 us each way, and the bench's check of TRACK's spacing reads
       the RTL's own wait.
     - The logic bench's round trips on every set, with VCTRL checked inside 0.55 to 1.25 V
       throughout (model).
   * - V7
     - 6.5 MHz TRACK codes left no spare code above the centre at ss.
     - medium
     - Codes of about 8 MHz (the hot end's span sets the size), range rows on the usable codes 1
       and 30, and the margin rows over the drift measured on the resized varactor.
     - ``track_range_below``, ``track_range_above``, ``track_step`` and the margin rows.
   * - V8
     - Static phase was judged at 0.9 V alone, while the wider search lets the lock rest near
       0.55 or 1.25 V.
     - medium
     - Not in the design yet.
     - Not covered yet (``signoff/pending``).

Review of the oscillator's repairs as built
-------------------------------------------

The design after the 5-bit TRACK, the geometric tail trim and the temperature bench was read
against the specification, the plan and the earlier findings, with scratch transients of the start
bench's deck that held one tail code on a chosen band (W1 to W5). The plan's fixes were then read
again with the edge model and one more scratch transient (W6 to W10).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The start and stress rows were judged on band 7, while ff locks on band 11, where code 1
       put the pair at 1.972 V. The loop and model presets ran the lock band at band 7's code.
     - high
     - Every bench that needs the oscillator's state finds its lock band at its corner and the
       tail code that the tracker holds there, each code from its settled state.
     - The start and temperature benches print ``lock_band`` and the kept code, and the loop and
       model benches ``preset_band`` and ``preset_itail``, at every corner. ``pair_drain_gate``
       and ``pair_drain_gate_held`` now miss at ff (``signoff/pending``). One rule keeps the
       lock band in the start, temperature, loop, model and noise benches (the band whose lock
       VCTRL lies nearest 0.9 V), and the noise bench trims the tail on it. The ``osc`` deck keeps
       its own line, and the noise bench's band run reads each band 6 to 8 MHz higher, so it keeps
       band 2 at ss where the others keep band 1 (``signoff/pending``).
   * - W2
     - The loop and model benches shared runs through a folder keyed by the deck's hash.
     - high
     - The shared folder is gone. Each bench runs its own band run, tail runs, sweeps and fit.
     - The sign-off run's folders, and the cost table of the README.
   * - W3
     - The tracker can rest anywhere in VGB's window, and the pair's stress at the window's floor
       was read nowhere.
     - high
     - No design change yet (W6). The start bench measures the window's trips at its corner and
       adds the held states' rise to the pair's stress at the floor.
     - ``pair_drain_gate_floor`` at every corner and the temperature bench's row at both ends,
       both missed and listed in ``signoff/pending``.
   * - W4
     - At ff and 125 C the walk decided before VGB settled and stepped one code too far.
     - medium
     - Once VGB reads below VGB_HI the walk steps back down with a wait of three settling times
       (1.66 us) on each code, then takes the code above.
     - The logic bench's ``tail_walk_ff_hot`` case. The slowest settling time that ``make
       params`` measured, 303 ns to 1/e at ff and 125 C, is within a third of the 1.66 us wait.
       The ff set is not yet remade (``signoff/pending``).
   * - W5
     - The model's tail plant was one straight line fitted on band 7.
     - medium
     - The start and temperature benches print settled VGB, its settling time, the swing and the
       stress at each code around the kept one on the lock band. The model takes VGB and its
       settling time from per-code tables, one a temperature, which the model bench writes at
       its corner and ``make params`` joins with the temperature bench's ends.
     - The benches' logs, the model's table tests and the logic bench on the remade tt and ss
       sets. The ff set is not remade (``signoff/pending``).
   * - W6
     - No single lever keeps the pair within 1.95 V at the window's floor with the held states.
     - high
     - A finer tail step with the swing referenced to the bias, planned once the whole
       specification stands.
     - The pair's rows on the lock band, listed in ``signoff/pending`` where they miss.
   * - W7
     - One 13 % code moves VGB by more than the window less its hysteresis, so the tracker
       limit-cycles.
     - high
     - The tracker skips three windows (6.1 us) after each step. The finer step of W6 is what
       meets the row.
     - ``vgb_code_step_margin`` at every corner, and the logic bench's ``tail_tracker_wide_step``
       case, a listed miss.
   * - W8
     - The settling wait sat on the code that overshot.
     - medium
     - The walk waits on codes at or above the window, never on the overshooting one.
     - The logic bench's ``tail_walk_ff_hot`` case.
   * - W9
     - A relock ran the band trials at the tail code kept for the lock band, 2.137 V on the pair
       at ff on band 8.
     - medium
     - A loss of lock walks the tail again from code 0 before the band trials.
     - The logic bench's ``relock_walk`` case, and ``pair_drain_gate_trial_band`` at every corner.
   * - W10
     - The repairs as long transients would not fit CI.
     - high
     - CI reads each state from its settled state, one short run a state side by side. The walks
       at the logic's pace stay make targets.
     - CI's wall time in the README.
