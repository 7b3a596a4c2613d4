ba24 datasheet
==============

ba24 is a 24.125 GHz balanced gain block for the receiver of an FMCW radar sensor on IHP SG13G2. You place it after the LNA, where it drives a passive mixer. An input lumped 90-degree branch-line hybrid splits the signal into two identical branches of two common-emitter npn13G2 stages, and an output hybrid recombines them. The reflections of the two branches cancel at RFIN and RFOUT and are absorbed in the rppd 50-ohm terminations of the hybrids' isolated ports, so both ports stay matched to 50 ohm while each branch is tuned for gain and stability. An HBT current mirror, set by emitter-area ratios from a 100 uA reference, biases each branch, and ENA and ENB switch the branches without a switch in the current path.

Every stage uses pi-type parallel resonance. L_be, L_bc and L_ce resonate the base, feedback and collector capacitances at 24.125 GHz, and a cap_cmim Miller capacitor C_M across base and collector keeps L_bc within 1.2 nH. The inductors are lumped models with a Q of 12 and the hybrids are schematic blocks, both off the drawn core. The core contains both branches' transistors, C_M and the DC blocks, the decoupling, the bias and de-Q resistors, the mirror and the enables' antenna diodes. The extraction of the core gives capacitance only, so every testbench adds the series resistance and inductance of the core's wires and ground straps, estimated from the drawn geometry (``benches/wiring.inc``).

.. code-block:: text

                  +-----------+  AIN  +-----------------+  AOUT  +------------+
    RFIN  ------->| hybrid    |------>| branch A, 2 CE  |------->| hybrid     |-------> RFOUT
    (50 ohm)      | (split)   |  BIN  +-----------------+  BOUT  | (combine)  |  (50 ohm)
                  |           |------>| branch B, 2 CE  |------->|            |
                  +-----+-----+       +--------+--------+        +-----+------+
                        |               bias A | bias B                |
                    rppd 50 ohm          +-----+-----+             rppd 50 ohm
                                         |  mirror   |<---- IREF 100 uA, ENA, ENB
                                         +-----------+

.. figure:: datasheet/core_layout.png
   :width: 100%

   The drawn core, 435.1 x 405.0 um (0.176 mm2). The mirror, with its PMOS arrays, npn group, enable logic and replica resistors, takes 67% of the area. The branch columns at the sides hold the stages, their capacitors and the pads for the off-core inductors.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Pin
     - Kind
     - Description
   * - RFIN
     - RF input
     - 50 ohm. The pin sits at 0 V DC through the input hybrid's termination, so the driver must be AC coupled.
   * - RFOUT
     - RF output
     - 50 ohm. The pin sits at 0 V DC through the output hybrid's termination.
   * - VCC
     - supply
     - 1.2 V nominal
   * - VSS
     - ground
     - Each stage's emitters return through their own strap to their own two VSS pads, which must reach the port ground through their own link (see Integration). The mirror, decoupling and logic return to the macro's other VSS pads.
   * - IREF
     - bias input
     - 100 uA into the macro
   * - ENA, ENB
     - digital inputs
     - Branch enables, active high, static 1.2 V CMOS levels. Each pin has an antenna diode to VCC, so it must not be driven above VCC.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Range
   * - Supply, VCC
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - -40 to 85 C
   * - Reference current, IREF
     - 100 uA into the pin, which stays at least 0.2 V below VCC
   * - Enables
     - 1.2 V CMOS levels, held static
   * - Source and load
     - 50 ohm, AC coupled
   * - Band
     - 24.0 to 24.25 GHz

The corners that every figure below is given at are typ (tt, typical passives and HBT, 1.2 V, 27 C), slow_hot (ss and wcs, 1.08 V, 85 C), slow_cold (ss and wcs, 1.08 V, -40 C) and fast_cold (ff and bcs, 1.32 V, -40 C).

Integration
-----------

