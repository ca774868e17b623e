Design review
=============

Before design work started, the architecture of Aegra and of its two blocks went to reviewers who had no part in it and were given only the requirements and the architecture. Their task was to break it. They worked concrete cases through it at the worst corner (headroom, range, stability and start-up, with real loads and parasitics), recomputed its budgets, and reported only faults that they could show with a failing case. The architecture was then changed for each of their findings. No requirement was eased and no limit of the specification was changed.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 33 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Headroom of ``m5`` at -40 C. ``V(x) = (1 + R1/R2) VGS,N`` rises when cold, and the first sizing point left 0.22 V at fs and 0.27 V at tt against a 0.3 V budget. A triode ``m5`` gives 6 to 16 dB of rejection, so the specification's 40 dB at 100 Hz fails cold.
     - serious
     - ``vdd - V(x)`` of at least ``VSD,sat(m5) + 50 mV`` at every corner at -40 C is a constraint of the sizing. ``m5`` is wide and long with no cascode, ``mn`` sits deeper in weak inversion and ``mp`` runs at lower current density.
     - Step 4: sizing output per corner, ``op`` prints ``headroom_v``, ``psrr`` at -40 C. Step 5: the same after extraction.
   * - Rejection at 100 Hz with ``m5`` saturated. The impedance at ``x`` (about 57 kOhm), ``m5`` at L = 4 um and the supply sensitivity of the bias loop, which adds in phase, give about 36 dB at 27 C and 33 dB at 125 C.
     - serious
     - The bias is cascoded on its NMOS side with K of at least 8, ``m5`` has L of at least 16 um, and ``mn`` takes most of the current of ``m5``. The schematic must reach 46 dB at ss, -40 C and ff, 125 C before layout.
     - Step 4: ``psrr`` on the schematic. Step 5: ``psrr_100hz`` after extraction.
   * - The spread budget counted only ``mn`` and ``mp``. ``m5`` enters about 5 times through the current split at ``x``, ``m6`` about 2.6 times and each bias pair about 1.6 times. Mirror units of 4/2 give about 10 mV from ``m5`` alone against 3 mV allowed at the 0.30 V corner.
     - serious
     - The budget is kept per device, with a sigma of VREF of at most 2.4 mV at the lowest-VREF corner because a sigma from 40 samples is uncertain by about 11%. ``m5`` and its reference get several hundred um2 of gate, and ``m6`` and the bias mirrors run in strong inversion at long L.
     - Step 4: 40 mismatch samples on the schematic at the lowest-VREF corner. Step 5: ``spread`` after extraction.
   * - A bias current held within 15% over corners and temperature cannot come from a self-biased source (x0.78 to x1.33 over temperature). The zero-slope point still stands, because the scan behind it already used a PTAT law.
     - serious
     - The sizing takes the simulated ``ib(T)`` of the chosen bias at every corner and holds the current within 15% of that law. TC, headroom and spread are solved together.
     - Step 4: tcltest of the sizing fits, and one comparison of the predicted VREF and TC with a full simulation.
   * - ``aegra::check cmp_in`` ran ``signoff`` on the primitives configuration, which judges the build copies. A cell of another name got no items, and with ``prims:drc`` pending the run still exited 0.
     - serious
     - ``aegra::check`` writes a one-cell configuration for the named cell, runs it with ``--only drc,lvs``, and fails when ``report.json`` lacks either item.
     - Step 3: tcltest of ``aegra::check`` on a clean cell and on a cell with a planted DRC error.
   * - A ptap ring around the pfet pair ``cmp_in`` was to replace the row-end taps. The n-well was left floating, so LVS failed on ``cmp_in`` and on all seven comparators.
     - serious
     - Row-end taps for the bulk of the units always stay. The ring is extra, rewrites the cell in place and adds its port, and ``aegra::check`` gains a well-tie check.
     - Step 3: ``prims`` LVS of the ringed ``cmp_in`` and the well-tie test.
   * - The planted AABB pair was still common-centroid, because ``AABB`` over ``BBAA`` puts both centroids at the array centre.
     - serious
     - The fault is a one-row AABB pair. AABB over BBAA must pass the centroid check and AABB over AABB must fail it.
     - Step 2: ``prims`` fault ``pair_centroid`` and the centroid tcltest cases.
   * - The start-up row passed a reference that never starts. Measured against its own final value, a VREF stuck at 0 V settles at once or voids the run, and ``.ic`` with ``uic`` misses the ``NET__*`` pieces of extracted nets.
     - serious
     - ``startup`` measures against the continuous VREF from the operating point of ``op``, uses ``.ic`` without ``uic`` on nets labelled in the top cell, and prints the window's end when VREF never enters the band.
     - Step 4: the ``vref`` fault ``startup_removed`` takes ``ms3`` out of the schematic, and ``startup`` reads the window's end, 40 us, at every corner. Step 5: the same fault in the layout.
   * - CI ran ``signoff`` on each configuration that existed, so a missing or renamed converter configuration passed and rows of unbuilt blocks never ran.
     - serious
     - ``.ci/run`` names ``prims``, ``vref`` and ``adc`` and fails when one is absent. All three exist from the first landing.
     - Step 1: ``.ci/run``.
   * - Locked pending rows hid regressions. ``vref:spec:idd*`` also covered ``idd_off``, one ``vref:faults`` row covered every fault, and a dropped row could be listed again.
     - serious
     - Rows name their items (``ROW`` and ``ROW/*``), every planted fault has its own row, and a met row is dropped from the lock so that it cannot return.
     - Step 1: ``signoff run`` compares ``signoff/pending`` with its lock on every CI run.
   * - About 300 ngspice runs for the reference and 90 converter runs (a 128-decision ramp takes near 3 minutes) exceed 60 minutes on 2 cores. A mismatch row of 40 ramps alone would take two CPU-hours.
     - serious
     - Every bench has a short form (``.op`` with ``.nodeset``, a ramp of at most 64 conversions, three duty windows). Run counts and measured seconds are tabled in ``doc/``, and CI must stay under 50 minutes on 2 cores. The ramp mismatch row became the one-comparator ``cmp_offset`` row.
     - Step 1 onward: the run-time table and the CI duration.
   * - Two odd counts cannot share one centre in one row (``{R1 3 R2 5}``, 1:1 and 1:3 mirrors, eight single ladder segments).
     - minor
     - At most one odd group per row, otherwise mirrored rows or a "does not tile" error. The example call became ``{R1 7 R2 4}``.
     - Steps 1 and 3: pattern-expansion tcltest cases.
   * - ``aegra::resarray`` is called without ``-name`` in the example.
     - minor
     - A default name (``resarray_1``) is returned with the pins.
     - Step 3: tcltest of ``aegra::resarray``.
   * - The output resistance at ``vref`` is about 90 kOhm, not 30 to 50 kOhm.
     - minor
     - A ladder hung directly on ``vref`` is at least 10 MOhm, and the reference is characterised alone and inside the converter.
     - Step 7: ``op`` of the reference inside the converter.
   * - An nfet capacitor at 0.05 to 0.5 V is depleted and gives about a quarter of its oxide capacitance.
     - minor
     - MIM capacitors (``cap_mim_m3_1``) on ``vref`` and on the taps.
     - Step 5: LVS of ``vref`` and ``psrr_10meg_db`` after extraction. Step 7: LVS of the converter.
   * - The enable list pulled every PMOS gate to ``vdd``, including the gate of ``mp``, which is ``vref`` and is pulled low at the same time. ``ms2`` gated by ``en`` could stay on.
     - minor
     - Every switch is named with its gate signal. The gate of ``mp`` is held low by the ``vref`` switch, and the series switch of ``ms2`` is gated by ``en_b``.
     - Step 4: ``off`` at every corner.
   * - The loop from ``x`` through ``r1``, ``g`` and ``mn`` has little phase margin with the ``vref`` capacitor.
     - minor
     - A capacitor near ``C_g R2/R1`` across ``r1`` keeps the margin above 60 degrees at every corner.
     - Step 4: ac loop-gain run on the schematic at every corner. Ringing also fails ``startup`` under the settling rule below.
   * - An ``ms1`` weaker than ``ms2`` leaves ``ms3`` injecting after start-up.
     - minor
     - ``ms1`` sinks at least three times the largest ``ms2`` current, which is at ff, -40 C.
     - Step 4: ``designs/vref/kick.tcl`` at every corner and temperature; the least ratio is 8.7, at fs, -40 C, and ``ms3`` then carries at most 14 pA.
   * - Magic's R extraction can fail on a cell that holds no transistor.
     - minor
     - ``rdiv`` and the ladder are extracted with ``parasitics = "c"``.
     - Step 3: ``prims`` run on ``rdiv``. Step 7: the converter run.
   * - A mirror-ratio or R2 patch that changes one view only fails LVS before its spec row runs.
     - minor
     - Both patches change schematic and layout together.
     - Step 5: faults ``mirror_ratio`` and ``r2_missized`` must fail ``spec:idd`` and ``spec:tc``.
   * - At 10% duty, a short period gives an on-window shorter than the start-up limit.
     - minor
     - The period is at least 300 us, so every on-window lasts at least 30 us.
     - Step 4: ``duty`` over three windows.
   * - Encoder rows of ``sky130_fd_sc_hd`` cells need the kit's tap cells.
     - minor
     - Tap cells are placed within 15 um in every row.
     - Step 7: encoder placement, with a tcltest of the tap spacing.
   * - ``en`` gating ``clk`` directly can make a runt pulse, and ``d[2:0]`` can keep a code from an earlier window.
     - minor
     - ``en`` is resynchronised to ``clk`` before it gates it. While disabled, the comparators stay in reset and ``d[2:0]`` is held at zero.
     - Step 7: ``wake``.
   * - Kickback of about 80 fC on a 10 MOhm ladder needs several pF per tap, which puts the clock well below 1 MHz.
     - minor
     - Superseded by the wake-up row below, which shows that such capacitors also miss the first valid code.
     - Step 7: ``kick``.

Second review
-------------

A later review read the architecture and the specification alone and gave four more cases, numbered 12 to 15 as in the architecture, which now follows each of them. We worked each case through with the numbers of the architecture, and all four hold. Cases 12 and 14 are built with the reference schematic and shown failing on a deck without their fix (``doc/vref.md``), so their rows are off the pending list. Cases 13 and 15 wait for the converter, so their rows give the rule that the part must follow and the step that adds its bench. Each of those has its own row on the pending list, which is dropped when its bench or circuit exists and holds.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Pending row
   * - 12
     - A short enable pulse leaves ``su`` high. From the disabled state, ``en`` rises, ``ms2`` lifts ``su`` and ``ms3`` turns on. If ``en`` falls about 1 us later, before ``ms1`` pulls ``su`` low, the ``ms2`` switch opens and the gate of ``ms1`` is grounded, so nothing drives ``su``. ``ms3`` then conducts against the clamp on the bias gate that it drives, a static path of microamps from ``vdd`` to ground against the specification's 100 nA. With about 1 pA of leakage on 10 fF, ``su`` falls by only 0.1 V per millisecond. Power-up with ``en`` low leaves ``su`` undefined in the same way. The ``off`` and ``duty`` benches disable only from a settled state, where ``su`` is already low.
     - serious
     - An NMOS from ``su`` to ground gated by ``en_b``. The reference must follow the rule that with ``en`` low every node that drives a gate is tied to a rail, whatever the history of ``en``.
     - Step 4, on the schematic: ``su_down`` is in the cell, and ``off`` takes the largest of the disabled operating point, three windows after pulses of 0.2, 0.5 and 1 us, shorter than the fastest start-up (5.0 us), and one after 30 us on. Without the pull-down the 0.2 us pulse leaves 40.2 uA flowing (``tests/vref_benches.test``). Step 5: the same after extraction.
     - none; ``review:vref_su_disabled`` was dropped at step 4
   * - 13
     - Tap capacitors that meet the kickback row make the 20 us first valid code impossible. At tt VREF is 0.371 V, so 0.25 LSB is 11.6 mV and 80 fC needs 6.9 pF per tap. With 1.25 MOhm segments the slowest ladder mode has ``tau = R C / (4 sin^2(pi/16)) = 57 us``. For an instant VREF step from zero, the middle tap is at 0.069 VREF after 20 us and needs 131 us to come within half an LSB. At sf (0.265 V) the figures are 9.7 pF, 79 us and 183 us. Every wake starts from zero because ``vref`` is grounded while disabled.
     - serious
     - Tap capacitors are sized against kickback and settling from zero together. Each must be at least 4 q/LSB at the lowest-VREF corner, and the time for every tap to come within half an LSB (about ``15 R_seg C_tap``) plus the start-up of the reference at the same corner must fit in the specification's 20 us. A 10 MOhm ladder on ``vref`` cannot do both, so the converter gets preamplifiers ahead of the latches or a buffer from ``vref`` into a ladder of at most about 0.8 MOhm. Either is a change of architecture and goes through the same review before step 7.
     - The preamplifier front end is built (case 20), and its kick after extraction is at most 0.13 LSB with 110 fF on the tap. The ladder is built with 110 fF MIM taps, and every tap comes within half an LSB of its value by 5.69 us after the enable edge at worst (sf, 125 C), behind the reference's extracted netlist (row ``ladder_settle``, Flash converter notes, Ladder). Its step response is compared with the calculation in case 22. The kickback and first-valid rows come with the converter's ramp deck.
     - ``review:adc_front_end``
   * - 14
     - A settling figure taken at the first entry into the 1% band misses an overshoot. A VREF that enters the band at 3 us, overshoots by 5% and returns at 25 us would print 3 us and pass the specification's 20 us. The first architecture defined the ``startup`` figure only by entry into the band.
     - serious
     - ``settle_us`` is the time from the enable edge to the last instant at which VREF is outside 1% of its continuous value, or the window's end when VREF is outside the band there. ``startup`` runs for at least 40 us, ``duty`` applies the rule to every on-window, and both keep the time step at 0.1 us or less wherever a figure is read, so that a short excursion is not stepped over; ``duty`` lets it grow in its off-windows and reads a window stepped more coarsely as never settled. ``wake`` takes the last wrong code in the same way.
     - Step 4: ``startup`` and ``duty``, with tcltest cases that run their settle lines on synthetic decks in ``tests/cases/``: the overshoot above gives 25.0 us where its first entry reads 2.9 us, a VREF outside the band at the end gives the window's end, a deck without ``vref`` fails, and the duty lines find the worst window first or second. Step 7: ``wake``.
     - none; ``review:settle_last_exit`` was dropped at step 4
   * - 15
     - A 64-conversion ramp that reads DNL from code counts can pass a code of 0.37 LSB. The steps are 1/8 LSB, so a code seen on n steps is between n - 1 and n + 1 steps wide. A code of 10.9 steps (+0.36 LSB) can be seen on 10 and read as +0.25 LSB, which meets the specification's 0.25 LSB. The count understates DNL by up to 0.125 LSB.
     - minor
     - The ramp stays monotonic at 64 conversions from 0 to VREF, with most of them in fine steps around the seven expected transitions. Each transition is bracketed by the conversions on either side, and ``dnl_lsb`` is the largest DNL that the brackets allow. The figure can then only overstate DNL, by at most two fine steps.
     - Not simulated; the part is not built yet. Step 7: ``ramp``, with tcltest cases of the DNL measure (the 10.9-step code seen on 10 steps must read at least 0.36 LSB, a result just past 0.25 LSB fails, a missing transition fails).
     - ``review:dnl_brackets``

Third review
------------

The layout step went to one more reader, who worked from the requirements and the architecture alone with the measured schematic beside them. A run of the reference in the kit's binned model set, made at the same time, gave case 16. Each case was checked against the kit's files or the package's code, and the architecture now follows each of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Pending row
   * - 16
     - The TC row was met on a simulator artefact. In the continuous model set, which ``signoff`` and the sizing use, ngspice applies no temperature coefficient to ``res_xhigh_po``, and ``rb`` of that kind set the bias law. In the binned set, which keeps the coefficient, the box TC of the first schematic was 334, 278, 415 and 514 ppm/C at tt, ss, ff and fs.
     - serious
     - ``rb`` and ``rc`` are ``res_high_po``, +0.54e-3/C in both sets, and the sizing was solved again (K = 16, R1/R2 = 61/40, ``m5`` twelve units). ``make models`` runs ``op``, ``tc`` and ``startup`` in the binned set and fails on a miss that the pending list does not hold. At sf and fs the binned pfet moves about 16 mV differently over the range, and three recorded attempts did not close it.
     - Step 5: ``make models`` in CI on the schematic (tt, ss and ff met; sf 536 and fs 186 ppm/C), ``tclsh designs/vref/sizing/sets.tcl`` for the gate-source voltages and the attempts; ``doc/vref.md`` and ``doc/vref_sizing.md``, Model sets. Later on the extracted netlist.
     - ``models:vref_binned:tc/sf``, ``models:vref_binned:tc/fs``
   * - 17
     - ``aegra::resarray`` gives each of the 97 links of ``{R1 59 R2 40}`` its own metal-2 track across the row, which adds about 1.4 pF of coupling and 0.8 pF to ground and moves 1% settling from 16.4 to 23.4 us.
     - serious
     - Left-edge channel routing: a track spans only its net's stubs, and nets with disjoint spans share a height.
     - Built. ``route-divider-heights`` in ``tests/route.test`` packs the 102 nets into six heights, and the ``divider`` cell of ``make prims`` is 135.45 x 68.36 um with 0.64 pF of wiring capacitance, 0.35 pF of it between nets (``doc/channels.md``). ``startup`` after extraction at sf, 125 C comes with the layout.
     - ``vref:spec:startup``
   * - 18
     - The area cannot be met as tiled: the divider with one track per net is 116.7 um high, and the cells alone exceed the 20,000 um2 stretch row.
     - minor
     - Packed channels, the L = 16 pfet cells folded within the divider's width, and a 15,000 um2 target.
     - Packed channels and ``aegra::devices -rows`` are built. The two-row ``startup_stack`` example (eight pfet 0.42/16 units) is 103.24 um wide. ``area_stretch`` comes with the layout.
     - ``stretch:vref``
   * - 19
     - A draft study added half of each resistor segment's body capacitance to the extracted netlist, which the kit's subcircuit already carries, so ``cr1`` would have been chosen on a capacitance counted twice.
     - minor
     - The study was dropped. ``cr1`` is swept on the extracted netlist that ``signoff`` judges.
     - Not built yet. Step 5: the ``cr1`` sweep in ``doc/vref.md``.
     - ``vref:spec:startup``

Fourth review
-------------

The converter's architecture went to one more reader, who worked from the requirements, the architecture and the reference's measured schematic, with hand calculations and short ngspice runs of the preamplifier in the kit's continuous models. Each case was checked against those runs or a measurement of the project, and the architecture now follows each of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 22 12

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Pending row
   * - 20
     - A preamplifier gain of 5 from NMOS diode loads takes the PMOS input pair into triode at the low taps. With 0.42/40 loads the gain at tap 1 falls to 0.04 at tt, 125 C and 0.014 at fs, 125 C, a latch offset then reaches the input as 45 to 640 mV, and the pair's gate-drain capacitance grows to about 100 fF a side, so the kick isolation is lost as well.
     - serious
     - The loads keep the pair's source-drain voltage at least 0.1 V at tap 1 at every corner and temperature, for a gain of about 2 (0.42/8 a side, drawn as two 0.42/16 units).
     - Built. ``cmp_op`` prints ``headroom_v`` at tap 1, and ``cmp_headroom`` is met after extraction at every corner and temperature, least 0.120 V at fs, 125 C with the tail fed from the reference's ``ibias`` (``signoff run signoff/adc.toml``, Flash converter notes, Comparator). ``offset`` and ``decide`` run at tap 1 of every corner: after extraction the offset is 2.79 mV sigma at tt (its stretch row is missed and listed) and the kick at most 0.13 LSB, at sf (Flash converter notes, Offset and Decision time and kick).
     - none
   * - 21
     - CI time. The binned-model check, 20 ``duty`` runs at a 0.1 us step and the converter's benches on extracted netlists would spend the 50 minutes on 2 cores.
     - serious
     - One binned-model process a corner, a short form of every bench, and the converter's three ramp rows from one deck a corner and temperature. The offset samples run on the one-comparator cell.
     - Built for the reference, the comparator, the ladder and the encoder. The run-time notes hold the 2-core ``.ci/run`` time at each landing that adds a bench: 59 min 54 s at c95e458, 33 min 29 s at b8ca2be after the solver and fault-check changes, and 50 min 24 s at 13eab04 with the ladder's and the encoder's rows, 24 s over the 50 minutes.
     - none locked yet; the miss is named here and in the run-time notes
   * - 22
     - The ladder's settling rule ``15 R_seg C_tap`` leaves out the segments' own body capacitance, about 74 fF a 1.25 MOhm segment, and understates the settling of small taps by up to 1.7 times.
     - minor
     - The hand figure is ``15 R_seg (C_tap + C_body)``, compared once with the ladder's step response from zero.
     - Built. The ladder bench steps the extracted ladder from zero with an ideal source: every tap is within half an LSB after 3.27 to 3.37 us over the five corners and three temperatures, against 2.59 us for ``15 R_seg (C_tap + C_body)`` with 110.1 fF and the continuous models' 27.8 fF of body, 1.26 to 1.30 times. On the schematic it takes 2.61 to 2.70 us. Counting each tap's 40 to 52 fF of wiring in C_tap brings the extracted figure within 6% of the hand figure (Flash converter notes, Ladder, Settling).
     - none; ``review:ladder_settling`` was dropped with the ladder
   * - 23
     - A flip-flop synchroniser and an AND gate on ``clk`` still make a runt of about 0.4 ns when the synchronised enable falls during a high phase, and the comparators make a partial decision into their SR latches.
     - serious
     - The kit's latch-based clock gate takes the enable while ``clk`` is low, and ``d[2:0]`` is cleared asynchronously while disabled. Each comparator also holds its latch in reset while its ``en`` is low.
     - Built in the encoder. The ``runt`` bench drops ``en`` within one high phase of ``clk`` and raises it within another on the extracted encoder, and every pulse of ``gclk`` lasts 49.69 to 49.84 ns of the 50 ns high phase at the five corners (row ``enable_runt``, at least 45 ns). With a plain AND gate in place of the clock gate the same bench reads a pulse of 20 ns (``tests/adc_gate.test``). The converter's ``ramp`` deck repeats the case with the comparators.
     - none; ``review:enable_runt`` was dropped with the encoder

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 22 12

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Pending row
   * - 24
     - After a supply dip with ``en`` high, VREF took up to 49 us; the model gave it after 11.38 us.
     - serious
     - The model holds x until ``en`` is low 100 ns.
     - Row ``supply_return``.
     - none
   * - 25
     - Three sentences of the converter's notes gave schematic or planned figures as the drawn cells': ladder load, decision time and preamplifier settling.
     - minor
     - Each names its netlist and gives the extracted figure.
     - Flash converter notes.
     - none
