Design review
=============

The plan of ba24 was reviewed before any circuit was designed, by reading and hand calculation against the kit's model cards. A second review of the plan added two cases later (S1, S2), and a review of the first cut, by reading its netlists and waveforms and by short runs on copies, added C1 to C7. Each finding below names the case that failed, its severity, the fix and the run that covers it. Results for R1 to S2 come from the schematic of the first cut, from ``signoff run signoff/ba24.toml`` or from ``make review``, which records its commands and output in ``doc/runs/``. Results for C1 to C7 come from the extracted core unless they say otherwise.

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
     - Not built yet, listed in signoff/pending.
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

Checked by the first review and found sound: the sizing values 0.233 nH, 0.330 nH and 0.318 pF, balanced S11 at the cap corners, IREF headroom at slow_cold (0.22 V in ``make bias``), supply power near 36 mW (32.2 mW in row ``pdc``), and the CI time.