Every figure of this datasheet was simulated with the supply lead and the ground below. You must keep your own package and routing within these limits, or simulate ba24 again with your own.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Item
     - Limit
     - Where it comes from
   * - Supply lead
     - 0.3 nH and 0.2 ohm, as in every RF testbench
     - the testbenches' ``supply.inc``
   * - Common ground, macro VSS to the port ground
     - 6 pH or less keeps K above 1 from 0.1 to 60 GHz at every corner (8 pH gives 0.79 at 20.6 GHz at fast_cold). One branch alone between 50-ohm ports holds it from 0 to 4 pH. The testbenches use 2 pH.
     - ``make ground`` on the extracted core
   * - Each stage's ground link, its two VSS pads to the port ground
     - 3 pH and 15 mohm a stage, as in every RF testbench. With the drawn strap and the units' emitter stacks (110 to 116 mohm at DC) each stage returns through 0.125 to 0.131 ohm at DC.
     - the testbenches' ``integration.inc``, an assumption of the design
   * - Largest input level
     - -29.5 dBm at RFIN keeps every collector at or below 1.5 V at 1.32 V, at every corner and with either branch off. The limit is -28.2 dBm with ENB low, -27.5 dBm with ENA low and -28.1 dBm with both branches on, all at fast_cold
     - the p1db testbenches' ``vc_limit_dbm`` less their small-signal gain, at fast_cold
   * - Supply steps
     - A 100 mV step of VCC with a 1 ns edge moves the stage currents by up to 61% for 8 to 25 ns (within 1% after about 150 ns), with the collectors at or below 1.476 V at -29.5 dBm input. A 100 ns edge moved them by 10% at fast_cold on the schematic of the design before the wire lists came from the drawing (not run again)
     - the supply_step testbench at every corner (the 100 ns edge on the schematic)

Return the hybrids' shunt capacitors and terminations to the port ground, beside the stages' links. In the testbenches both return there, and the macro's VSS reaches it through the common ground. With the hybrids on the macro's VSS instead, 2 pH of common ground puts the two branches 3.7 dB apart at fast_cold. The common-ground limit above and the core-ground figures below were found with ``make ground`` on the released core, before the redraw and the wire estimate, and were not run again: with the core's ground apart from the hybrids' and ports' ground, K stayed above 1 from 0.1 to 150 GHz at every corner up to 15 pH. Each stage's strap from its emitters to its VSS pads is part of the wire estimate in every testbench (7.0 pH and 53 mohm).

ENA and ENB are static. When one is low, that branch's mirror gate is pulled to VCC and its replica to VSS, so its stages carry no current, and the other branch carries on at the same current. The bias settles to within 1% in 761 to 873 ns after power-up and in 813 to 909 ns after an enable returns high (enable testbench, every corner), so you should allow 1 us before you rely on the gain. With IREF open, each bias node is held at VSS (3 mV or less) and the stages carry only leakage (56 pA or less). Keep supply steps slow, as Integration gives. With one branch off, the other still passes the signal through the hybrids, with less gain, less output swing and a poorer match at both ports. With ENB low the collector peak at -6 dBm output comes closest to the 1.5 V limit (see Results), because the output hybrid gives up about 3 dB of amplitude balance from RFOUT for its isolation, so branch A alone must swing harder for the same output.

The collectors sit near VCC. At 1.32 V a collector can swing only about 0.18 V before it reaches the specification's 1.5 V, which stays under the 1.6 V vce_max of the kit's npn13G2 model card. This swing, not compression, sets the largest input level above.

Results
-------

Extracted core at every corner
..............................

