Design notes
============

Each entry records a design failure met while building ba24, its cause and its fix. Figures come from the schematic unless an entry says otherwise.

Hybrid
------

Loss over budget after the first retune
   Retuning the hybrid for amplitude and phase balance and match alone gave 1.713 dB of excess loss at the typical corner, over the 1.7 dB budget, with an isolation of -16.7 dB. The sizing model had left out the 55 mohm series resistance of each cap_cmim, worth about 0.04 dB, and the fit traded loss for balance. The series resistance is now in the model, and the fit also weighs the power that is not delivered to the output ports. The retuned hybrid loses 1.683 dB at typical and 1.895 dB at the cap wcs corner (``make hybrid``).

Match, quadrature and isolation cannot all be zero
   With only L_r, L_p and the corner capacitance free, S11, quadrature and isolation cannot all vanish once the inductors have a Q of 12. A fit over the three cap corners at once did worse at typical than a fit at typical alone, so the hybrid is tuned at typical and the corners are checked by simulation.

Stage and core
--------------

Branch unstable below the band
   A first sizing of the branch, run as a linear model, gave a Rollett K of 0.07 to 0.2 between 10 and 19 GHz. Below 24 GHz the L_bc branch is a low inductive impedance, so S12 rose to about -16 dB while both ports stayed nearly lossless, and the second stage with its interstage node was potentially unstable. The first stage's input DC block was cut to 0.3 pF, and series rppd damping (10 to 30 ohm) was put in front of every base-bias and supply decoupling capacitor. One branch now has a K of 1.18 or more from 0.1 to 60 GHz at every corner (row ``branch_k``).

Small L_bc block unstable at fast_cold
   With a 0.4 pF DC block in series with L_bc, K of one branch fell to 0.87 at 10.9 GHz at fast_cold. A 1 pF block, 27 times C_M plus Cbc, raised it to 1.16. The linear model had predicted the opposite trend, so the simulation on the kit models decided.

Stage current over budget
   Stages of 7 and 6 emitters drew 27.6 mA for the four stages, over the 27 mA budget, because each device runs at 1.06 mA per emitter. Its collector sits higher than the replica's and it self-heats. Both stages then had 6 emitters, and the four stages drew 22.9 mA at typical (``make power``). The stages now have nine units at 0.7 mA, and the four draw 23.2 mA at typical (power bench).

Branch gain below the plan
   One branch gives 27.9 dB at typical against the plan's 31.5 dB. With the loaded Q held at 3, the interstage node is set by the Miller image of the second stage, about (1 + 4.5) times 37.6 fF, and no sizing at 1 mA per emitter passed about 28.4 dB in the linear model while keeping that Q and K above 1. The whole amplifier gives 24.4 dB at typical and 19.2 dB at slow_hot on the schematic. A current density of about 0.7 mA per emitter with 9 emitters a stage was predicted to give about 2.3 dB more in the linear model at the same current. The entry "Worst-corner gain below 21 dB" records how it was taken up.

Three measures of loaded Q
   The sizing formula, node capacitance plus (1 + Av)(C_M + Cbc), gives a Q of about 1.8 at the interstage node, the slope of the simulated admittance about 0.9 and the -3 dB width of the simulated impedance 2.9. The stage bench reports the -3 dB width, the most conservative of the three, and the de-Q resistor is sized on it (42 ohm in the first cut, 35 ohm now, where the formula alone asks for 137 ohm).

Worst-corner gain below 21 dB
   The first cut gave 19.07 dB of whole S21 at slow_hot, against the 21 dB that the schematic must reach before the core is drawn. Three attempts were recorded, each run with ``signoff sim signoff/ba24.toml BENCH --corner CORNER --samples 0`` on a copy of the netlists, with the 2 pH drawn ground in the benches.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Whole S21, slow_hot
        - One branch's K, fast_cold
      * - 1
        - Nine unit devices a stage at 0.7 mA each, first-cut tanks
        - 19.54 dB
        - 0.79 at 8.3 GHz
      * - 2
        - Tanks retuned for the most branch gain at slow_hot
        - 20.73 dB
        - 0.33 at 9 GHz
      * - 3
        - 2 pF interstage block, C_M cut from 26.8 to 17.9 fF with L_bc at 1.2 nH, tanks retuned at slow_hot with K held at 1.15
        - 22.57 dB
        - 1.15 at 14.2 GHz

   The third attempt meets the target and was kept. The hybrid retune for branch balance then added 0.8 dB, and the 35 ohm de-Q resistor and the four-finger mirror PMOS (1.6% less stage current) took 0.8 dB back, which leaves 22.5 dB at slow_hot (see the entries below). In 30 mismatch samples at slow_hot the whole S21 lies between 21.6 and 23.2 dB, against 17.6 dB at worst in the first cut (a copy of the configuration with a 30-sample S21 row at slow_hot, ``signoff sim ... sp --corner slow_hot --samples 30``).

Negative output conductance below the band
   With nine units a stage, the last collector of one branch showed a reflection above 1 (S22 of 1.04 at 10 GHz at fast_cold). Below the band the L_bc branch is inductive, while the second base, loaded by the first collector through a 1 pF block, looked capacitive. The feedback then returns the collector voltage to the base with a negative real part, and gm turns it into a negative conductance. A sweep of every core part showed the interstage block as the lever, so it is now 2.0 pF (K of 1.20 at fast_cold before the C_M change). A larger base-bias damping resistor made K worse, because it weakens the inductive return of L_be.

