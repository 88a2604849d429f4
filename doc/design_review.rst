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
     - ``band_overlap`` in the ``osc`` bench at every corner. The logic bench cases and
       ``lock_time`` are not covered yet.
   * - R2
     - No fixed tail current keeps the pair in Class-C from ss (Q about 7) to ff (Q about 18).
     - high
     - Three-bit tail trim (ITAIL), stepped at start until VGB sits inside the window read by
       VGB_LO and VGB_HI. The range became 1.44 to 5.22 mA once the oscillator was simulated at
       ss, and the pair grew to 96 um for start-up there.
     - Partly: the ``osc`` and ``loop`` benches trim the tail at each corner, and on the real
       bias the ``loop`` bench's trim misses the window at ss (L2).
       ``class_c``, ``no_squegging`` and the crossings run are not covered yet.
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
       oscillator before the Class-C rework), gave 2.04 to 2.79 MHz and 62.4 to 64.4 deg.
   * - R5
     - The static phase budget assumed 0.2 ns of UP/DN overlap; kit flip-flops give 0.8 to 1.1 ns
       at ss.
     - high
     - Replica amplifier matching sink to source at VCTRL, matched REF and FB buffers, LOCK_WIN
       from UP XOR DN.
     - Not covered yet (``pump`` bench).
   * - R6
     - Icp R had no basis for holding within 10 %.
     - medium
     - Bandgap-referenced voltage across a res_high_po resistor of the filter's width, mirrored to
       the pump and the CML tails.
     - The ``model`` bench prints Icp R from its pump and filter runs (schematic): 3.10, 3.11
       and 3.07 V at tt, ss and ff in the same runs. ``loop_bandwidth_low`` and ``phase_margin``
       at every corner; ``output_swing`` is not covered yet.
   * - R7
     - Enabling the output moved the oscillator by 10 to 15 MHz and could cycle lock.
     - medium
     - The buffer's input stage stays biased from reset; EN switches the driver tail, a predriver
       shunt and the DAC.
     - Not covered yet (``duty`` bench, model and logic case).
   * - R8
     - The lock detector sampled the FB counter as it changed.
     - medium
     - Gray counter on FB's falling edge, counts compared over 64-cycle windows.
     - Not covered yet (logic bench).
   * - R9
     - One HOLD net served both VCTRL and VGB.
     - low
     - Separate HOLD_VCTRL and HOLD_VGB; a new search leaves HOLD_VGB off.
     - Not covered yet (logic bench). The closed-loop runs start with both holds released.
   * - R10
     - The CPU plan undercounted the duty and oscillator benches.
     - medium
     - Duty bench through the tank's impedance, oscillator points from the settled bias, ms per
       step recorded by every bench.
     - CI's wall time printed by ``.ci/run``; the ``loop`` bench prints its steps and ms per step.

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
     - The band search keeps the band whose VCTRL is nearest 0.9 V, and the varactor range must
       hold the whole -40 to 125 C drift of one band.
     - Not covered yet. The ``osc`` deck run at the tt process and 1.8 V, with the temperature set
       to -40 and 125 C and the tail trimmed at each, put 4.000 GHz in band 7 at 0.737 V cold and
       1.080 V hot (before the bank's unit cells went from 4 to 4.1 um). That 0.34 V of drift
       from a band kept anywhere up to 1.1 V leaves the tuning range, so the case holds. The
       covering run fixes the band at one end and runs at the other.
   * - S2
     - LOCK_WIN flagged a long UP XOR DN pulse only around the pulse, and the logic samples it
       on CLK62, every second reference cycle, after REF. With the oscillator 10 MHz fast and
       VCTRL at its limit, every sample reads low, the counts stay within 1 and lock is asserted
       on a wrong frequency.
     - high
     - LOCK_WIN is a registered level: a sticky flag set by any long pulse in the two reference
       cycles since the last CLK62 edge, captured by CLK62 and cleared after the capture.
     - The detector follows the rule. A scratch run of the detector at tt read LOCK_WIN high at
       every CLK62 edge with FB 1 ns and 0.6 ns ahead or behind, and low with FB 0.2 ns ahead,
       level or behind. The row that keeps this case belongs in the pump bench, which is not
       built yet.
   * - S3
     - The tail is trimmed only at start. Trimmed at -40 C (about 1.5 mA for 0.55 V a side) and
       warmed to 125 C, where Rp is about 410 ohm, the tank reaches about 0.31 V a side, the
       envelope loop runs VGB to its limit and the pair leaves Class-C.
     - medium
     - After lock the logic keeps reading VGB_LO and VGB_HI and moves ITAIL one code at a time,
       slowly enough to hold lock.
     - Not covered yet. The same two runs chose tail code 2 cold and code 6 hot (1.44 mA plus
       0.54 mA a code), so a part trimmed cold runs hot with about half the tail it needs. The
       covering runs are an ``osc_start`` case trimmed at -40 C and run at 125 C, and the logic.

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
     - ``class_c`` and ``no_squegging`` in the ``osc_start`` bench: 36.0 % and 1.04 % at tt,
       44.3 % and 0.79 % at ss, 31.9 % and 1.33 % at ff (schematic). The ``bridge`` bench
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
       at tt, 7 at ss and 0 at ff, with VGB at 1.180, 1.228 and 1.132 V (schematic). The
       ``loop`` bench prints ``preset_itail_in_window``.
   * - L3
     - At ff, with HOLD_VGB high and tail code 4, the pair and the varactors see up to 2.9 V.
     - high
     - The start bench and the plan's sequencer step up from code 0 with HOLD_VGB high, which
       caps the held current at the floor, and the window's lower edge (0.567 of VDD) keeps VGB
       high enough for the pair's drain-gate voltage.
     - Project rows ``pair_drain_gate``, ``pair_drain_source`` and ``varactor_oxide`` (at most
       1.95 V over hold, search and steady state) in the ``osc_start`` bench: 1.67, 1.59 and
       1.46 V at tt, 1.55, 1.57 and 1.31 V at ss, 1.86, 1.65 and 1.51 V at ff (schematic).
   * - L4
     - The loop bench's phase step came with a frequency step, because the warm-up held VCTRL at
       0.9 V and not at the lock point.
     - high
     - Both closed-loop runs start at the lock VCTRL that the bench measures at the corner, with
       the filter charged to it. The transistor run starts from the oscillator's settled state
       in an open-loop run at that VCTRL and fails when the frequency at the step is 2 MHz or the
       swing 1 % off.
     - ``lock_start``, ``lock_correction``, ``model_agreement`` and the transistor run's own
       check at every corner.
   * - L5
     - The whole transistor loop costs about 12 ms a 5 ps step, over 100 minutes a corner.
     - high
     - The specification's two runs: the settling run holds only the loop's path on transistors
       around a phase model of the oscillator and dividers fitted at the corner, and the
       transistor run lasts ten reference cycles.
     - ``lock_typical``, ``lock_corners``, ``lock_start``, ``lock_count``, ``lock_correction``
       and ``power``. ``make lock-full CORNER=...`` runs the whole transistor loop from the
       preset with a clean 0.6 ns step in one ngspice process; it has not been run at any
       corner yet.
   * - L6
     - The kit's standard-cell netlists carry no junction areas, so the detector's timing is
       optimistic.
     - medium
     - Not in the design yet.
     - Not covered yet (``static_phase``, ``static_phase_mismatch``, ``ref_spur``).
   * - L7
     - The coil's halves are uncoupled, which leaves a common-mode resonance near 2 f0.
     - medium
     - Coupled halves, k = 0.65, 0.606 nH each: 2.02 nH and Q 10.9 differential at 4 GHz, 0.106
       nH common mode (ac check at tt).
     - The ``bridge`` bench's second-harmonic figure and every oscillator bench use the coupled
       coil. The ``osc_noise`` bench is not built yet.
   * - L8
     - The divider bench drives the divider from an ideal bias at more swing than the tank gives.
     - low
     - The ``div`` bench takes its three bias currents from ``bias`` and drives the divider at the
       swing that ``osc_start`` settles to at the corner (0.536, 0.543 and 0.577 V a side at ss,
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
     - Not in the design yet: the drift budget of one band closed by a PTAT shift of the varactor
       biases or a higher smallest Kvco, and one band rule for the logic, the model and the
       preset.
     - Not covered yet (logic bench, model).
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
     - The oscillator's state comes from an open-loop run at the lock VCTRL, the divider starts
       just after an FB edge, and REF's first edge is placed 0.6 ns after the FB edge of that
       start.
     - ``lock_correction``, ``model_agreement`` and the transistor run's check of frequency and
       swing at the step.
   * - P4
     - A tail code change after lock is a frequency step that can drop lock.
     - medium
     - Not in the design yet: slewed code changes with hysteresis, and LOCK_WIN's delay from the
       bias current into a MIM.
     - Not covered yet (logic and model cases, pump bench).
   * - P5
     - A count error taken as the largest signed value passes a short count.
     - medium
     - ``count_error`` is the count minus 32 that is largest in magnitude, with its sign.
     - ``lock_count``, and unit tests that give short and long counts in both orders. The
       whole-loop run of ``make lock-full`` prints the same figure over all its cycles.
