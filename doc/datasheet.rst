ba24 datasheet
==============

ba24 is a 24.125 GHz balanced gain block for the receiver of an FMCW radar sensor on IHP SG13G2. You place it after the LNA, where it drives a passive mixer. An input lumped 90-degree branch-line hybrid splits the signal into two identical branches of two common-emitter npn13G2 stages, and an output hybrid recombines them. The reflections of the two branches cancel at RFIN and RFOUT and are absorbed in the rppd 50-ohm terminations of the hybrids' isolated ports, so both ports stay matched to 50 ohm while each branch is tuned for gain and stability. An HBT current mirror, set by emitter-area ratios from a 100 uA reference, biases each branch, and ENA and ENB switch the branches without a switch in the current path.

Every stage uses pi-type parallel resonance. L_be, L_bc and L_ce resonate the base, feedback and collector capacitances at 24.125 GHz, and a cap_cmim Miller capacitor C_M across base and collector keeps L_bc within 1.2 nH. The inductors are lumped models with a Q of 12 and the hybrids are schematic blocks, both off the drawn core. The core contains both branches' transistors, C_M and the DC blocks, the decoupling, the bias and de-Q resistors and the mirror.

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

   The drawn core, 656.4 x 360.4 um (0.237 mm2). The mirror, with its PMOS arrays, npn group, enable logic and replica resistors, takes 78% of the area.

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
     - Each stage's emitters return through their own strap to their own VSS pads.
   * - IREF
     - bias input
     - 100 uA into the macro
   * - ENA, ENB
     - digital inputs
     - Branch enables, active high, static 1.2 V CMOS levels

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
   * - Largest input level
     - -29.5 dBm at RFIN keeps every collector at or below 1.5 V at 1.32 V, at every corner and with either branch off. The limit is -29.4 dBm with ENB low, -28.4 dBm with ENA low and -28.7 dBm with both branches on, all at fast_cold
     - the p1db testbenches' ``vc_limit_dbm`` less their small-signal gain, at fast_cold

Return the hybrids' shunt capacitors and terminations to the same ground as the core's VSS pads. With the core's ground apart from the hybrids' and ports' ground, K stays above 1 from 0.1 to 150 GHz at every corner up to 15 pH, and 20 pH leaves the amplifier potentially unstable near 38 to 40 GHz at typ and slow_cold. Each stage's own strap from its emitters to its VSS pads is estimated at about 7 pH from the drawn geometry, and this estimate is part of every testbench.

ENA and ENB are static. When one is low, that branch's mirror gate is pulled to VCC and its replica to VSS, so its stages carry no current, and the other branch carries on at the same current. The bias settles to within 1% in 0.72 to 0.86 us after power-up or an enable edge (enable testbench on the schematic, every corner), so you should allow 1 us before you rely on the gain. With IREF open, each bias node is held at VSS and the stages carry only leakage. Keep supply steps slow: a 100 mV step of VCC with a 1 ns edge moves the stage currents by up to 64% for some tens of ns, and a 100 ns edge by 10% (supply_step testbench, schematic, fast_cold). With one branch off, the other still passes the signal through the hybrids, with less gain and less output swing. With ENB low the collector peak at -6 dBm output comes closest to the 1.5 V limit (see Results), because the output hybrid gives up about 3 dB of amplitude balance from RFOUT for its isolation, so branch A alone must swing harder for the same output.

The collectors sit near VCC. At 1.32 V a collector can swing only about 0.18 V before it reaches the specification's 1.5 V, which stays under the 1.6 V vce_max of the kit's npn13G2 model card. This swing, not compression, sets the largest input level above.

Results
-------

Extracted core at every corner
..............................