Interstage Q at slow_cold
   After the hybrid retune the interstage node reached a loaded Q of 3.08 at slow_cold (stage bench), because the cold HBT has more gain and a larger Miller image. The de-Q resistor went from 42 to 35 ohm (w = 5.5 um at the PCell's least length of 0.5 um), which holds the node at 2.87 or less at the four corners and costs about 0.6 dB at slow_hot.

Bias mirror
-----------

Saturation margin against supply span
   A mirror PMOS with L of 1 to 1.5 um keeps its margin above saturation at slow_cold but lets the replica current move 5.3 to 5.9% between 1.08 and 1.32 V, because of drain-induced barrier lowering at a drain-source voltage of 0.13 V. At L of 3 um the span passes and the margin fails. L of 2.5 um with 1.28 mm of width per output unit passes both (``make bias``).

Saturation voltage floor
   The plan asks for a mirror PMOS saturation voltage of 70 mV or less at ss and -40 C. The PSP model's saturation voltage does not fall below about 85 to 90 mV in weak inversion at -40 C, even at a width of 6.4 mm, and the chosen device shows 98 mV at slow_cold. The margin of 30 mV above saturation, which is what the stage currents depend on, was met with 37 mV in the first cut and is 51 mV with the present mirror (``make bias`` record at slow_cold).

Slow bias settling
   The mirror gate of each branch carries the PMOS gate capacitance, which only the 100 uA of the npn mirror device charges. The bias settled about 0.8 us after power-up or an enable edge in the first cut and 1.83 to 2.14 us in the released design (enable bench, within 1%). The entry "Bias settling above 1 us" below records the fix.

Large bias spread under mismatch
   Every npn13G2 instance of the kit's mismatch model draws its own area factor with a sigma of 10%, whatever its emitter count. The reference and mirror device pair alone spreads the replica current by about 14%, and 30 samples at slow_cold gave replica currents from 0.67 to 1.34 mA. The 30 mismatch samples of the sp bench at typical spread the whole S21 from 22.7 to 26.7 dB. The entry "Branch unstable in a mismatch sample" records the fix.

Branch unstable in a mismatch sample
   In the first cut one branch's K fell to 0.873 at 8.3 GHz at fast_cold in one of 30 mismatch samples. The kit draws one area factor with a sigma of 10% for each npn13G2 instance, and the reference, mirror device and replica were one instance each, so the stage current spread by about 20%. Each of them is now a group of unit instances: the reference four units at 25 uA, each branch's mirror device four units, and each replica two units at 0.7 mA, with the PMOS mirror at 1:14. The stages are nine units each. The spread of the stage current, estimated from the unit counts, falls to about 10%. One branch's K in 30 samples at fast_cold is held by the row ``branch_k_mismatch``.

Feed and replica resistors from equal segments
   Each stage feed is two rppd segments of 1.485 um and each replica base resistor nine of the same, so that their ratio is exactly 9 to 2, heads included, and the layout draws equal straight segments. The feed is 894 ohm and the replica resistor 4.02 kohm.

Measure name shadowing a node
   A ``meas`` result named ``vcc`` shadowed the node of the same name in later ``let`` lines of the bias bench. The measure is now named ``vsup``.

Branch balance
--------------

Branches sharing the load unequally
   In the first cut branch B's last collector swung 4.9 dB more than branch A's at typical (balance bench, 5.0 dB once the stages had nine units). The combiner's port-2 to port-3 isolation was -17.7 dB, so each branch saw the other's wave reflected into its load. The last stage is a current source, so its swing follows the load: with the combiner retuned to -32 dB isolation, the active loads were still 46.7 + j3.5 and 52.9 - j3.0 ohm, enough for 1.1 dB. The splitter added about 1.1 dB more, because each branch input reflects about -8 dB back into it.

   The combiner is now fitted in the sizing module for isolation and match at its branch ports, with a value of its own on every arm and corner, and amplitude balance from RFOUT left free (``retune_combiner``, -32 dB isolation and 3 dB of balance in the model). Both hybrids were then searched together on the balance bench at typ, slow_hot and fast_cold, for the smallest collector ratio with S11 and S22 of the whole amplifier at -15 dB or better. The last collectors now agree within 0.55 dB at every corner (row ``branch_balance``). Because the active load no longer depends on the other branch, the collector peak and the gain improve as well.

Collector swing at 1.32 V
   In the first cut a collector passed 1.5 V at -0.8 dBm output at typ and at 1.32 V, and with ENA low the peak at -6 dBm output was 1.504 V. The last-stage feed is now 20 ohm, which drops 0.13 V and lowers the last collector's operating point, and the balanced load keeps branch B from compressing first. The table gives the collector peak at -6 dBm output and the output level at which any collector first reaches 1.5 V (``vc_limit_dbm``), from the whole ``signoff run signoff/ba24.toml`` of this revision on the schematic, whose P1dB benches run at 1.32 V at every corner.

   .. list-table::
      :header-rows: 1

      * - Corner at 1.32 V
        - Peak, both on
        - 1.5 V reached, both on
        - Output P1dB, both on
        - Peak, ENA low
        - Peak, ENB low
        - 1.5 V reached, ENB low
      * - typ
        - 1.291 V
        - +2.1 dBm
        - +3.6 dBm
        - 1.388 V
        - 1.461 V
        - -4.9 dBm
      * - slow_hot
        - 1.299 V
        - +1.4 dBm
        - +2.1 dBm
        - 1.398 V
        - 1.449 V
        - -4.5 dBm
      * - slow_cold
        - 1.295 V
        - +1.4 dBm
        - +2.7 dBm
        - 1.396 V
        - 1.448 V
        - -4.5 dBm
      * - fast_cold
        - 1.295 V
        - +1.9 dBm
        - +4.3 dBm
        - 1.395 V
        - 1.458 V
        - -4.9 dBm

   With both branches on, the 1.5 V level now lies 0.8 to 2.5 dB below P1dB, against 3.4 to 5.2 dB in the first cut. ENB low is the worse single-branch case, because the combiner gives up about 3 dB of balance from RFOUT for its isolation, so branch A alone must swing harder for the same output. A search that held the combiner's balance within 1 dB in the model moved it only from 2.7 to 2.5 dB without losing collector balance, so it was not kept.

Layout and extraction
---------------------

Extracted core too slow to simulate
   The first drawing of the mirror PMOS used 128 fingers of 10 um for each of the 30 units. The extraction gives every finger as its own device, so the extracted core held 3,852 sg13_lv_pmos, and one sp run at typ took 86 s where the schematic took 2 s (the same deck with the PMOS merged into four devices took 1.3 s). The p1db transient would have taken hours. Each unit is now four fingers of 320 um, with the same width and length, and the extracted core holds 132 PMOS devices. The mirror margin moved from 48.8 to 45.7 mV at slow_cold (power bench on the schematic).

Collector tab under C_M
   One two-row draft of the stage gave one branch a K of 0.969 at fast_cold on the extracted core. A large Metal5 collector tab and a base wire running under C_M added base-collector capacitance. The collector now drops straight onto C_M from the bus above and the base riser runs beside it, which gave K of 1.045 before the stage straps were split (``signoff run signoff/core.toml``).

Stage ground straps
   Each stage's emitters reach the Metal3 plane through their own via stacks, and the plane carries the current to two VSS pads of that stage on the core edge. The estimate of that path (see "Drawn ground" below) is about 7 pH for each stage. While all emitters sat on the one VSS net, the benches could carry this only as one element shared by all stages, which makes one branch potentially unstable above 2.5 pH (``make ground``) and which the layout does not have. Each stage's plane strip is therefore its own net (a1e, a2e, b1e, b2e), with its emitters, its base-bias and supply decoupling returns and, for the last stages, the replica emitters. The top level joins each strap to VSS through its own 7 pH (``lreturn`` in ``benches/ground.inc``). The stage units' substrate rings moved from the plane to a VSS spine, because two nets that both tap the substrate are shorted in the extraction. On the schematic the straps cost 0.23 dB of S21 at slow_hot.

Branch unstable in the band after extraction
   With the schematic's tanks, the extracted core with the stage straps gave one branch a K of 0.938 at 23.1 GHz at fast_cold (``signoff run signoff/core.toml``), and 1.025 with the straps at 0.5 pH. The extraction adds 25 to 80 fF to each resonant node (a1c 80 fF, a2c 68 fF, a2b 42 fF, a1b 29 fF in total), mostly from the MIM plates and their risers over the ground plane, so every resonance fell and the fast_cold gain peak moved onto the band. The off-core tanks were searched on the extracted core in two rounds, each a coordinate search of 5 to 6% steps over the six inductors, run as ngspice decks taken from the sign-off run folders with only the tank values changed.

   .. list-table::
      :header-rows: 1

      * - Round
        - Objective
        - Whole S21, slow_hot
        - One branch's K, fast_cold, common ground 0 / 2 / 4 pH
      * - Schematic tanks
        -
        - 18.72 dB
        - 0.993 / 0.938 / not run
      * - 1
        - Most branch K at fast_cold with 2 pH, S21 at slow_hot held at 19 dB
        - 19.30 dB
        - 0.993 / 1.185 / 0.639
      * - 2
        - Most of the least branch K at fast_cold and typ with 0, 2 and 4 pH, same S21 bound
        - 19.80 dB
        - 1.152 / 1.349 / 1.160

   The first round met every row with the benches' 2 pH but left one branch potentially unstable with no common ground at all and with 4 pH, so its K held only in a window about the bench's own value (``make ground`` on that revision). The second round was kept. Against the schematic's tanks, L_be1, L_ce1, L_be2 and L_ce2 fell by 31 to 43%, to 0.415, 0.641, 0.689 and 0.598 nH, L_bc2 to 1.128 nH, and L_bc1 stays at 1.2 nH.

Interstage Q above 3 after the retune
   The smaller interstage tanks resonate more capacitance, so the loaded Q of the interstage node rose to 3.08 at typ, 3.06 at slow_cold and 3.57 at fast_cold (``make review``, stage bench on the extracted core), above the plan's 3. The de-Q resistor is on the core and was not changed once the layout was finished. The flatness that the Q limit protects holds with room, at 0.40 dB or less at every corner (row ``s21_flat``).

One branch potentially unstable near 143 GHz
   K and B1 of one branch from 0.1 to 150 GHz on the extracted core (``make out-of-band``) fall to a K of 0.39 at 142.8 GHz at fast_cold and 0.63 at 143 GHz at typ, where the branch's S21 is -15.7 dB and both of its ports reflect almost everything (S11 and S22 about -0.35 dB). The dip comes from the stage straps: in the same deck with the straps at 3.5 pH instead of 7 pH the least K from 0.1 to 150 GHz is 1.475 at 19.4 GHz, and the tank values do not move it. The whole amplifier keeps a K of 1.0055 or more to 150 GHz. The dip lies outside the specification's 0.1 to 60 GHz, and no change was made. Halving each strap's inductance, with VSS pads at both ends of each emitter row, is the fix that the deck points to.

Power bench probes on the extracted core
   The power bench read the mirror PMOS margin from a device inside the core. The extracted core numbers its devices anew, so the probe found nothing and voided the run. The margin is read in the bias bench, which simulates the mirror's schematic, and the power bench keeps the supply power, the stage currents in the off-core L_ce and the IREF headroom.

Drawn core for tape-out
-----------------------

The entries below come from the extracted core with the wire estimate in the benches unless they name the schematic.

Bias settling above 1 us
   The enable bench printed 1.82 to 2.13 us to settle to 1% on the schematic, as in the CI run of the released design, because the npn mirror's 100 uA must slew several hundred pF of PMOS gate. Every PMOS unit of the mirror is now 768 um wide and 1.5 um long in two fingers (the same W/L, 0.36 times the gate area), which settled in 0.72 to 0.86 us at the four corners on the schematic. The shorter device moves the replica current 4.8% from 1.08 to 1.32 V at slow_cold, against 5.3% at 1.25 um and 6.0% at 1.0 um, and keeps 52.6 mV above saturation at slow_cold (bias bench, schematic). With fifteen outputs a branch (entry below) the bias settles in 761 to 873 ns after power-up and 813 to 909 ns after an enable edge (CI run).

Bias nodes floating with IREF open
   With IREF open the IREF pin sat at 0.24 to 0.39 V and the base-bias nodes at 0.54 to 0.72 V, held by leakage, with 0.06 to 0.19 uA a stage (iref_open bench, schematic). A 40 kohm rppd (w = 0.5 um, l = 80 um) from each bias node to VSS now holds the base-bias nodes at VSS and leaves only leakage in the stages (56 pA or less a stage and 3 mV or less on the base-bias nodes, CI run). It takes about 20 uA, 1.6% of the replica current.

Supply steps reach the stages through their collectors
   A 100 mV step of VCC with a 1 ns edge moved the stage currents by 55 to 64% at the four corners (supply_step bench on the schematic, 1.08 or 1.32 V and back), and by 62.7% with a collector at 1.505 V on the released core at fast_cold and 1.32 V. The collectors follow VCC within a nanosecond, and the 1 pF L_bc blocks, and for the last stage the 2 pF interstage block, carry that edge into the base-bias node, whose impedance is the 894 ohm feed and the 30 ohm damping. Three attempts were recorded on the schematic at fast_cold:

   - The mirror PMOS at 0.6 times the length and the same W/L: 63.5%. With the bias node held by an ideal 1 uF the last stage's current still fell from 6.41 to 3.03 mA, so the PMOS coupling is not the path.
   - 27 pF behind the 30 ohm damping at each base-bias node: 33%, and one branch's K fell from 1.28 to 1.10 at 7.7 GHz.
   - The same capacitor behind 3.3 ohm and behind 1 ohm: K fell to 0.57 and 0.34.

   An ideal 10 nF at each base-bias node gives 6%, but no RC network is near 30 ohm at 8 GHz and a few ohms below 300 MHz, so the base-bias network is unchanged and row ``supply_step_current`` stays in ``signoff/pending`` (53 to 61% on the extracted core, CI run). Slower edges help: 57% at 5 ns, 33% at 20 ns, 10.0% at 100 ns and 4.5% at 300 ns (fast_cold, schematic). The fix lies in the stages' coupling and damping.

Probes lost after a reset
   In the supply-step bench, inductor currents saved as device parameters (``@l...[i]``) came back as a single point after ``alterparam`` and ``reset``. The bench saves the inductor branch currents (``l...#branch``) instead, which survive the reset.

First-stage current in its L_ce
   The de-Q resistor across L_ce1 and the inductor model's own resistors carry about 10% of the first stage's collector current, so the L_ce1 current (5.46 mA at typ) understates the stage (6.09 mA of emitter current). The power bench compares each stage with its replica in emitter current, read from the stage's ground link.

Antenna diodes stalled the transients
   The first antenna diodes were kit dantenna devices from VSS to each enable pin. The kit's darea model inside dantenna has a transit time of 0.7 us, and every transient that ramps the supply or moves an enable stopped with "Timestep too small" (the enable bench at 0.19 ns) or made no progress (iref_open). ``.option rshunt`` and trapezoidal integration did not help. Each diode is now a 0.78 x 0.78 um dpantenna (transit time 1 ps), its anode on the enable net and its cathode the enable block's NWell at VCC. The kit's antenna deck counts it as protection: no markers with it, 12 with the diodes left out.

Current density on the released layout
   The first sidecar (80d1e52) showed 0.30 um Metal1 heads on the supply feeds at 7 mA (19.4 times the limit), 1 um collector buses and one-cut vias. The heads are now fed along their whole length from plates, and the buses, cuts and tracks are sized. Widening the collector pad put its Via1 field over the bus's own field on another grid, which gave 380 V1.a, 400 V1.b and 380 M2.c1 errors, so the bus field now starts beyond the pad.

Layout fault no longer caught
   Once the replica strap joined the stage-2 plate on TopMetal2, the planted fault that stops the landing stack at TopMetal1 left the replica still connected (found by reading the layout script). The fault now stops the strap 3 um short of the branch column, and LVS counts 57 nets against 55.

rppd width read on the head
   The kit draws the rppd body on PolyRes (128/0), not on GatPoly, so a current-density slice across the body measured no poly. The feed resistor's width is read on the head's GatPoly next to the body.

Wire estimate of the drawn core
   The capacitance-only extraction leaves out the series resistance and inductance of the core's wires, so ``python3 -m goodmatch.wiring`` estimates them from the drawn geometry and writes ``benches/wiring.inc``, which every RF bench includes. The wire list comes from the drawing, not from the layout script. ``goodmatch.connectivity`` traces the nets of the flattened GDS with KLayout's LayoutToNetlist (Contact, Metal1 to TopMetal2 and their vias, MIM and Vmim), names them from the pin labels on TopMetal2, and places on them the terminals of every kit device cell in the hierarchy: the npn13G2 emitter on its Metal2 pin and base and collector on their Metal1 pins, each cap_cmim plate (Metal5 below, TopMetal1 above), each rppd head and each MOS diffusion and gate. Each net's resistance network is extracted with ``klayout.pex`` from the sheet and cut resistances of the SG13G2 process specification (target values, "Resistances, Line Width Deltas, Temperature Coefficients" and "Contact & Via Resistances"), with a port at the pin and at every terminal.

   Each RF pin gets one entry, from the pin to the device terminals of its net. The nine units of a stage share the current equally; on a net without units each rppd or cap_cmim takes the share of its admittance at 24.125 GHz with its far end at AC ground, so a 10 ohm damping resistor outweighs a 450 ohm bias feed. R is the dissipated power at 1 A, so every element counts at the square of its current, and the emitter entries include each unit's Via2 cuts from the kit's emitter pin up. The skin factor of each metal is Re{x coth x} with x = (1 + j) t / 2 delta for current in both faces: 1.00 for Metal1 to Metal5, 1.49 for TopMetal1 and 2.53 for TopMetal2. Each element carrying 0.1% of the current or more is a straight piece whose width is the squares that the extractor counted, so a unit stub is never read as bus. L is the sum over pairs of pieces of their currents times their partial mutual inductance, each piece of 36 filaments less its image in the nearest VSS or strap metal under or over most of its length, with every cut as a vertical bar. Metal inside a cap_cmim plate counts for R (to the plate's middle) but not for L, because the other plate 40 nm away carries the return.

Cross-check of the inductance
   The tool prints, for the longest straight run over a return and for the longest runs of a1b and a1c, the partial-inductance value beside the loop inductance of a microstrip in air from Hammerstad and Jensen's impedance with their thickness correction (L = Z0 / c), both at the run's drawn width. On the present layout (``make wiring``) the base bus a1b, 23.2 um of Metal1 2.01 um wide and 1.57 um under Metal3, gives 8.25 pH against 7.78 pH (1.061). The collector bus a1c, 17.0 um of Metal2 1.94 um wide 0.54 um over Metal3, gives 3.72 against 3.09 pH (1.204), and the supply strap a1s, 47.0 um of Metal2 0.80 um wide, 15.94 against 13.13 pH (1.213). Uniform current reads higher than the edge-crowded current of a strip close over its return, so the benches carry the higher value.

Feed of each signal-entry terminal
   Because the extraction merges each base net into one node, the include can hold resistance only between a pin and its outer node. ``python3 -m goodmatch.feeds`` (run by ``make drawn-checks``) therefore computes, on the base net's resistance network, the resistance from every other device terminal on that net (the input block's plate, C_M's plate, later an attenuator) to the nine units taken together, each fed an equal share, and fails above 0.3 ohm. At that bound the part that the benches cannot hold costs under 0.05 dB a stage. It also prints the terminals on the collector nets without a bound. On the present layout every entry fails: the input block's plate reads 3.88 ohm in stage 1 and 2.67 ohm in stage 2, C_M's base plate 3.14 ohm, and on the collector side C_M's plate reads 4.6 ohm and the de-Q head 4.1 ohm. ``tests/faults/input_plate_far_end.patch`` narrows the input block's Metal5 strap to the far-end riser, and ``tests/test_feed_faults.py`` requires the check to fail on it.

Wires of the first layout cost 4 dB at slow_hot
   With the estimate of the layout as released in the benches, S21 at slow_hot fell from 20.25 to 16.28 dB (run ``signoff sim signoff/ba24.toml sp branch noise balance --corner typ,slow_hot,fast_cold --at wiring=0,1``, extracted core). Every pin riser from Metal1 had 4 TopVia2 and 16 TopVia1 cuts and cost 0.86 ohm, the base and collector buses of 1 um Metal1 added 2.5 ohm, and each stage strap was 1.15 ohm, of which 1.02 ohm lay in the pad's via stack. The final layout has plate straps of 53 mohm, stacked pads of 0.12 to 0.3 ohm where there is room, and base and collector wires of 2.3 and 1.6 ohm with their pin risers (``benches/wiring.inc``).

Current density of the first layout
   ``python3 -m goodmatch.density`` on the released layout found 40 paths over the kit's limit, up to 19.4 times in the 0.30 um Metal1 heads of the supply-feed resistors and 4.0 times in the 1 um collector buses. On the redrawn layout every one of the 306 paths that the layout script listed was at or below its limit, the largest at 0.94 (the lower-row collector bus, 1.2 um of Metal1 and Metal2 at 3.4 mA). That check added the limits of a stacked bus's layers and saw only the paths that the script declared, and the check that replaced it (next entry) finds the redrawn layout over the limit.

Current density from the drawn nets
   The density check no longer reads the layout script's list. It traces the nets of the GDS, puts a port on every device terminal that carries DC and solves each net's resistance network from KLayout's pex module. The terminal currents come from the dc_currents bench on the schematic core at every corner (``make currents``), the largest of each class, with 10% added for IREF. Fast_cold gives the largest current of every class but the base currents (largest at slow_hot, 2.6 uA a unit): 0.76 mA a first-stage collector, 6.86 mA a first-stage feed and 0.81 mA a de-Q resistor. A metal piece is judged where a line across it is narrowest. Its current is the sum over the layer's resistor elements that cross that line, because the extractor's elements are straight lines between nodes, and a piece carries several of them in parallel. An element that cuts a corner crosses the line beside the metal, so each run of metal takes the crossings out to halfway to the next run. The first version took the width from each element's own resistance and length, which read the spreading resistance at a 0.19 um via as a line 0.9 um wide and put 2.46 times the limit where the bus is 1.6 um wide.

   On the layout before the repairs of the next section, 72 pieces were over the limit. Metal1 of each upper-row collector bus carries 2.2 to 3.0 mA where it meets its riser pad, 1.40 to 1.85 times its 1.6 mA, and Metal2 beside it 1.27 to 1.52 times. Near the pad the Via1 rows move the current between the layers, so there neither layer keeps its share by conductance. The lower-row buses are 1.02 to 1.04 times the limit on Metal1 and 1.09 to 1.11 on Metal2 at the link. The de-Q resistor's 0.3 um supply-side head carries half the de-Q current on each side, 0.44 mA, and its two Via1 cuts 0.89 mA. The two branches are mirror images, but their buses read up to 0.26 apart, because the square counting divides mirrored shapes differently. The per-layer currents still add up to the row's current at every cross-section checked. The layout script of commit d35865b (de-Q heads fed along their length, wider Metal2 on the collector buses) was drawn and checked here as well. Its de-Q heads and lower-row buses pass, and Metal1 of the upper-row buses is still 1.02 to 1.38 times its limit at the pads.

Antenna rules of the first layout
   The kit's antenna deck reported 12 markers on the released layout (Ant.b_TopMetal1, Ant.b_TopMetal2 and Ant.d_TopVia2, four each) at the enable inverter gates. With an antenna diode at each gate (a dpantenna in the enable block's NWell) the final layout has none, and the planted fault that leaves the diodes out brings the 12 markers back.

Branches 3.7 dB apart with the hybrids behind the common ground
   Once each stage's VSS pads returned to the port ground through their own link, the hybrids still sat on the macro's VSS, 2 pH (lground) away. The last collectors were then 3.7 dB apart at fast_cold and 1.7 dB at typ without the wire estimate (2.4 and 1.0 dB with it), against 1 dB allowed. With the links taken back to VSS the two branches agreed within 0.5 dB, so the common ground between the hybrids and the stages caused it: its voltage enters both branches in phase while their signals are in quadrature. The hybrids now return to the port ground in ``netlist/ba24.sp``, like the links, and the branches agree within 0.63 dB at every corner with the estimate. This costs about 0.9 dB of S21 at slow_hot.

Slow_hot gain below 18 dB after the redraw
   The first redraw widened the buses and pads to cut the wire resistance, and the added capacitance on every resonant node (40 to 81 fF on the collectors, base-collector coupling from 1.4 to 6.0 fF) took S21 at slow_hot to 16.95 dB without the wire estimate and 16.11 dB with it (layout b4d7720, released tanks, extracted core). The buses and pads were then trimmed to what the current density needs (1.6 and 1.2 um collector buses, a 2 um base bus, 4.5 um pads), and the mirror change lowered the stage current by about 2%. Moving the hybrids to the port ground (entry above) cost about 0.9 dB more. The tanks were retuned on the extracted core of layout 907eb1e with its estimate in place, by a coordinate search on S21 at slow_hot with one branch's K held at 1.08 or more (slow_hot and fast_cold), S11 and S22 at -11.5 dB or less, flatness at 1 dB or less and the branch balance at 0.85 dB or less. Each attempt reran the decks of one signoff run with new values:

   - Gain alone, hybrids on VSS: 17.36 dB, K 1.09, but the branches 3.1 dB apart. Rejected.
   - Gain with the balance bound, hybrids on VSS: the balance reached 1.08 dB only with S21 down at 15.9 dB. Rejected.
   - Gain with every bound, hybrids on the port ground: L_be1 0.484, L_bc1 0.934, L_ce1 0.459, L_be2 0.868, L_bc2 0.955 and L_ce2 0.428 nH give 17.78 dB with the estimate and 19.24 dB without it, one branch's K 1.135 at fast_cold and a balance of 0.47 dB or less. Kept.

   With these tanks, leaving out the resistance of one group of wires at a time gave 18.41 dB without the base wires (a1b, a2b), 17.92 dB without the straps, 17.90 dB without the collector wires and 17.80 dB or less for every other group, and 18.78 dB with no wire resistance at all. The tanks alone could not close the gap, and the base wires could not be widened without adding the capacitance that the first redraw showed.

Fifteen mirror outputs for the gain that the wiring costs
   Each branch's PMOS mirror now has fifteen output units instead of fourteen, so the stages run about 7% above their former current. On the final layout, with the same estimate in both decks, S21 at slow_hot rose from 19.81 to 20.34 dB (sp, extracted core), and with the estimate of the final layout itself it is 19.49 dB, with one branch's K of 1.22 at fast_cold (``signoff sim signoff/ba24.toml sp branch --corner slow_hot,fast_cold``). Supply power at typ rose to 35.0 mW, the bias settles in 909 ns at slow_hot, and the bias tracks were widened for their 1.5 mA (0.86 um now, entry "Wide-line spaces" below). The 19.5 dB budget and the 0.3 dB budget for the wiring are still missed (S21 at slow_hot is 19.49 dB with the estimate and 21.86 dB without it in ``doc/runs/wiring.txt``, so the whole estimate costs 2.37 dB there) and stay in ``signoff/pending``.

Collector peak with ENB low close to its limit
   With the retuned tanks and the estimate, the p1db_single bench at fast_cold and 1.32 V put the highest collector at 1.496 V with ENB low and 1.419 V with ENA low at -6 dBm out, with fourteen mirror outputs. With fifteen the ENB case gives 1.492 V (CI run), because the larger current drops more in the last stage's 20 ohm feed. The row holds, but the plan's 1.46 V budget is not met. The release gave 1.479 V for the same case.

Layout repairs of the drawn core
--------------------------------

The resistances below were computed on the drawn GDS with KLayout's ``klayout.pex`` resistance extractor on each net's shapes, with the kit's sheet and cut resistances from ``goodmatch/drawn.py``. The S21 figures come from ``signoff sim signoff/ba24.toml sp --corner slow_hot,typ --samples 0`` on the extracted core with the wire estimate of the layout before these repairs in both decks, so that they show only the capacitance that a change adds. The tanks were not retuned.

Input block and C_M fed through the far end of the base bus
   Each stage's input block and C_M joined the base bus at its far end through a Metal5 neck, one riser of 25 cuts on each of Via1 to Via4 and a Metal1 strip. From each plate to the nine units, each unit drawing its ninth of the current, the drawn net gave 2.78 ohm (input block) and 2.82 ohm (C_M) in the first stage and 2.37 and 2.82 ohm in the second. Both plates now land on a stack at the end of the base bus beside the last units: Metal2 down 15 um below the bus, Metal3 to Metal5 pillars clear of the strap plates, TopMetal1 for C_M's top plate and Metal1 only beside the bus. The base bus is 2.4 um of Metal1 and Metal2, and C_M sits 6 um further out to make room. The plates now reach the units through 0.39 and 0.37 ohm in the first stage and 0.33 and 0.37 ohm in the second.

Base and collector capacitance of the first repair
   The first repair reached 0.23 to 0.28 ohm from each plate, but it put Metal1 emitter wings with 44 more Via1 cuts beside each unit's base and collector wiring, a Metal2 emitter pad 0.21 um from the Metal2 base bus, and the landing's Metal1 over the substrate. The extraction gave each base 45 to 50 fF more (32 to 82 fF on a1b, mostly to the emitter strip) and each collector 18 fF more, and S21 fell from 19.49 to 17.06 dB at slow_hot and from 24.41 to 22.93 dB at typ. The wings are gone, the emitter pad stays between the cell's base and collector strips, the ground strip is slotted over the base bus (which now returns on the strap's Metal4), the landing keeps 1.5 um from the strip and 1 um from the strap plates, and Metal2 of the collector buses is widened only where their current needs it. The base nodes now carry 11 to 13 fF more than before the repairs and the collectors about 5 fF, and S21 is 18.91 dB at slow_hot and 24.17 dB at typ.

Landing too close to the input block
   The landing's TopMetal1 first sat 1.61 um from the second stage's input block top plate (TM1.b, 1.64 um). It now starts 2.2 um above that plate's MIM.

Emitter via stacks above the kit cell
   The kit's npn13G2 cell has its emitter terminal on Metal1. Its emitter window joins Metal1 directly in the kit's LVS rules (``connect(emwind_drw, metal1_con)``, ``libs.tech/klayout/tech/lvs/rule_decks/bjt_connections.lvs``, line 42) and in Magic's technology file (contact type nec between nemitter and metal1, ``libs.tech/magic/ihp-sg13g2.tech``, line 275), and the Metal2 pin (10/2) sits above the cell's eight Via1 cuts. The subcircuit joins its emitter pin straight to the VBIC device (``sg13g2_hbt_mod.lib``, line 48), whose re of 7.13 ohm times 4/Nx (line 98) is the device's own, so each stack is counted from the cell's Via1 cuts. Those eight cuts and the twelve Via2 cuts above them were 1.885 ohm a unit, 0.21 ohm a stage. Each stage and replica unit now has a Metal1 bridge between the cell's base and collector strips with 24 more Via1 cuts (32 in all) and a 4.92 x 1.9 um Metal2 pad with 40 Via2 cuts onto Metal3, 0.52 ohm a unit and 0.058 ohm a stage. With the 53 mohm strap and the 15 mohm link each stage returns through about 0.13 ohm.

Metal1 share of the collector buses
   A bus of Metal1 and Metal2 shares its current by conductance, so Metal1 carried 44% of it: 1.89 mA in 1.6 um of the upper bus (1.18 times its limit) and 1.51 mA in 1.2 um of the lower bus (1.26 times). Metal2 is now widened to 2.6 um over the upper bus and 2.24 um over the lower bus between the pad end and the first unit, and to 2.0 and 1.4 um up to the third unit column, where their currents are largest. Metal1 carries 0.88 and 0.85 of its limit there and at most 0.86 along the rest, and Metal2 at most 0.55. The density check from the drawn nets found Metal1 still over its limit between the pad and the first unit, which the entry "Collector Metal1 at the pad end" below repairs.

De-Q heads
   Each de-Q resistor (rppd 5.5 x 0.5 um, up to 0.88 mA) had two Via1 cuts at each end, 1.1 times the cut limit, and 0.3 um Metal1 heads fed over 0.8 um of their 5.46 um. The supply-side head now has a Metal1 and Metal2 plate beside it along its whole length with 33 Via1 cuts, and a 1 um Metal2 wire takes it to the supply node over 6 Via1 cuts (0.15 mA a cut). The collector-side riser covers the whole head.

Base wire on two layers in the wire estimate
   The base wire is now listed as Metal1 and Metal2 with its return on Metal4. The estimate then measured a1b 4.14 um wide over 34.3 um, because it still counts the unit stubs and the landing as bus, and gave 1.37 ohm and 13.4 pH against 2.32 ohm and 14.6 pH, with the microstrip cross-check at 8.69 against 7.39 pH (ratio 1.175). Its declared path ends where the landing's Metal1 ends, because the estimate refuses a path that leaves its layers. With this estimate S21 is 19.51 dB at slow_hot and 24.79 dB at typ, but one branch's K at fast_cold falls to 1.059 at 23.4 GHz, against 1.173 with the former estimate on the same layout and 1.219 on the layout before these repairs (``signoff sim signoff/ba24.toml branch --corner fast_cold --samples 0``, extracted core), because the base wires' resistance damped the branch. Neither figure carries the input block's and C_M's feed or the emitter stacks. The estimate from the drawn nets (section "Drawn core for tape-out", entry "Wire estimate of the drawn core") has since replaced the declared path, and the branch's K with it is given under "Emitter terminal on Metal2 in the first drawn-net estimate" below.

Plate feeds above the per-terminal bound
   ``python3 -m goodmatch.feeds build/core.gds`` solves each base net drawn in the GDS from each plate to the nine units, each unit fed an equal share. On the landing above it gave 0.527 ohm (input block) and 0.568 ohm (C_M) in the first stage and 0.473 and 0.567 ohm in the second, against the 0.3 ohm bound. The current left the landing's pillars on Metal2 at the bus's end and ran the whole bus on 2.4 um of Metal1 and Metal2, which took about 0.15 ohm, and the step from the pillars into the bus took about as much again. The change was held to 4 fF more on a base node and 2 fF on a collector, measured on ``signoff extract signoff/core.toml core`` (the capacitance to ground and to every other net of a1b, a2b, a1c and a2c against the extraction of the layout above). Every attempt is listed below, with the input block's and C_M's figures of each stage. Branch B gives the same figures.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Stage 1, ohm
        - Stage 2, ohm
        - a1b, a2b
        - a1c, a2c
      * - 1
        - Pillars up to the bus's top edge
        - 0.473, 0.495
        - 0.420, 0.495
        - not extracted
        - not extracted
      * - 2
        - Metal3 (2.4 um) on the bus from x = 20 um, joined to the pillars by a Metal3 neck as tall as the landing's joint, Metal4 under the first stage's Metal5 bridge, C_M's TopMetal1 as tall as C_M
        - 0.359, 0.375
        - 0.326, 0.375
        - +4.83, +3.10 fF
        - +0.13, +0.06 fF
      * - 3
        - Metal3 3.4 um wide along the whole bus from x = 7 um, the strip's hole 1 um from it, the strap's Metal4 left out 0.5 um round it
        - 0.283, 0.301
        - 0.250, 0.301
        - +6.20, +4.47 fF
        - +0.10, +0.04 fF
      * - 4
        - As 3, the landing's Metal2 only beside the bus, Metal4 left out 1 um round the bus, TopMetal1 from the landing to C_M 2.7 um either side of the bus
        - 0.296, 0.296
        - 0.262, 0.296
        - +4.30, +2.65 fF
        - +0.15, +0.09 fF
      * - 5
        - As 4, the strip's hole and the gap in Metal4 1.4 um from the bus's Metal3, that TopMetal1 1.3 um short of C_M
        - 0.296, 0.293
        - 0.262, 0.294
        - +2.70, +1.04 fF
        - +0.06, +0.00 fF
      * - 6
        - As 5, collector buses without Metal1 between the pad and the first unit (entry below)
        - 0.296, 0.293
        - 0.262, 0.294
        - +2.68, +1.02 fF
        - -1.00, -1.07 fF

   Attempt 6 is the layout now. With it, ``signoff sim signoff/ba24.toml sp branch --corner slow_hot,fast_cold --samples 0 -j 2`` (extracted core, wire estimate of this layout) gives a whole S21 of 19.77 dB at slow_hot and one branch's K of 1.137 at 23.3 GHz at fast_cold. The layout before these attempts was not simulated in the same run. The bus's Metal3 faces the strap's Metal5 across the gap in Metal4, as the bus's Metal2 faced Metal4 before, and most of the base's added capacitance is to its emitter. a1b gains about 1.7 fF more than a2b, mostly from the Metal4 under the first stage's bridge, which the second stage does not have. That Metal4 is needed for the first stage's input block (0.304 ohm without it). Tried and dropped, on the resistance alone: C_M 2 um or 3.5 um nearer the landing (C_M 0.392 and 0.410 ohm, because the landing gets narrower), the strap plates ending 1 to 3 um earlier so that the pillars start nearer the units (no gain once the neck had Metal3), Metal3 on the bus not joined to the pillars' Metal3 (0.445 and 0.467 ohm), Metal4 under only the last 2 to 4 um of the bridge (0.301 to 0.307 ohm on the input block), a bridge down to the input block's lower edge (0.323 ohm), and pillars 0.5 um above the bus's Metal2 (worse, because their Via2 cuts there have no Metal2 under them). Note that a TopMetal1 box or strip that covers C_M's own TopMetal1 raised C_M's figure by 6 to 11 mohm, so the added TopMetal1 stops short of it.

   The first drawings of attempts 3 to 5 failed DRC. The bus's Via2 field overlapped the neck's field on another grid (V2.a, M3.c1), the middle strap plate was split into pieces too narrow for their TopVia1 and TopVia2 fields (TV1, TV2 and TM2 rules), the added TopMetal1 stood 1.14 um from C_M's TopMetal1 (TM1.b), and the plane kept a sliver under the gap in Metal4 that took Via3 cuts (M4.c1). The strap plate now leaves Metal4, its Via4 cuts and the plane out of one slot box, and ``signoff run signoff/core.toml --only drc`` passes.

Collector Metal1 at the pad end
   The density check from the drawn nets found 35 pieces over the kit's limit on the layout above (and 36 with the terminal currents of the new wire estimate), all Metal1 of the collector buses between the pad and the first unit: up to 2.25 mA in 1.6 um (1.41 times) on the second stage's upper bus and 1.22 mA in 1.2 um on the lower buses. The pad's stack feeds Metal1 directly, so Metal1 took its share by conductance there. Metal1 now starts at x = 9 um, and Metal2 (2.6 um upper, 2.24 um lower) carries the stage's current from the pad. ``make drawn-checks`` then passes, the largest at 0.90 of the limit (1.4 um of Metal2 on the first stage's lower bus). The planted narrowing of the lower bus's Metal2 (``tests/faults/lower_bus_metal2.patch``) now also draws that bus's Metal1 on to the collector link, because without Metal1 at the pad end its lower row was cut off from the pad, and the check could not solve the net.

Emitter terminal on Metal2 in the first drawn-net estimate
   The first estimate from the drawn nets took each unit's emitter terminal at the kit cell's Metal2 pin, so it left out the cell's own Via1 cuts, which the kit's LVS rules place in the wiring (entry "Emitter via stacks above the kit cell"). The terminal is now the cell's Metal1 under that pin, and each stage's strap entry rose by about 32 mohm, to 110 to 116 mohm at DC on the layout now. With it and the landing of attempt 6, ``signoff sim signoff/ba24.toml sp branch noise balance`` on the extracted core gives the figures of the CI run that the README names.

Bound of the per-terminal check
   The per-terminal bound of 0.3 ohm was first set as a tenth of T1's figure. A run on a copy of the netlists with a resistor in series with every input block and C_M of the four stages (``signoff sim signoff/ba24.toml sp --schematic --corner slow_hot,typ --samples 0``, one run for each value) gave a whole S21 at slow_hot of 19.002, 18.952, 18.902 and 18.802 dB for 0.001, 0.3, 0.6 and 1.2 ohm, and 21.465, 21.412, 21.359 and 21.254 dB at typ. So 0.3 ohm at every plate leaves about 0.05 dB of S21 out of the benches, and the bound stays at 0.3 ohm.

Cross-check on a plate
   The estimate's cross-check takes the longest straight run of a wire. On the base net with its landing, that was a 6 um piece of the landing whose width from the squares of the resistance network reached the 60 um ceiling, so the microstrip formula was applied to a plate. Pieces at that ceiling are now left out of the cross-check, which then takes a 3.4 um run of the base bus's Metal3 (ratio 0.72, short enough for the end effects to count).

Mirror-image spread of the square counting
   The two branches are drawn as mirror images, but the square-counting extractor divides mirrored shapes differently. The density check reads their buses up to 0.26 apart in ratio on the layout before the repairs, and the wire estimate gives a2e and b2e 3.19 and 3.15 pH. The figures of both branches are printed, and the checks judge each on its own.

One-branch transient stopped on the repaired layout
   In the first CI run of the repaired layout, the p1db_single transient with ENA low at fast_cold and with ENB low at typ, both at 1.32 V, stopped with 'timestep too small' at the supply lead about 1 ns into the run, before the first input step, so rows ``vc_peak_ena_low`` and ``vc_peak_enb_low`` had no value there. The same deck had run on the layout before the landing's last change. The deck now integrates with Gear's method, as the enable and bias decks do, and all eight runs complete. At the corners where both methods ran, the collector peak at -6 dBm output moved by 3.4 mV or less and the output level at which a collector reaches 1.5 V by 0.11 dB or less (CI runs of commits 1d9ec56 and 8d6e2d2).

Supply-step transient stopped on the spaced layout
   In the first CI run of the layout with the wide-line spaces, the supply_step transient stopped with 'timestep too small' at the branch-B replica npn. It stopped at the first time step at slow_hot and 1.32 V, and at the 2 ns edge of the step back at fast_cold, so rows ``supply_step_current`` and ``supply_step_collector`` had no value there. The deck now shunts every node to ground with 1 Tohm (``rshunt=1e12``), and all eight runs complete. Where the deck without the shunt also ran, on that run's extracted netlists, the figures agree to five digits (0.559357 against 0.559356 at typ, for example).

Wide-line spaces
   The kit asks 0.22 um beside a Metal1 line wider than 0.3 um (M1.e) and 0.24 um beside a Metal2 to Metal5 line wider than 0.39 um (Mn.e), wherever the two run side by side for more than 1 um. The kit's KLayout deck, which the sign-off DRC runs, reported no marker, yet 198 pairs on the core broke these rules. Each wide unit's Metal1 emitter bridge and its Metal2 and Metal3 pad stood 0.20 and 0.21 um from the unit's 0.4 um ring contacts. The pad's top edge stood 0.21 um from the ring rail above the upper row. The base bus's Metal2 stood 0.21 um from the lower-row collector link, the second stage's Metal4 and Metal5 bridge 0.21 um from the strap plate, and the two 0.88 um bias tracks of each npn group row 0.22 um apart. The cause was that the layout script spaced every line at the plain minimum, whatever its width. Now the bridge is 4.96 um wide and the pad 4.92 x 1.895 um, with the same 32 Via1 and 40 Via2 cuts. The base bus and the bridge keep 0.24 um, and the bias tracks are 0.86 um wide, 1.72 mA at the kit's limit. The wire estimate moved by 0.4 mohm at most, and the density check still passes. ``python3 -m goodmatch.spacing`` measures M1.e, M1.f, Mn.e and Mn.f on every metal up to Metal5 in ``make drawn-checks``.

Behavioural model
-----------------

Branch ground counted twice
   The first fit took each branch's Y-parameters from block runs with the benches' 2 pH common ground (``lground``) between the core's VSS and the port ground, as the branch bench has it. The model's top level then put the same 2 pH under the hybrids and both branches again, so the branches saw it twice. The block runs now tie the core's VSS to the port ground (``lground`` of 0), and the common ground enters once, in the model's top level, where it is also shared with the hybrids as on the transistors. Taking the ground out of the model's top level instead made the error worse, because the hybrids' shunt capacitors then lose their return path's inductance.

   Every attempt on row ``model_s21`` is listed below. Attempts 1 and 2 ran ``python3 -m goodmatch.model bench`` by hand on the corner header and extracted cells of ``signoff sim signoff/ba24.toml branch --corner typ``. Attempt 3 is ``signoff sim signoff/ba24.toml model --corner CORNER --samples 0`` on the extracted core.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - typ
        - slow_hot
        - slow_cold
        - fast_cold
      * - 1
        - Block runs with the 2 pH common ground, model top level with it too
        - 0.175 dB
        - not run
        - not run
        - not run
      * - 2
        - As 1, with the model's top level on a common ground of 0
        - 0.61 dB
        - not run
        - not run
        - not run
      * - 3
        - Block runs from the core's VSS, model top level with the 2 pH common ground
        - 0.047 dB
        - 0.017 dB
        - 0.025 dB
        - 0.041 dB

Planted faults
--------------

Tank slips that row s21 misses or the model refuses
   The circuit fault that the model's block runs must see was first planned as a transposed L_ce2 (0.958 nH for 0.598 nH), which row s21 did not catch: S21 at slow_hot fell only from 19.80 to 19.44 dB on the extracted core (``signoff sim signoff/ba24.toml sp --corner slow_hot`` on a patched copy). A transposed L_ce1 (0.461 nH for 0.641 nH) gave 19.77 dB. Both collector nodes are loaded hard, the last one by the 50-ohm port through its DC block and the interstage one by the second stage's input, so their tanks are broad. L_be1 written as 0.514 or 0.541 nH for 0.415 nH gave 19.77 and 19.73 dB (transistors, in the model bench). L_be1 written as 0.145 nH gave 13.79 dB, but then the input admittance of each branch falls across the band, the fit finds a negative tank C and L, and the model bench stops with an error (``signoff sim signoff/ba24.toml model --corner typ`` on the patched copy), so that slip would move no figure of the model.

   The planted fault (``transposed_feedback_tank``) writes L_bc1 as 2.1 nH for 1.2 nH. In the model bench at slow_hot on the patched copy, the transistors' S21 falls to 17.75 dB and the model's to 17.74 dB (from 19.78 dB), so row s21 fails while the model still follows the transistors within 0.01 dB. Note that the gain is tolerant of the collector and input inductors' spread for the same reason.

Drawn ground
------------

The estimate below is the released design's hand calculation, which stood in the benches as ``lreturn`` until the wire estimate of the redrawn core replaced it (section "Drawn core for tape-out"). It is kept for its method. The estimate is a hand calculation from the drawn geometry of ``layout/core.py``. Neither the capacitance-only extraction nor any field solver sees it. The partial self-inductance of a flat bar is L = 0.2 pH/um x l x [ln(2l/(w + t)) + 0.5 + 0.2235 (w + t)/l], and the mutual inductance of two parallel bars at distance d is M = 0.2 pH/um x l x [ln(2l/d) - 1 + d/l], with Metal3 t = 0.49 um.

Each stage's nine units sit in two rows about a shared base bus, five above and four below, at a pitch of 5.8 um. Each row's current uses about half of the 23.1 um plane strip (w = 11.5 um) over l = 33 um, which gives 15.1 pH, or 0.457 pH/um. Weighted by the equal emitter currents along the row, the path is 14.7 um for the five-unit row and 12.8 um for the four-unit row, so 6.7 and 5.9 pH. The two rows run 11.5 um apart with M = 0.22 pH/um, about 3.0 pH over the weighted length, so both rows in parallel give (6.3 + 3.0)/2 = 4.7 pH.

.. list-table::
   :header-rows: 1

   * - Part of the path
     - Estimate
   * - Plane strip, both rows with their mutual term
     - 4.7 pH
   * - Entry into the two pads between the riser holes
     - 0.3 pH
   * - Two pad stacks, Metal3 to TopMetal2, 7.7 um tall, 4.5 x 3.25 um, in parallel with their mutual term
     - 1.7 pH
   * - Emitter via stacks, twelve Via2 cuts a unit, nine units in parallel
     - below 0.05 pH
   * - Emitters to the stage's own pads
     - about 7 pH

No part of this path is shared between stages on the core. Whatever joins the pads to the port ground comes on top and is the benches' common ``lground`` (2 pH). A single-row stage gave about 13 pH, which is why each stage is drawn in two rows.

The replica emitters of a branch return over their own 18 um TopMetal2 strap to the end of the last stage's emitter rows, so their reference is that stage's strap. The DC drops (Metal3 88 mohm/sq, TopMetal2 11 mohm/sq) put the replica emitters about 0.56 mV above the stage emitters' mean, so the stage runs about 2% above the 9 to 2 ratio of the replica current at 27 C (2.8% at -40 C). Returned through the centre plane instead, the offset would be about 4.6 mV, or 18%.

Long records
------------

IM3 slope on the extracted core
   The transistor two-tone bench at typ gave IM3 of -86.4, -66.5, -53.7 and -40.4 dBm at -45, -40, -35 and -30 dBm a tone, so IM3 rose 3.99, 2.55 and 2.67 dB per dB between neighbouring levels instead of 3. The records require 3 dB per dB within 0.3 dB where the intercept is read. Below -35 dBm a tone the products lie within 10 to 20 dB of a skirt of spurious energy around the tones that does not grow with the input, and reading the simulator's own time points instead of a linearized record did not change it. The transistor intercept is read at -35 dBm a tone (IIP3 -13.14 dBm), where the skirt is more than 30 dB down, and ``make iip3`` records the slope check as failed. The model's IM3 rises 2.91 to 2.98 dB per dB at -40 dBm a tone at every corner and agrees with the transistors within 0.1 dB at -30 dBm a tone. The same deck with 30 ns of settling before the window instead of 5 ns, run once with ngspice outside the records, gave IM3 of -66.8 dBm at -40 dBm a tone and the same skirt, so the skirt is not a start-up transient. A tighter ``reltol`` than the default is untried.