Every figure in the table below comes from the extracted core (Magic's capacitance extraction of the drawn core) with the wire estimate, each stage's ground link, the lumped inductors, the schematic hybrids and the supply lead. They were made by ``make datasheet`` at revision 9a4c269, which ran ``signoff sim signoff/ba24.toml sp branch noise noise_band p1db power --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 4 --out build/signoff/datasheet``, and they are read from that run's printed figures. The same decks at the same corners in the CI run give the same figures. Each corner runs at its own supply and temperature, except the rows marked 1.32 V, which the p1db testbench runs again at 1.32 V for the collector limit. The specification column gives the specification's limit, and a dash marks a figure that has none.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12

   * - Figure
     - Specification
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Supply
     - 1.08 to 1.32 V
     - 1.2 V
     - 1.08 V
     - 1.08 V
     - 1.32 V
   * - S21 at 24.125 GHz (dB)
     - 18 or more
     - 24.99
     - 19.75
     - 23.63
     - 29.38
   * - S21 flatness, 24.0 to 24.25 GHz (dB)
     - 1.5 or less
     - 0.02
     - 0.34
     - 0.30
     - 0.36
   * - S11, worst across 24.0 to 24.25 GHz (dB)
     - -10 or less
     - -14.4
     - -21.0
     - -18.6
     - -13.9
   * - S22, worst across 24.0 to 24.25 GHz (dB)
     - -10 or less
     - -12.7
     - -14.2
     - -13.8
     - -12.8
   * - Rollett K, least from 0.1 to 60 GHz, whole amplifier
     - above 1
     - 4.75 at 21.9 GHz
     - 7.45 at 20.5 GHz
     - 5.33 at 21.1 GHz
     - 2.86 at 23.6 GHz
   * - B1, least from 0.1 to 60 GHz, whole amplifier (at 60 GHz)
     - above 0
     - 0.061
     - 0.050
     - 0.050
     - 0.077
   * - Rollett K, least from 0.1 to 60 GHz, one branch
     - above 1
     - 1.55 at 21.5 GHz
     - 2.21 at 20.0 GHz
     - 1.77 at 20.6 GHz
     - 1.13 at 23.3 GHz
   * - B1, least from 0.1 to 60 GHz, one branch (at 0.1 GHz)
     - above 0
     - 0.0025
     - 0.0033
     - 0.0031
     - 0.0017
   * - S21 of one branch between 50-ohm ports at 24.125 GHz (dB)
     - \-
     - 28.16
     - 23.44
     - 27.12
     - 32.67
   * - Noise figure at 24.125 GHz (dB)
     - 8 or less
     - 5.02
     - 6.28
     - 4.72
     - 3.78
   * - Noise figure, worst across 24.0 to 24.25 GHz (dB)
     - \-
     - 5.03
     - 6.29
     - 4.72
     - 3.78
   * - Small-signal gain of the transient sweep (dB)
     - \-
     - 24.97
     - 19.67
     - 23.55
     - 29.41
   * - Output P1dB at 24.125 GHz (dBm)
     - -6 or more at typ
     - +1.95
     - +0.01
     - +0.48
     - +3.50
   * - Input P1dB at 24.125 GHz (dBm)
     - \-
     - -22.0
     - -18.7
     - -22.1
     - -24.9
   * - Output P1dB at 24.125 GHz, 1.32 V (dBm)
     - \-
     - +2.23
     - +0.70
     - +1.18
     - +3.50
   * - Collector peak at -6 dBm output, 1.32 V (V)
     - 1.5 or less
     - 1.308
     - 1.310
     - 1.308
     - 1.310
   * - Output level at which a collector first reaches 1.5 V, 1.32 V (dBm)
     - \-
     - +1.5
     - +1.0
     - +1.0
     - +1.4
   * - Supply power, both branches on (mW)
     - 40 or less at typ
     - 35.0
     - 30.1
     - 29.3
     - 40.2
   * - Stage currents in L_ce, first and last stage of each branch (mA)
     - \-
     - 5.78, 6.45
     - 5.50, 6.14
     - 5.44, 5.99
     - 6.07, 6.74
   * - Stage emitter current over replica current, first and last stage
     - \-
     - 4.62, 4.58
     - 4.55, 4.52
     - 4.53, 4.49
     - 4.77, 4.70
   * - Replica current of each branch (mA)
     - \-
     - 1.413
     - 1.366
     - 1.338
     - 1.436
   * - IREF pin below VCC (V)
     - \-
     - 0.449
     - 0.385
     - 0.251
     - 0.502

The supply power is specified at typical only. At fast_cold and 1.32 V it is 40.2 mW.

The whole amplifier's least B1 falls at 60 GHz, the end of the span, at every corner, and its least K near 20 to 24 GHz. One branch's least B1 falls at 0.1 GHz, where its coupling capacitors leave both ports nearly open and lossless.

Mismatch, enables, bias and balance
...................................

The following figures come from the run ``signoff run signoff/ba24.toml`` that ``make check`` made on a fresh clone of the design, on the same extracted core with the wire estimate, each the worst over the corners or samples that its row names. The figures above agree with that run where both give one.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Figure
     - Limit
     - Worst
     - Where
   * - S11, 24.0 to 24.25 GHz, 30 mismatch samples (dB)
     - -10 or less
     - -13.5
     - typ, sample 26
   * - S22, 24.0 to 24.25 GHz, 30 mismatch samples (dB)
     - -10 or less
     - -12.3
     - typ, sample 22
   * - Rollett K of one branch, 30 mismatch samples
     - above 1
     - 1.057
     - fast_cold, sample 6
   * - Last-collector amplitudes of the two branches at 24.125 GHz (dB)
     - within 1
     - 0.48
     - typ
   * - Collector peak at -6 dBm output, 1.32 V, ENA low (V)
     - 1.5 or less
     - 1.414
     - fast_cold
   * - Collector peak at -6 dBm output, 1.32 V, ENB low (V)
     - 1.5 or less
     - 1.493
     - fast_cold
   * - Branch current with its enable low, share of its on current
     - 0.01 or less
     - 7.6e-9
     - slow_hot
   * - Other branch's current while one enable is low, share
     - 0.97 to 1.03
     - 1.001
     - slow_cold
   * - Branch current after its enable returns, share
     - 0.99 to 1.01
     - 1.000
     - every corner
   * - Mirror gate below VCC with its enable low (mV)
     - 50 or less
     - 14.4
     - slow_hot
   * - Bias settled to 1% after power-up (ns)
     - 1000 or less
     - 873
     - slow_hot
   * - Bias settled to 1% after an enable returns high (ns)
     - 1000 or less
     - 909
     - slow_hot
   * - Stage current excursion after a 100 mV, 1 ns VCC step, at -29.5 dBm input
     - within 10% of settled
     - 61%, not met
     - fast_cold
   * - Collector peak while VCC steps from 1.32 to 1.22 V and back, at -29.5 dBm input (V)
     - 1.5 or less
     - 1.476
     - fast_cold
   * - Stage current with IREF open (uA)
     - 1 or less
     - 5.6e-5
     - slow_hot
   * - Base-bias node with IREF open (mV)
     - 20 or less
     - 3.0
     - slow_hot

In 30 mismatch samples at slow_hot (``make mismatch``, ``doc/runs/mismatch_slow_hot.txt``, on this layout), S21 at 24.125 GHz lies between 18.60 dB (sample 14) and 20.84 dB, with a mean of 19.74 dB and a sigma of 0.57 dB.

Behavioural model
.................

The Verilog-A model (``model/branch.va``, user guide ``doc/model.rst``) is fitted at each corner from block runs on the extracted core and joined through the schematic hybrids. The model bench (``model``) compares its S21 at 24.125 GHz with that of the transistors at every corner. The figures below come from the model bench at each corner in the run ``signoff run signoff/ba24.toml`` that ``.ci/run`` made on a fresh clone of this design, with the model fitted to the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12

   * - Figure
     - Specification
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - S21 of the model at 24.125 GHz (dB)
     - \-
     - 24.53
     - 19.67
     - 23.44
     - 28.64
   * - S21 of the transistors in the same run (dB)
     - \-
     - 24.99
     - 19.75
     - 23.63
     - 29.38
   * - Model against transistors (dB)
     - 1 or less
     - 0.46
     - 0.076
     - 0.19
     - 0.74
   * - Gain drop with one branch off, the worse enable, model (dB)
     - 7 or less at typ, stretch
     - 6.43
     - 6.26
     - 6.16
     - 6.64

The long records were recorded on the released core, before the redraw and the wire estimate, and were not run again. They run the model at every corner, with one transistor run at typ beside each (``make compression``, ``make iip3`` and ``make single-branch``, recorded in ``doc/runs/`` and tabled in ``doc/records.rst``). Their main figures at 24.125 GHz:

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 16

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Transistors, typ
   * - Output P1dB, model (dBm)
     - +2.35
     - +0.41
     - +0.66
     - +3.99
     - +2.26
   * - IIP3, model read at -40 dBm a tone (dBm)
     - -12.69
     - -9.28
     - -12.79
     - -16.19
     - -13.14
   * - OIP3 (dBm)
     - +12.34
     - +10.39
     - +10.62
     - +13.99
     - +11.84
   * - S21 with ENA low (dB)
     - 19.57
     - 13.55
     - 17.29
     - 25.36
     - 19.59
   * - S21 with ENB low (dB)
     - 19.16
     - 14.26
     - 18.07
     - 24.07
     - 19.13
   * - Output P1dB with ENA low (dBm)
     - -2.72
     - -5.22
     - -4.93
     - -0.85
     - -2.79
   * - Output P1dB with ENB low (dBm)
     - -4.64
     - -5.77
     - -5.57
     - -3.56
     - -4.56 (see below)

With either enable low, S11 and S22 are not held to the specification's -10 dB. The disabled branch's reflection no longer cancels at the ports, and on the extracted core the match fails -10 dB at fast_cold (the transistor sp runs with each enable low in the model bench). The model reads this match better than the transistors do. In the last ``make single-branch`` the transistor P1dB run with ENB low at typ stopped with 'timestep too small' at the sweep's last point (-10 dBm input), so its figure above comes from the earlier run of the same case (revision 1ffd431, a deck with the sweep from -50 dBm that has since been folded into ``p1db_single``). The transistor IIP3 is read at -35 dBm a tone, where its third-order product rises only 2.67 dB per dB, so ``make iip3`` records that reading as failing its slope check. At -30 dBm a tone the model and the transistors agree on IIP3 within 0.1 dB (-12.45 and -12.46 dBm). The model's compression is a tanh limit fitted to branch A's drive sweep and used for both branches, and its AM-to-PM conversion is not modelled. Use the model for gain and compression at 24.0 to 24.25 GHz, where it is fitted, and not for the port match or stability.

Design choices
--------------

Device and current density
   The specification asks for npn13G2 stages. Every stage is nine separate unit instances of the kit's fixed one-emitter npn13G2 cell, which passes the kit's DRC as drawn. The kit draws one area factor with a sigma of 10% for each npn13G2 instance whatever its emitter count, so unit instances average the mismatch down, and the schematic holds the same unit instances as the layout. Each unit runs at about 0.7 mA. At 1.06 mA per emitter the device's collector sat higher than the replica's and self-heated, and the linear model gave about 2.3 dB more gain at 0.7 mA per emitter for the same total current. Results gives the stage currents at each corner.

Two stages per branch
   Two stages a branch are the baseline, because each stage loses about 1.5 dB at slow_hot, and a third stage would be added only if two could not meet the gain. Two stages meet the specification's 18 dB at slow_hot after extraction, with the margin that Results gives.

Miller capacitor C_M
   C_M is a 17.9 fF cap_cmim from base to collector. It enlarges Cbc so that L_bc resonates it with 1.2 nH or less. It was cut from 26.8 fF once the nine units brought more Cbc of their own, because the Miller image of C_M + Cbc at the next base sets the interstage node's loaded Q.

DC blocks
   The first stage's input block is 0.3 pF, which keeps one branch's K above 1 from 10 to 14 GHz. The interstage block is 2.0 pF, because 1 pF let K fall below 1 near 9 GHz and a sweep of every core part showed it as the lever on the negative output conductance below the band. The block in series with L_bc is 1.0 pF, well above five times C_M + Cbc, because a 0.4 pF block lowered K to 0.87 at fast_cold. The output block is 1.0 pF.

Damping and de-Q
   Series rppd resistors of 10 to 30 ohm sit in front of every base-bias and supply decoupling capacitor, because without them the tanks' returns left one branch potentially unstable below the band. A 35 ohm de-Q rppd on the interstage node holds its loaded Q near 3 (3.06 to 3.57 on the released core, the last record of the stage testbench). Each stage's supply node has its own 2 pF decoupling with 30 ohm of damping and an rppd feed from VCC (10 ohm for the first stage, 20 ohm for the last), so no RF loop closes through the supply lead. The last stage's 20 ohm feed drops 0.13 V, which keeps its collector peak below 1.5 V at 1.32 V.

Bias
   IREF feeds a reference of four npn13G2 units at 25 uA each, which hold the IREF pin at least 0.2 V below VCC at slow_cold. Each branch copies it with four npn13G2 mirror units into a PMOS diode, and a 1:15 PMOS mirror (each unit 768 um wide and 1.5 um long, two fingers) feeds a replica of two npn13G2 units at about 0.7 mA each. The length holds the replica current within 4.8% from 1.08 to 1.32 V while the mirror gate charges in time for the 1 us settling, and the width keeps the PMOS near its saturation floor, with 52.6 mV of margin above saturation at slow_cold (bias testbench on the schematic). A 40 kohm rppd from each bias node to VSS takes about 20 uA, so the bias nodes are held at VSS when IREF is open. The replica's voltage reaches each stage's base-bias node through 894 ohm of rppd (two equal segments), and the replica's own base path is nine of the same segments, 4.02 kohm, so the stage of nine units runs at 4.5 times the replica current with matched base-current drops (4.49 to 4.77 times in the testbenches, most at fast_cold, where the stages' collectors sit near VCC and the Early effect adds to their current). The replica units have the same emitter via stack as a stage unit. The reference, mirror and replica units sit in one common-centroid group with dummies. The fifteenth output of each branch was added to buy back the gain that the drawn wiring costs.

