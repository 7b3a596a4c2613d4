Design review
=============

The plan of ba24 was reviewed before any circuit was designed, by reading and hand calculation against the kit's model cards. A second review of the plan added two cases later (S1, S2), and a review of the first cut, by reading its netlists and waveforms and by short runs on copies, added C1 to C7. A review of the released design (its netlists, layout script, drawn core and dynamic cases) added F1 to F9, a review of the revised plan added P1 to P5, and a review of the tape-out repairs and of the plan for the wire lists added T1 to T13 and Q1 to Q5, of which T1 to T5, T13 and Q1 are fixed in this design and listed here. Each finding below names the case that failed, its severity, the fix and the run that covers it. Results for R1 to S2 come from the schematic of the first cut, from ``signoff run signoff/ba24.toml`` or from ``make review``, which records its commands and output in ``doc/runs/``. Results for C1 to C7 come from the extracted core unless they say otherwise, results for F1 to P5 from the extracted core with the wire estimate of the tape-out repairs, in that design's CI run, and results for T1 to Q1 from the extracted core with the wire estimate from the drawn nets, in the CI run that the README names. The drawn-core figures of T1 to Q1 come from ``make drawn-checks`` in that run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its result
   * - R1
     - One pi section with inductors of Q 12 loses about 0.36 dB, so each hybrid loses about 1.7 dB against a budget of 0.8 dB. Retuning cannot remove loss, and gain, noise figure and P1dB lose the same.
     - major
     - The budget is 1.7 dB per hybrid (1.9 dB at cap wcs). The sizing module retunes L_r, L_p and C for balance and match with the lossy inductors and keeps the loss term in its fit.
     - ``make hybrid`` at every corner: excess loss 1.683 dB at typ, 1.895 dB at cap wcs, balance within 0.08 dB, phase -85.7 to -92.7 degrees, S11 -15.6 dB or better. ``tests/test_sizing_hybrid.py`` checks the retune.
   * - R2
     - slow_hot costs about 1.5 dB a stage, so three stages at a 28 dB branch fall below 18 dB after extraction.
     - major
     - Two stages per branch, a corner-loss budget of 4.5 dB.
     - Row ``s21`` at every corner: 19.2 dB at slow_hot, 24.4 dB at typ. ``make stage``: stage gains 11.1 and 13.1 dB at typ, 9.3 and 11.1 dB at slow_hot. The branch gives 27.9 dB at typ against the plan's 31.5 dB, so 1.2 dB of margin is left at slow_hot for extraction, which the plan budgets at 1.5 dB.
   * - R3
     - The L_bc tank appears at the base multiplied by (1 + Av). With 1 nH of L_bc the interstage Q is about 10, and a 5% resonance shift costs about 3.5 dB a node and tilts S21.
     - major
     - Loaded Q of 3 or less with the Miller image counted, a de-Q rppd of 42 ohm on the interstage node, L_bc at 1.2 nH so that C_M stays at 27 fF.
     - ``make stage``: loaded Q from the -3 dB width of each node's impedance, at most 2.97 at typ, slow_hot and slow_cold and 3.27 at fast_cold. Row ``s21_flat``: 0.41 dB at slow_hot, the worst corner.
   * - R4
     - The first stage had no input DC block, so both first bases sat near 0 V through the hybrid's termination.
     - blocker
     - Every stage has its own input DC-block cap_cmim, the first included.
     - ``make power``: stage currents of 5.3 and 6.1 mA at typ. Row ``s21_typ``: 24.4 dB.
   * - R5
     - A series enable switch plus the PMOS mirror do not fit in 0.13 V at slow_cold, so the stage currents fall about 30%.
     - major
     - The enables pull the mirror gate to VCC and the replica to VSS, out of the current path. The mirror PMOS is 2.5 um long with 12.8 mm of width per output unit.
     - ``make power``: mirror PMOS margin 32 mV at slow_cold, 70 mV at slow_hot. ``make bias``: replica current moves 4.5% from 1.08 to 1.32 V at slow_cold. The saturation voltage is 98 mV, above the plan's 70 mV, because the PSP model's floor is about 85 mV at -40 C. Rows ``ena_*`` and ``enb_*`` at every corner.
   * - R6
     - A 75-ohm last-stage load puts the collector at 1.49 V at -6 dBm out and 1.32 V.
     - minor
     - The last collector sees the output hybrid port in parallel with its own tanks, about 45 ohm.
     - Row ``vc_peak`` at every corner at 1.32 V: 1.392 V at slow_hot, the worst.
   * - R7
     - An inductor model with w0 L / 12 in series drops 0.27 V at DC in a 4.35 nH L_ce.
     - minor
     - The inductor model carries R_s = w0 L / 24 and R_p = 24 w0 L, and every inductor lies between 0.1 and 1.2 nH.
     - ``tests/test_inductor.py`` runs the model in ngspice: Q of 11.99 at 24.125 GHz. ``make power``: collectors at 1.095 to 1.099 V at typ, where the 10-ohm supply feed drops 64 mV.
   * - R8
     - The drawn core needs DRC, LVS and extraction, which a configuration of kind models does not run.
     - blocker
     - signoff/core.toml of kind analog arrives with the layout.
     - ``signoff run signoff/core.toml`` in CI: DRC, LVS, extraction, one branch's K and B1 at every corner and the layout fault.
   * - R9
     - At slow_hot the hybrid's loss counts at 358 K against a 290 K source, leaving 0.8 dB for the first stage's rise.
     - major
     - The noise source resistor is held at 290 K at every corner.
     - Row ``nf`` at every corner: 6.67 dB at slow_hot, 4.22 dB at the best corner.
   * - S1
     - All four L_ce return to one VCC node that only the bench holds at RF ground. With 0.3 nH of supply lead, a loop through VCC closes when both branches move in phase.
     - major
     - Each stage's supply return has its own 2 pF cap_cmim to VSS with 30 ohm of damping in series and a 10-ohm rppd feed from VCC, and VCC has 5 pF. Every RF bench feeds VCC through 0.3 nH and 0.2 ohm.
     - Shown on a copy of the core with the per-stage decoupling and VCC capacitor removed and the feeds made near shorts: the sp bench at typ gave K of -4.16 at 24.6 GHz and S22 of +6.9 dB. The design gives K of 3.93 or more at every corner (row ``k``).
   * - S2
     - No transistor bench disabled a branch, so a weak gate pull-up, crossed enables or a pull-up that never turns on would escape.
     - major
     - The enable bench takes ENA and then ENB low on the whole core at every corner. Its rows fail unless the branch's own stage currents stop, the other branch holds within 3%, both recover within 1%, and the mirror gate stays within 50 mV of VCC.
     - Rows ``ena_off``, ``enb_off``, ``ena_other``, ``enb_other``, ``ena_recover``, ``enb_recover``, ``ena_gate_drop`` and ``enb_gate_drop``. With a 0.5 um pull-up on a copy, the stage currents still stopped because the replica clamp wins, but the mirror gate fell 436 mV below VCC at slow_cold, which ``ena_gate_drop`` fails.

   * - C1
     - The branches shared the load unequally. At typ branch B's last collector swung 4.9 dB more than branch A's, because the combiner's port-2 to port-3 isolation of -17.7 dB let each branch's wave into the other's load and the last stage is a current source.
     - major
     - The combiner is fitted for isolation and match at its branch ports with its amplitude balance from RFOUT left free, and both hybrids were then tuned together for the smallest collector ratio with the whole S11 and S22 at -15 dB or better.
     - Row ``branch_balance`` at every corner: 0.50 dB at typ, 0.07 to 0.46 dB at the other corners (4.9 dB in the first cut).
   * - C2
     - The tuning was centred at typ, so slow_hot lost about 1 dB to detuning and left 1.2 dB of schematic margin, and 30 mismatch samples at slow_hot reached 17.75 dB.
     - major
     - Nine unit devices a stage at 0.7 mA each, a 2 pF interstage block, C_M cut to 17.9 fF and tanks tuned at slow_hot gave 22.5 dB at slow_hot on the schematic (three attempts in the design notes). After extraction the off-core tanks were tuned again on the extracted core.
     - Row ``s21`` at every corner: 19.80 dB (19.2 dB in the first cut on the schematic, 22.5 dB on the schematic before the core was drawn, 18.7 dB on the extracted core before the tanks were tuned again) at slow_hot. ``make mismatch`` (``doc/runs/mismatch_slow_hot.txt``): nominal 19.80 dB, least sample 18.82 dB (sample 17), mean 19.94 dB, every sample above 18 dB.
   * - C3
     - Gain and stability depended on a perfect ground, which the capacitance-only extraction cannot see. With 10 pH between the macro's VSS and the port ground, K fell to 0.37 at fast_cold.
     - major
     - Each stage's emitters reach a Metal3 plane strip through their own via stacks, and each strip is its own net with its own VSS pads. The replicas return over their own strap to the last stage's strip. The drawn ground is estimated at about 7 pH a stage (design notes, "Drawn ground") and stands in every RF bench as ``lreturn`` in each stage's return, beside the common ``lground`` of 2 pH and the supply lead.
     - ``make ground`` (``doc/runs/ground.txt``) at every corner: with the 7 pH straps and 2 pH of common ground every locked row holds on the extracted core. The whole amplifier keeps K above 1 from 0.1 to 60 GHz with up to 6 pH of common ground (8 pH gives 0.79 at 20.6 GHz at fast_cold), one branch from 0 to 4 pH (5 pH gives 0.64 at 27.4 GHz at fast_cold), and the core's ground apart from the hybrids' up to 15 pH from 0.1 to 150 GHz at every corner (20 pH gives K below 0 near 38 to 40 GHz at typ and slow_cold).
   * - C4
     - Nothing was known above 60 GHz, where one branch still had 5 to 13 dB of gain and the whole amplifier's least B1 sat at the edge of the sweep.
     - minor
     - None needed in the design.
     - ``make out-of-band`` (``doc/runs/out_of_band.txt``), 0.1 to 150 GHz at typ and fast_cold: the whole amplifier keeps K of 1.0055 or more, least at 150 GHz, where a passive path through the shared ground takes over. One branch falls to K of 0.39 at 142.8 GHz at fast_cold and 0.63 at typ, set by the 7 pH stage straps; it lies outside the specification's span, is listed in ``signoff/pending`` and is not damped yet (design notes).
   * - C5
     - At 1.32 V a collector passed 1.5 V at -0.8 dBm output at typ and -1.6 dBm at fast_cold, well below P1dB.
     - major
     - The last-stage feed is 20 ohm, which lowers the last collector's operating point, and the balanced load keeps one branch from compressing first.
     - The p1db benches print ``vc_limit_dbm``, the output level at which any collector first reaches 1.5 V, at every corner at 1.32 V: +1.8 dBm at typ, +1.3 dBm at slow_hot and slow_cold, +1.6 dBm at fast_cold, against an output P1dB of +0.9 to +3.5 dBm at 1.32 V (first cut: -0.8 dBm at typ and -1.6 dBm at fast_cold).
   * - C6
     - With one branch disabled the collector peak at -6 dBm output was 1.504 V at typ and 1.518 V at slow_hot.
     - major
     - As for C5, and the combiner's isolation fit.
     - Rows ``vc_peak_ena_low`` and ``vc_peak_enb_low`` at 1.32 V and every corner: 1.412 V with ENA low (slow_hot) and 1.479 V with ENB low (fast_cold), against 1.504 and 1.518 V in the first cut. ENB low keeps only 21 mV, above the plan's 1.46 V budget, because the combiner gives up about 3 dB of balance from RFOUT for its isolation.
   * - C7
     - One branch's K fell to 0.873 at 8.3 GHz at fast_cold in one of 30 mismatch samples, because the reference, mirror and replica were one unit each and the stage current spread by about 20%.
     - major
     - The reference, the mirror devices and the replicas are built from four, four and two unit instances in a common-centroid group with dummies, and a 2 pF interstage block damps the region below the band.
     - Row ``branch_k_mismatch``, 30 samples at fast_cold: least K 1.276 (sample 8) (0.873 in the first cut).

   * - F1
     - Metal current density on the released core exceeded the kit's limits: 1.0 um Metal1 collector buses at up to 3.5 mA, 0.30 um Metal1 heads on the supply-feed rppd at 6.3 mA (17.5 times), four Via1 cuts on the lower-row collector link at 2.8 mA and one Via1 cut on each replica collector.
     - blocker
     - Every path that carries DC is sized for the kit's limit at its largest current over the corners with margin (7.5 mA a stage, 0.85 mA a unit, 1.6 mA a bias track). The layout script lists each path with the slice where it is measured, and the check measures width or cut count from the GDS.
     - ``python3 -m goodmatch.density build/core.gds`` in ``make check``: every one of the 306 listed paths at or below its limit, the largest at 0.94 (each lower-row collector bus, 3.4 mA in 1.2 um of Metal1 and Metal2). The released layout had 40 paths over the limit, up to 19.4 times. ``tests/test_drawn_faults.py`` narrows the VCC bus on a copy of the layout script and sees the check fail.
   * - F2
     - ENA and ENB reached a 0.39 um2 inverter gate through 142 um2 of metal (ratio 364 against 200) with no protection diode, and the sign-off DRC runs no antenna rules.
     - blocker
     - A dpantenna at each pin-driven gate, its NWell on VCC. A dantenna was drawn first, but the kit's model of it has a transit time of 0.7 us and stalled every transient that moves the supply or an enable.
     - The kit's antenna deck on ``build/core.gds`` in ``make check`` (``python3 -m goodmatch.antenna``): no markers, 12 on the released layout. ``tests/test_drawn_faults.py`` leaves one diode out of a copy and sees the deck fail. ``signoff/pending`` holds the sign-off DRC's missing antenna rules as a 'tool:' row.
   * - F3
     - The capacitance-only extraction left out the resistance and inductance of the RF wiring and straps. With an estimate added, one branch's K fell to 0.985 at fast_cold and slow_hot S21 to 17.8 dB. The off-core link of each stage's pads was in no bench.
     - blocker
     - The RF wiring was redrawn (plate straps over each stage's units, link pins beside the collector pins, stacked pads), ``python3 -m goodmatch.wiring`` estimates every RF wire and strap from the GDS into ``benches/wiring.inc``, which every RF bench includes with each stage's ground link (``benches/integration.inc``). The hybrids return to the port ground beside the links. Fifteen mirror outputs a branch instead of fourteen buy back part of the gain that the wiring costs.
     - ``make check`` regenerates the estimate and fails on any difference. Every locked row with the estimate in place (CI run): every row of the specification met, S21 19.49 dB at slow_hot at worst and one branch's K 1.219 at fast_cold. ``doc/runs/wiring.txt`` gives the rows with and without the estimate. The wiring costs 2.37 dB (21.86 dB without the estimate, 19.49 dB with it, the tanks tuned with it in place) at slow_hot against the plan's 0.3 dB, listed in ``signoff/pending``.
   * - F4
     - The replica's emitter stack was 6.1 ohm a unit against 1.9 ohm for a stage unit, and the nine units of a stage were wired unequally.
     - major
     - The replica units use the stage unit's emitter stack on their own Metal3 islands, and each stage's units sit under one TopMetal2 strap plate. The lower row's collectors still reach the pad through about 0.8 ohm more than the upper row's.
     - The power bench prints each stage's emitter current against its replica's at every corner: 4.49 to 4.77, held by rows ``stage_replica_first`` and ``stage_replica_last`` at 4.14 to 4.86 against the 4.5 of the unit counts.
   * - F5
     - A 100 mV VCC step with a 1 ns edge moved each stage's current by -58% and +62% and put a collector at 1.505 V at the largest stated input.
     - major
     - Not fixed. The mirror PMOS is 0.6 times as long at the same W/L, but with the bias node held ideally the stage current still halves: the collectors follow VCC and couple the edge into the base-bias nodes through the 1 pF L_bc blocks and the 2 pF interstage block. Three attempts at the base-bias network are in the design notes.
     - Rows ``supply_step_current`` (pending, 53 to 61% against 10%) and ``supply_step_collector`` (1.447 V at fast_cold) at every corner.
   * - F6
     - The README gave a settle time of 1.0 to 1.3 us where the enable bench printed 1.83 to 2.14 us.
     - major
     - The mirror PMOS gate area is 0.36 times what it was, and the README and datasheet give the enable bench's figures from the CI run.
     - Rows ``powerup_settle``, ``ena_settle`` and ``enb_settle`` at every corner, 1000 ns at most: 873 ns after power-up and 909 ns after an enable edge, both at slow_hot, at worst (1.83 to 2.14 us before).
   * - F7
     - With IREF absent the bias nodes sat near 0.7 V, held only by leakage.
     - minor
     - A 40 kohm rppd from each bias node to VSS.
     - Rows ``iref_open_current`` and ``iref_open_bias`` at every corner: 56 pA or less a stage and 3 mV or less on the base-bias nodes.
   * - F8
     - The model's 1 dB row holds by construction, and off the fitted band the model is wrong (one branch's K of -0.52 at 6.9 GHz against 1.77 on the transistors). It has no noise, no supply, IREF or enable pins and no collector-swing output.
     - major
     - Left to later work on the model.
     - None yet.
   * - F9
     - S21 spread from 19.80 dB (slow_hot) to 30.32 dB (fast_cold), and the excess at fast_cold set the largest input and the smallest stability margin.
     - major
     - Left to the programmable gain step, which is not built yet.
     - None yet. The CI run of this design gives 19.49 dB at slow_hot to 28.58 dB at fast_cold, 9.1 dB.
   * - P1
     - Bias scaling alone cannot hold a step within 1.5 dB over the corners, because re is as large as 1/gm.
     - major
     - Left to the gain step, not built yet: bias scaling for at most the first 6 dB step, switched rppd attenuation for the others.
     - None yet.
   * - P2
     - A gain step after the first stage cannot raise the largest input to -15 dBm, because the first stage clips near -20 dBm.
     - major
     - Left to the gain step, not built yet: attenuation at each branch input.
     - None yet.
   * - P3
     - The PMOS outputs put about 11.6 pF between VCC and the bias node, and switching groups of them costs about 2.5 us to settle.
     - major
     - The mirror PMOS is 1.5 um long at the same W/L. The supply-step case runs at every corner, and its cause proved to lie in the stages (F5). The code-change case is left to the gain step.
     - ``supply_step`` at every corner (F5). gain_change is not built yet.
   * - P4
     - The 19.5 dB worst-corner budget with the wiring estimate had nothing to reach it with, because a 0.7 ohm strap acts as 6.3 ohm a unit.
     - major
     - Straps of 53 mohm at DC, 96 mohm at 24.125 GHz, with a 15 mohm link a stage (0.07 ohm in all at DC). The base and collector wires could not be made both short in resistance and light in capacitance: the wide first redraw cost 3.3 dB of detuning, so they were trimmed back.
     - ``doc/runs/wiring.txt`` and row ``s21``: S21 at slow_hot 19.49 dB with the estimate and 21.86 dB without it, against the budget of 19.5 dB. The budget items stay in ``signoff/pending``.
   * - P5
     - A binary gain code passes through a state of up to 18 dB more gain during the skew between its pins.
     - minor
     - Left to the gain step, not built yet: a thermometer code on three pins.
     - None yet.
   * - T1
     - Each stage's input block and C_M joined the base net at the far end of its bus through a Metal5 neck, one 25-cut riser and a Metal1 strip, 2.6 to 3.9 ohm ahead of the units that no bench carried, because the extraction merges the net and the wire list held only the pin's wire.
     - major
     - Both plates land on a via stack at the end of the base bus beside the last units, and a 3.4 um Metal3 runs along the bus in a slot of the ground strip. A per-terminal check computes, on the drawn net's resistance network, the resistance from each plate to the nine units, each drawing its ninth, and fails above 0.3 ohm. On the schematic 1 ohm at all eight plates costs 0.17 dB of S21 at slow_hot, so the bound leaves about 0.05 dB out of the benches. The layout keeps the base nodes within 3 fF of their capacitance before the fix.
     - ``python3 -m goodmatch.feeds`` in ``make drawn-checks``: 0.262 to 0.296 ohm, against 2.67 to 3.88 ohm before. ``tests/test_feed_faults.py`` plants the plate back at the far end (2.50 ohm) and sees the check fail.
   * - T2
     - Each unit's emitter rose to the strap through 8 Via1 and 12 Via2 cuts, 1.885 ohm a unit and 0.21 ohm a stage, and no bench carried it.
     - major
     - The kit's LVS rules tie the npn13G2 emitter window to Metal1, and the model's re belongs to the device, so each stack is counted from the cell's Metal1. Each unit now has a Metal1 bridge with 32 Via1 cuts and a Metal2 pad with 40 Via2 cuts, 0.52 ohm a unit. The wire include takes each strap from the units' Metal1 to the pins.
     - The include's strap entries (``a1e`` and its equals) are 110 to 116 mohm at DC. With the 15 mohm link each stage returns through 0.125 to 0.131 ohm against the plan's 0.1 ohm, which stays in ``signoff/pending`` (``stage_return_budget``).
   * - T3
     - The current-density check added the limits of a stacked bus's layers, so Metal1 of the lower-row collector bus sat at 1.26 times its limit where the check printed 0.94.
     - blocker
     - The check solves each net's resistance network for the terminal currents, so each layer carries its share by conductance, and judges every metal piece at its cross-section and every cut field at its count. The collector buses carry their extra current on wider Metal2, and Metal1 starts at the first unit.
     - ``python3 -m goodmatch.density`` in ``make drawn-checks``: worst piece at 0.90 of its limit (Metal2 of a lower-row collector bus). ``tests/test_density_faults.py`` plants a lower bus with its Metal2 cut to 0.3 um and sees its Metal1 fail at 2.79 times its limit.
   * - T4
     - The wire estimate counted unit stubs in a bus's width, cross-checked its inductance at the same wrong width and gave the thin metals a skin factor of 1.16 to 1.19.
     - major
     - The estimate takes every wire from the drawn net: widths from the squares of the resistance network, the skin factor from each metal's thickness and skin depth (1.00 for Metal1 to Metal5, 1.49 for TopMetal1, 2.53 for TopMetal2), each piece weighted by the current it carries. A second method, Hammerstad and Jensen's microstrip on the longest straight run at its drawn width, is printed beside it.
     - ``make drawn-checks`` regenerates ``benches/wiring.inc`` and fails on any difference. Cross-check ratios 1.22 (a1s, 46 um of Metal2), 1.21 (a1c) and 0.72 (a1b, a 3.4 um run).
   * - T5
     - Both lists held only what the layout script declared: the de-Q heads (2 Via1 cuts at 0.88 mA) and the lower row's own bus and link were in neither.
     - major
     - Both lists come from the drawn connectivity (KLayout's LayoutToNetlist for the nets and device terminals, its pex module for each net's resistance network), and the layout script declares no list. Every DC-carrying terminal is judged at its current at the largest corner from ``benches/dc_currents.csv``, which the ``dc_currents`` bench simulates, raised by 10%. The de-Q heads have 33 Via1 cuts along the supply-side head and 6 at the supply end.
     - ``make drawn-checks``: every piece on 61 nets at or below the limit. ``tests/test_density_faults.py`` plants a second de-Q resistor on 0.2 um Metal1 jumpers that no list declares and sees the check fail at 2.36 times the limit.
   * - T13
     - On a fresh clone, ``make install`` and then ``make benches`` stopped after 9 s, because the target did not draw the core.
     - major
     - ``make benches`` draws the core and compiles the model first, and runs the main benches in one ``signoff sim`` call, so the core is extracted once.
     - ``.ci/run`` runs ``make benches MAIN_BENCHES=power`` on its fresh clone before ``make check``.
   * - Q1
     - A list of wires per net cannot hold T1, because the input block, C_M and the units share one extracted node.
     - major
     - The per-terminal check of T1 on each base net's resistance network, with its stated bound. The collector nets' entry terminals are printed but not bounded (C_M's collector plate 4.8 ohm in series with about 370 ohm of reactance, the de-Q head 3.2 ohm in series with 35 ohm).
     - As T1.
   * - D1
     - The datasheet gave the model's one-branch S11 and S22. On the transistors they fail -10 dB at fast_cold.
     - minor
     - The datasheet states the poorer match and limits the model's use.
     - The model bench's transistor sp runs at fast_cold.
   * - D2
     - 198 pairs of lines on the drawn core broke the kit's wide-line spaces, 0.20 to 0.22 um against 0.22 um on Metal1 (M1.e) and 0.24 um on Metal2 to Metal5 (Mn.e): the wide units' emitter stacks beside their ring contacts and the ring rail, the base buses beside the collector links, the second stages' Metal4 and Metal5 bridges beside the strap plates, and the bias tracks of the npn group. The kit's deck that the sign-off DRC runs reports none of them.
     - blocker
     - Those lines keep the wide-line space: the emitter bridge is 4.96 um wide and the pad 4.92 x 1.895 um with their cuts as before, the base bus and the bridge stand 0.24 um off, and the bias tracks are 0.86 um wide.
     - ``python3 -m goodmatch.spacing`` in ``make drawn-checks``: no marker (198 on the layout before). ``tests/test_drawn_faults.py`` widens the emitter bridge on a copy and sees M1.e fail. ``signoff/pending`` holds the deck's silence as a 'tool:' row.

Checked by the first review and found sound: the sizing values 0.233 nH, 0.330 nH and 0.318 pF, balanced S11 at the cap corners, IREF headroom at slow_cold (0.22 V on the first cut, 0.25 V in the present ``make bias`` record), supply power near 36 mW (32.2 mW in row ``pdc``), and the CI time.

Waveforms of the released design
--------------------------------

The waveforms of the released design, before the redraw of the core, were read from these runs on the extracted core: ``signoff sim signoff/ba24.toml p1db --corner typ`` (at 1.2 and 1.32 V), ``signoff sim signoff/ba24.toml p1db_single --corner fast_cold`` (ENA low and ENB low, 1.32 V) and the sp and branch runs of ``make datasheet``. What they show:

- Swing and load. At -40 dBm input and typ, each last collector swings 0.055 V about 1.044 V and each first collector 0.011 V, with the two branches within 0.5 dB. Each branch then delivers half of the -14.9 dBm output, so its last collector sees about 94 ohm at the fundamental. At -20 dBm input (2 dB into compression) the last collectors swing 0.46 V, down to 0.52 V, and at -15 dBm to 0.32 V, where the stage saturates.
- One branch off. The disabled branch's collectors sit at VCC and pick up at most 0.06 V from the hybrids at -10 dBm input. The enabled branch then carries the whole output, and at 1.32 V and fast_cold its last collector passes 1.5 V from about -25 dBm input and reaches 1.79 V at -20 dBm, above the npn13G2 card's vce_max of 1.6 V. The largest input level of -29.5 dBm in the integration limits is set by this case. With ENB low the gain is 1.3 dB lower than with ENA low, because of the combiner's amplitude balance.
- Full drive with both branches on. At 1.32 V and typ the last collectors reach 1.57 V at -20 dBm input and 1.71 V at -15 dBm, so the same input limit applies.
- Gain outside the band. The whole amplifier's S21 peaks at 22.5 GHz at slow_hot (20.99 dB, 1.2 dB above its value at 24.125 GHz) and at 24.5 GHz at fast_cold, with a -3 dB width of about 5.5 GHz. It is above 0 dB only from about 11.5 to 32 GHz at slow_hot and to 37 GHz at fast_cold, is -9.1 dB or less from 40 GHz (fast_cold) and -31 dB or less from 48 to 60 GHz. One branch alone still gives 6 to 15 dB at 48 GHz and 2 to 10 dB at 60 GHz. The hybrids filter this in the amplifier, so a branch driven from other impedances than the hybrids' (in a test structure, for example) must be checked for stability again.
- What the layout adds that the extraction does not show. The extraction is capacitance only. The ground straps are a hand estimate (about 7 pH each), the inductors are lumped models with no mutual coupling and no self-resonance, and the core's pads and the wiring to the off-core inductors and hybrids are not modelled. The one-branch dip in K near 143 GHz comes from the strap estimate and would move with the real strap inductance.

Waveforms of the redrawn core
-----------------------------

The waveforms of the redrawn core were read from the run folders of the CI run of the tape-out repairs, before the wire lists came from the drawn nets, on the extracted core with the wire estimate in the benches: the p1db runs at typ (1.2 and 1.32 V) and at 1.32 V at the other corners, the p1db_single runs with ENA low and ENB low at every corner, the sp and branch sweeps from 0.1 to 60 GHz, and the enable, supply_step and iref_open transients. What they show:

- Swing and load. At -40 dBm input and typ, the last collectors swing 0.055 V (branch A) and 0.051 V (branch B) about 1.03 V, and the first collectors 0.011 and 0.009 V. Each branch delivers half of the -15.7 dBm output ahead of the combiner's loss, so its last collector sees about 75 ohm at the fundamental. At -20 dBm input the last collectors swing 0.46 V, down to 0.53 V, and at -15 dBm 0.62 V, down to 0.35 V, where the stage saturates.
- One branch off. The disabled branch's collectors sit 3 mV below VCC and pick up at most 0.12 V from the hybrids at -15 dBm input. At 1.32 V and fast_cold the enabled branch's last collector passes 1.5 V at -27.4 dBm input with ENB low and at -26.7 dBm with ENA low, and reaches 1.74 V at -20 dBm, above the npn13G2 card's vce_max of 1.6 V. The largest input level of -29.5 dBm in the integration limits keeps 2 dB from this case. With ENB low the gain is 0.7 to 1.8 dB lower than with ENA low (1.8 dB at fast_cold), because of the combiner's amplitude balance.
- Full drive with both branches on. At 1.32 V and fast_cold the last collectors pass 1.5 V at -27.3 dBm input and reach 1.74 V at -20 dBm, so the same input limit applies.
- Gain outside the band. The whole amplifier's S21 peaks at 23.4 GHz at slow_hot (19.84 dB, 0.35 dB above its value at 24.125 GHz) and at 25.6 GHz at fast_cold (29.9 dB), with a -3 dB width of 4.3 to 4.9 GHz. It is above 0 dB from about 12 GHz to 32 GHz at slow_hot and to 37 GHz at fast_cold, is -8.7 dB or less from 40 GHz and -28.7 dB or less from 48 GHz. One branch alone still gives 13.4 dB at 48 GHz and 6.8 dB at 60 GHz at fast_cold, which the hybrids filter in the amplifier.
- Power-up and enable edges. The branch current settles to 1% in 761 to 873 ns after power-up and in 813 to 909 ns after an enable returns high, and falls below 1% 11 to 21 ns after an enable goes low. Nothing overshoots.
- Supply steps. A 100 mV step with a 1 ns edge moves each stage's current by 40 to 61% about 1 to 2 ns after the edge: at fast_cold the last stage falls to 2.9 mA when VCC steps down from 1.32 V and rises to 10.8 mA when it steps back. The currents return within 10% in 10 to 25 ns and within 1% in about 150 ns. At -29.5 dBm input the collectors stay at or below 1.447 V (fast_cold). During the 10 to 25 ns of the excursion the last stage carries up to 10.8 mA, which the current-density list does not count, because the kit's limits hold for the average current.
- IREF open. The IREF pin rests at 109 to 122 mV, the base-bias nodes at 3 mV or less and each stage at 56 pA or less.
- What the layout adds that no extraction shows. The extraction is capacitance only, and the wire estimate gives each wire its own series resistance and inductance with the return under it, but no coupling between different wires, no distributed delay and no substrate loss. It counts each bus over its whole length, which overstates a bus that feeds its units along its length by up to three times. The stage links to the port ground (3 pH and 15 mohm each) are an assumption for the integrator to meet. The inductors are lumped models with no mutual coupling and no self-resonance, and their pads and the wiring of the hybrids are not modelled.

Waveforms after the wire-list repairs
-------------------------------------

The waveforms of this layout were read from the run folders of the CI run that the README names, on the extracted core with the wire estimate from the drawn nets: the p1db runs at typ and at 1.32 V at every corner, the p1db_single runs with ENA low and ENB low, the sp and branch sweeps from 0.1 to 60 GHz, and the figures that the enable, supply_step and iref_open transients print. The p1db_single runs use the Gear integration that the bench now has, because with the trapezoidal rule the runs at fast_cold with ENA low and at typ with ENB low stopped with 'timestep too small' on this layout. What they show:

- Swing and load. At -40 dBm input and typ, the last collectors swing 0.057 V (branch A) and 0.054 V (branch B) about 1.03 V, and the first collectors 0.011 and 0.010 V. At -20 dBm input the last collectors swing 0.47 V, down to 0.51 V, and at -15 dBm 0.63 V, down to 0.32 V, where the stage saturates.
- Full drive with both branches on. At 1.32 V and fast_cold the last collectors reach 1.48 V at -28 dBm input and pass 1.5 V one step later, and reach 1.78 V at -20 dBm, above the npn13G2 card's vce_max of 1.6 V. The largest input of -29.5 dBm keeps 1.4 dB from this case.
- One branch off. With ENB low at 1.32 V and fast_cold, the disabled branch's collectors sit within 5 mV of VCC and pick up at most 0.05 V at -15 dBm input. The enabled branch's last collector passes 1.5 V at -28.2 dBm input and reaches 1.79 V at -20 dBm. With ENB low the gain is 0.7 to 1.8 dB lower than with ENA low, because of the combiner's amplitude balance.
- Gain outside the band. The whole amplifier's S21 peaks at 23.1 GHz at slow_hot (20.42 dB, 0.67 dB above its value at 24.125 GHz), at 24.2 GHz at typ and at 25.4 GHz at fast_cold (30.43 dB), with a -3 dB width of 4.2 to 4.7 GHz. It is above 0 dB from about 12 GHz to 32 GHz at slow_hot and to 37 GHz at fast_cold, is -9.5 dB or less from 40 GHz and -29.3 dB or less from 48 GHz. One branch alone still gives 13.7 dB at 48 GHz and 8.0 dB at 60 GHz at fast_cold, which the hybrids filter in the amplifier.
- Power-up and enable edges. The branch current settles to 1% in 761 to 873 ns after power-up and in 814 to 909 ns after an enable returns high, and falls below 1% about 11 ns after an enable goes low.
- Supply steps. A 100 mV step with a 1 ns edge moves the stage currents by 53 to 61% (fast_cold the most), and the collectors stay at or below 1.476 V at -29.5 dBm input.
- IREF open. The IREF pin rests at 109 to 122 mV, the base-bias nodes at 3.0 mV or less and each stage at 56 pA or less.
- What the layout adds that no extraction shows. The wire estimate now takes every wire from the drawn nets, with each piece weighted by its current, but it gives each wire its own series resistance and inductance with the return under it, with no coupling between wires, no distributed delay and no substrate loss. Inside each base net the resistance from an input block or C_M to the units, 0.26 to 0.30 ohm, is in no bench (about 0.05 dB of S21). On the collector nets, C_M's collector plate reaches the units through 4.8 ohm, the de-Q head through 3.2 ohm and the L_bc block through 1.4 ohm, which no bench carries either. The square-counting extractor reads mirror-image shapes differently, so the two branches' strap inductances differ by about 1%. The stage links to the port ground (3 pH and 15 mohm each) are an assumption for the integrator to meet, and the inductors are lumped models with no mutual coupling and no self-resonance.