Every figure in the table below comes from the extracted core (Magic's capacitance extraction of the drawn core) with the lumped inductors, the schematic hybrids, the supply lead and the drawn-ground estimate. They were made by ``make datasheet DATASHEET_JOBS=2`` at revision 0ff647f, which ran ``signoff sim signoff/ba24.toml sp branch noise noise_band p1db power --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/signoff/datasheet``, and they are read from that run's ``spec/values.csv`` and printed figures. That table marks the whole-amplifier rows as met on the schematic because the hybrids stay schematic blocks, while the core in every run is the extracted one. Each corner runs at its own supply and temperature, except the rows marked 1.32 V, which the p1db testbench runs again at 1.32 V for the collector limit. The specification column gives the specification's limit, and a dash marks a figure that has none.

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
     - 25.16
     - 19.80
     - 23.55
     - 30.32
   * - S21 flatness, 24.0 to 24.25 GHz (dB)
     - 1.5 or less
     - 0.14
     - 0.40
     - 0.38
     - 0.07
   * - S11, worst across 24.0 to 24.25 GHz (dB)
     - -10 or less
     - -18.6
     - -20.0
     - -19.2
     - -20.9
   * - S22, worst across 24.0 to 24.25 GHz (dB)
     - -10 or less
     - -15.9
     - -15.0
     - -14.8
     - -17.5
   * - Rollett K, least from 0.1 to 60 GHz, whole amplifier (at 60 GHz)
     - above 1
     - 1.62
     - 1.40
     - 1.41
     - 2.06
   * - B1, least from 0.1 to 60 GHz, whole amplifier (at 60 GHz)
     - above 0
     - 0.062
     - 0.051
     - 0.052
     - 0.078
   * - Rollett K, least from 0.1 to 60 GHz, one branch
     - above 1
     - 1.76 at 19.0 GHz
     - 2.42 at 17.9 GHz
     - 2.00 at 18.2 GHz
     - 1.35 at 19.8 GHz
   * - B1, least from 0.1 to 60 GHz, one branch (at 0.1 GHz)
     - above 0
     - 0.0024
     - 0.0032
     - 0.0029
     - 0.0017
   * - S21 of one branch between 50-ohm ports at 24.125 GHz (dB)
     - \-
     - 28.98
     - 24.00
     - 27.80
     - 33.93
   * - Noise figure at 24.125 GHz (dB)
     - 8 or less
     - 4.98
     - 6.17
     - 4.67
     - 3.81
   * - Noise figure, worst across 24.0 to 24.25 GHz (dB)
     - \-
     - 5.00
     - 6.17
     - 4.68
     - 3.82
   * - Small-signal gain of the transient sweep (dB)
     - \-
     - 25.12
     - 19.71
     - 23.47
     - 30.32
   * - Output P1dB at 24.125 GHz (dBm)
     - -6 or more at typ
     - +2.21
     - +0.23
     - +0.68
     - +3.46
   * - Input P1dB at 24.125 GHz (dBm)
     - \-
     - -21.9
     - -18.5
     - -21.8
     - -25.9
   * - Output P1dB at 24.125 GHz, 1.32 V (dBm)
     - \-
     - +2.48
     - +0.87
     - +1.28
     - +3.46
   * - Collector peak at -6 dBm output, 1.32 V (V)
     - 1.5 or less
     - 1.310
     - 1.313
     - 1.310
     - 1.312
   * - Output level at which a collector first reaches 1.5 V, 1.32 V (dBm)
     - \-
     - +1.8
     - +1.3
     - +1.3
     - +1.6
   * - Supply power, both branches on (mW)
     - 40 or less at typ
     - 33.4
     - 28.7
     - 28.4
     - 38.3
   * - Stage currents, first and last stage of each branch (mA)
     - \-
     - 5.59, 6.17
     - 5.34, 5.87
     - 5.31, 5.82
     - 5.84, 6.45
   * - IREF pin below VCC (V)
     - \-
     - 0.449
     - 0.385
     - 0.250
     - 0.502

The whole amplifier's least K and B1 fall at 60 GHz, the end of the span, at every corner. One branch's least B1 falls at 0.1 GHz, where its coupling capacitors leave both ports nearly open and lossless.

Mismatch, enables and balance
.............................

The following figures come from the run ``signoff run signoff/ba24.toml`` that ``make check`` made on a fresh clone of the design, on the same extracted core, each the worst over the corners or samples that its row names. The figures above agree with that run where both give one.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Figure
     - Limit
     - Worst
     - Where
   * - S11, 24.0 to 24.25 GHz, 30 mismatch samples (dB)
     - -10 or less
     - -17.6
     - typ
   * - S22, 24.0 to 24.25 GHz, 30 mismatch samples (dB)
     - -10 or less
     - -14.9
     - typ
   * - Rollett K of one branch, 30 mismatch samples
     - above 1
     - 1.276
     - fast_cold, sample 8
   * - Last-collector amplitudes of the two branches at 24.125 GHz (dB)
     - within 1
     - 0.50
     - typ
   * - Collector peak at -6 dBm output, 1.32 V, ENA low (V)
     - 1.5 or less
     - 1.412
     - slow_hot
   * - Collector peak at -6 dBm output, 1.32 V, ENB low (V)
     - 1.5 or less
     - 1.479
     - fast_cold
   * - Branch current with its enable low, share of its on current
     - 0.01 or less
     - 8.0e-9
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

In 30 mismatch samples at slow_hot (``make mismatch``, on the same extracted core), S21 at 24.125 GHz lies between 18.82 dB (sample 17) and 20.84 dB, with a mean of 19.94 dB.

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
     - 25.11
     - 19.78
     - 23.53
     - 30.28
   * - S21 of the transistors in the same run (dB)
     - \-
     - 25.16
     - 19.80
     - 23.55
     - 30.32
   * - Model against transistors (dB)
     - 1 or less
     - 0.047
     - 0.017
     - 0.025
     - 0.041
   * - Gain drop with one branch off, the worse enable, model (dB)
     - 7 or less at typ, stretch
     - 5.95
     - 6.23
     - 6.24
     - 6.21

The long records run the model at every corner, with one transistor run at typ beside each (``make compression``, ``make iip3`` and ``make single-branch``, recorded in ``doc/runs/`` and tabled in ``doc/records.rst``). Their main figures at 24.125 GHz:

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

S11 and S22 stay at -12.1 dB or better across 24.0 to 24.25 GHz on the model with either enable low at every corner. In the last ``make single-branch`` the transistor P1dB run with ENB low at typ stopped with 'timestep too small' at the sweep's last point (-10 dBm input), so its figure above comes from the earlier run of the same case (revision 1ffd431, a deck with the sweep from -50 dBm that has since been folded into ``p1db_single``). The transistor IIP3 is read at -35 dBm a tone, where its third-order product rises only 2.67 dB per dB, so ``make iip3`` records that reading as failing its slope check. At -30 dBm a tone the model and the transistors agree on IIP3 within 0.1 dB (-12.45 and -12.46 dBm). The model's compression is a tanh limit fitted to branch A's drive sweep and used for both branches, and its AM-to-PM conversion is not modelled. Use the model at 24.0 to 24.25 GHz, where it is fitted, and not for stability.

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
   Series rppd resistors of 10 to 30 ohm sit in front of every base-bias and supply decoupling capacitor, because without them the tanks' returns left one branch potentially unstable below the band. A 35 ohm de-Q rppd on the interstage node holds its loaded Q near 3 (3.08 at typ, 3.06 at slow_cold and 3.57 at fast_cold after the tanks were tuned again on the extracted core). Each stage's supply node has its own 2 pF decoupling with 30 ohm of damping and an rppd feed from VCC (10 ohm for the first stage, 20 ohm for the last), so no RF loop closes through the supply lead. The last stage's 20 ohm feed drops 0.13 V, which keeps its collector peak below 1.5 V at 1.32 V.

Bias
   IREF feeds a reference of four npn13G2 units at 25 uA each, which hold the IREF pin at least 0.2 V below VCC at slow_cold. Each branch copies it with four npn13G2 mirror units into a PMOS diode, and a 1:14 PMOS mirror (each unit 768 um wide and 1.5 um long, two fingers) feeds a replica of two npn13G2 units at about 0.7 mA each. The length holds the replica current within 4.8% from 1.08 to 1.32 V while the mirror gate charges in time for the 1 us settling, and the width keeps the PMOS near its saturation floor, with 52.6 mV of margin above saturation at slow_cold (bias testbench on the schematic). A 40 kohm rppd from each bias node to VSS takes about 20 uA, so the bias nodes are held at VSS when IREF is open. The replica's voltage reaches each stage's base-bias node through 894 ohm of rppd (two equal segments), and the replica's own base path is nine of the same segments, 4.02 kohm, so the stage of nine units runs at 4.5 times the replica current with matched base-current drops. The reference, mirror and replica units sit in one common-centroid group with dummies.

Enables
   A low enable pulls its branch's mirror gate to VCC through a PMOS and its replica node to VSS through an NMOS. Neither switch is in the current path when the branch is on, because a series switch and the PMOS mirror together do not fit the 0.13 V left at 1.08 V and slow_cold.

Plots
-----

Every plot below is generated by ``goodmatch/datasheet.py`` from the output of ``make datasheet`` (``signoff sim`` of the testbenches sp, branch, noise, noise_band, p1db and power at the four corners), on the extracted core with the lumped inductors, the schematic hybrids, the supply lead and the drawn-ground estimate. Each plot names its run on its face.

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

It draws the core, runs the testbenches into ``build/signoff/datasheet`` with four jobs (``DATASHEET_JOBS`` sets the number) and writes ``doc/datasheet/*.png``. It needs matplotlib 3 and stops with a message when matplotlib is missing. With two jobs the run took about 30 minutes, most of it in the eight p1db transients, because the testbench runs at each corner's own supply and again at 1.32 V for the collector-peak row.

Not covered
-----------

The figures of this datasheet do not cover the following:

- EM models of the inductors. Every inductor is the lumped model with a Q of 12 at 24.125 GHz, with no coupling between inductors and no self-resonance.
- Thermal coupling between the stages and the mirror.
- Inductance of the drawn ground beyond the hand estimate of about 7 pH a stage. Neither the capacitance-only extraction nor a field solver sees it.
- Silicon. Every figure is a simulation.

Above the specification's span, one branch between 50-ohm ports is potentially unstable near 143 GHz (K of 0.39 at 142.8 GHz at fast_cold, ``make out-of-band``), set by the 7 pH stage straps. The whole amplifier keeps K above 1 to 150 GHz.