Enables
   A low enable pulls its branch's mirror gate to VCC through a PMOS and its replica node to VSS through an NMOS. Neither switch is in the current path when the branch is on, because a series switch and the PMOS mirror together do not fit the 0.13 V left at 1.08 V and slow_cold. Each enable pin has a dpantenna to VCC at its inverter gate for the kit's antenna rules. The kit's model of the dantenna alternative has a transit time of 0.7 us, which stalled the transients.

Wiring
   The stage straps are plates of Metal4 to TopMetal2 over each stage's units, and each pad is stacked over as much area as its place allows. Each unit's emitter rises from the kit cell's Metal1, where the kit's LVS rules put the emitter terminal, through a Metal1 bridge with 32 Via1 cuts and a Metal2 pad with 40 Via2 cuts, so each stage's strap with its stacks is 110 to 116 mohm at DC. The base and collector wires stay narrow (a 2.4 um base bus of Metal1 and Metal2 with 3.4 um of Metal3 along it, and collector buses of 1.6 and 1.2 um Metal1 from the first unit on, with Metal2 of 2.6 and 2.24 um where their current is largest), because wider ones added 40 to 81 fF to the collectors and detuned the tanks. Each stage's input block and C_M land on a via stack at the end of the base bus beside the units and reach them through 0.26 to 0.30 ohm, against the 0.3 ohm that the per-terminal check allows, because the extraction merges the base net and no testbench can hold that resistance. Every path that carries DC is sized for the kit's current-density limit at its largest current over the corners, judged on the drawn nets with each layer of a stacked bus at its share by conductance.

Plots
-----

Every plot below is generated by ``goodmatch/datasheet.py`` from the output of ``make datasheet`` (``signoff sim`` of the testbenches sp, branch, noise, noise_band, p1db and power at the four corners), on the extracted core with the wire estimate, the lumped inductors, the schematic hybrids and the supply lead. Each plot names its run on its face.

.. figure:: datasheet/s_parameters.png
   :width: 100%

   S21, S11 and S22 from 20 to 28 GHz at each corner (testbench sp).

.. figure:: datasheet/noise_figure.png
   :width: 100%

   Noise figure from .noise from 20 to 28 GHz, input hybrid included, with the source resistor at 290 K (testbench noise_band). The dots are the locked noise testbench at 24.125 GHz.

.. figure:: datasheet/compression.png
   :width: 100%

   Output power and gain against input power at 24.125 GHz from the stepped-power transient, each corner at its own supply (testbench p1db).

.. figure:: datasheet/stability.png
   :width: 100%

   Rollett K and B1 from 0.1 to 60 GHz of the whole amplifier (testbench sp) and of one branch between 50-ohm ports with the other branch terminated (testbench branch).

To draw the plots again, run::

   make datasheet

It draws the core, runs the testbenches into ``build/signoff/datasheet`` with four jobs (``DATASHEET_JOBS`` sets the number) and writes ``doc/datasheet/*.png``. It needs matplotlib 3 and stops with a message when matplotlib is missing. The run at 9a4c269 with four jobs took about 7.5 minutes, most of it in the eight p1db transients, because the testbench runs at each corner's own supply and again at 1.32 V for the collector-peak row.

Not covered
-----------

The figures of this datasheet do not cover the following:

- EM models of the inductors. Every inductor is the lumped model with a Q of 12 at 24.125 GHz, with no coupling between inductors and no self-resonance.
- Thermal coupling between the stages and the mirror.
- The core's wiring beyond its lumped estimate: coupling between wires, distributed delay along the buses and substrate loss. No field solver has seen the core.
- Silicon. Every figure is a simulation.

Above the specification's span, one branch between 50-ohm ports was potentially unstable near 143 GHz on the released core (K of 0.39 at 142.8 GHz at fast_cold, ``make out-of-band``), set by its 7 pH stage straps, while the whole amplifier kept K above 1 to 150 GHz. ``make out-of-band`` was not run again on the redrawn core.
