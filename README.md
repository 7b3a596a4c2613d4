# ba24

ba24 is a 24.125 GHz balanced gain block for the receiver of an FMCW radar sensor on IHP SG13G2. It follows the LNA and drives a passive mixer. An input lumped 90-degree branch-line hybrid splits the signal into two identical branches of two common-emitter npn13G2 stages, and an output hybrid recombines them. Every stage uses pi-type parallel resonance: L_be, L_bc and L_ce resonate the base, feedback and collector capacitances at 24.125 GHz, and a cap_cmim Miller capacitor C_M across base and collector keeps L_bc within 1.2 nH. Because the branches' reflections cancel at the ports and are burnt in the isolated-port terminations, each branch is tuned for gain and stability, and the ports stay matched to 50 ohm. An HBT current mirror, set by emitter-area ratios from a 100 uA reference, biases each branch, and ENA and ENB switch the branches without a switch in the current path.

The core (both branches' transistors, C_M and DC blocks, decoupling, bias and de-Q resistors, the mirror and the enables' antenna diodes) is drawn by `layout/core.py`. The inductors and hybrids stay off the core as lumped models. Every figure below simulates the core as extracted from that layout, and every RF bench adds the series resistance and inductance of the core's wires and ground straps, which `python3 -m goodmatch.wiring` estimates from the drawn nets because the extraction gives capacitance only.

```
               +-----------+  AIN  +-----------------+  AOUT  +------------+
 RFIN  ------->| hybrid    |------>| branch A, 2 CE  |------->| hybrid     |-------> RFOUT
 (50 ohm)      | (split)   |  BIN  +-----------------+  BOUT  | (combine)  |  (50 ohm)
               |           |------>| branch B, 2 CE  |------->|            |
               +-----+-----+       +--------+--------+        +-----+------+
                     |               bias A | bias B                |
                 rppd 50 ohm          +-----+-----+             rppd 50 ohm
                                      |  mirror   |<---- IREF 100 uA, ENA, ENB
                                      +-----------+
```

## Results

The figures below come from the extracted core (Magic's capacitance extraction of the drawn core) with the wire estimate of `benches/wiring.inc`, each stage's ground link, the lumped inductors, the schematic hybrids and the supply lead, in the run `signoff run signoff/ba24.toml` that `.ci/run` (`make check`) made on a fresh clone of this design, each from the bench that its row names. The figures of the drawn-core checks and of `doc/runs/wiring.txt` come from the same design. One branch's K and B1 are also held by `signoff run signoff/core.toml` on the same extraction. Each figure is the worst over the corners that its row names. The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss and wcs, 1.08 V, 85 C), slow_cold (ss and wcs, 1.08 V, -40 C) and fast_cold (ff and bcs, 1.32 V, -40 C).

| Figure | Specification | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| S21 at 24.125 GHz, typical | 18 dB or more | 24.99 dB | typ | sp | met |
| S21 at 24.125 GHz, typical, stretch | 22 dB or more | 24.99 dB | typ | sp | met |
| S21 at 24.125 GHz | 18 dB or more | 19.75 dB | slow_hot | sp | met |
| S21 flatness, 24.0 to 24.25 GHz | 1.5 dB or less | 0.36 dB | fast_cold | sp | met |
| S11, 24.0 to 24.25 GHz | -10 dB or less | -13.9 dB | fast_cold | sp | met |
| S22, 24.0 to 24.25 GHz | -10 dB or less | -12.7 dB | typ | sp | met |
| S11, 30 mismatch samples | -10 dB or less | -13.5 dB | typ, sample 26 | sp | met |
| S22, 30 mismatch samples | -10 dB or less | -12.3 dB | typ, sample 22 | sp | met |
| Rollett K, 0.1 to 60 GHz, whole amplifier | above 1 | 2.86 (at 23.6 GHz) | fast_cold | sp | met |
| B1, 0.1 to 60 GHz, whole amplifier | above 0 | 0.050 (at 60 GHz) | slow_hot | sp | met |
| Rollett K, 0.1 to 60 GHz, one branch | above 1 | 1.131 (at 23.3 GHz) | fast_cold | branch | met |
| B1, 0.1 to 60 GHz, one branch | above 0 | 0.0017 (at 0.1 GHz) | fast_cold | branch | met |
| Noise figure at 24.125 GHz | 8 dB or less | 6.28 dB | slow_hot | noise | met |
| Output P1dB at 24.125 GHz, typical | -6 dBm or more | +1.95 dBm | typ | p1db | met |
| Collector peak at -6 dBm out, 1.32 V | 1.5 V or less | 1.310 V | slow_hot | p1db | met |
| Supply power, typical | 40 mW or less | 35.0 mW | typ | power | met |
| Model against transistors, S21 at 24.125 GHz (model fitted to the extracted core) | 1 dB or less | 0.74 dB | fast_cold | model | met |
| Gain drop with one branch off, on the model, stretch | 7 dB or less | 6.43 dB | typ | model | met |

The project's own rows hold what the design reviews asked for, at every corner on the same extracted core:

| Figure | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| Last-collector amplitudes of the two branches at 24.125 GHz | within 1 dB | 0.48 dB | typ | balance | met |
| Collector peak at -6 dBm out, 1.32 V, ENA low | 1.5 V or less | 1.414 V | fast_cold | p1db_single | met |
| Collector peak at -6 dBm out, 1.32 V, ENB low | 1.5 V or less | 1.493 V | fast_cold | p1db_single | met |
| One branch's K, 30 mismatch samples at fast_cold | above 1 | 1.057 | sample 6 | branch | met |
| Branch current with its enable low, share of its on current | 0.01 or less | 7.6e-9 | slow_hot | enable | met |
| Other branch's current while one enable is low, share | 0.97 to 1.03 | 1.001 | slow_cold | enable | met |
| Branch current after its enable returns, share | 0.99 to 1.01 | 1.000 | every corner | enable | met |
| Mirror gate below VCC with its enable low | 50 mV or less | 14.4 mV | slow_hot | enable | met |
| Bias settled to 1% after power-up | 1000 ns or less | 873 ns | slow_hot | enable | met |
| Bias settled to 1% after an enable returns high | 1000 ns or less | 909 ns | slow_hot | enable | met |
| Stage current excursion after a 100 mV, 1 ns VCC step, at -29.5 dBm in | within 10% of settled | 61% | fast_cold | supply_step | not met, pending |
| Collector peak while VCC steps from 1.32 to 1.22 V and back, at -29.5 dBm in | 1.5 V or less | 1.476 V | fast_cold | supply_step | met |
| Stage current with IREF open | 1 uA or less | 5.6e-5 uA | slow_hot | iref_open | met |
| Base-bias node with IREF open | 20 mV or less | 3.0 mV | slow_hot | iref_open | met |
| First stage's emitter current over its replica's | 4.14 to 4.86 | 4.77 | fast_cold | power | met |
| Last stage's emitter current over its replica's | 4.14 to 4.86 | 4.70 | fast_cold | power | met |

`make check` also runs the checks on the drawn core that `signoff` does not make, in the same CI run. Each traces the nets of `build/core.gds` with KLayout's LayoutToNetlist, finds the terminals of the kit's devices on them and takes each net's resistance network from KLayout's pex module, so a path that the layout script does not declare is still counted. In that run:

| Check | Command | Result |
|---|---|---|
| Wire estimate | `python3 -m goodmatch.wiring` | equal to the committed `benches/wiring.inc` |
| Terminal currents | the `dc_currents` bench and `python3 -m goodmatch.currents` | equal to the committed `benches/dc_currents.csv` |
| Current density of every DC path, at the largest current over the corners raised by 10% | `python3 -m goodmatch.density` | 17603 metal pieces and cut fields on 61 nets, the worst at 0.90 of the kit's limit (Metal2 of a lower-row collector bus, 2.52 mA in 1.40 um) |
| Feed of each input block and C_M to its nine units, 0.3 ohm or less | `python3 -m goodmatch.feeds` | 0.262 to 0.296 ohm |
| Antenna rules | `python3 -m goodmatch.antenna` (the kit's deck) | no marker |
| The kit's wide-line spaces M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5 | `python3 -m goodmatch.spacing` | no marker |

The per-terminal check stands for what the wire include cannot hold. The extraction merges each base net into one node, so the resistance between an input block or C_M and the units it feeds would be in no bench. On the schematic, 1 ohm at every such plate costs 0.17 dB of S21 at slow_hot, so the bound leaves about 0.05 dB out.

The wire estimate weights every piece of a net by the current it carries, from the pin to the device terminals, and counts each unit's emitter stack from the kit cell's Metal1, where the kit's LVS rules put the emitter terminal. Each stage's strap with its units' stacks is 110 to 116 mohm at DC, so with the 15 mohm link each stage returns through 0.125 to 0.131 ohm, against the plan's 0.1 ohm. The base and collector wires are 1.24 ohm and 1.37 to 1.39 ohm from pin to units, because wider wires add capacitance to the resonant nodes. At slow_hot the estimate costs 1.46 dB of S21, 21.21 dB without it and 19.75 dB with it, against the plan's 0.3 dB (`doc/runs/wiring.txt`, `make wiring-record`, which records the sp, branch, noise and balance rows at every corner with the estimate and without it). In 30 mismatch samples at slow_hot the whole S21 is 18.60 dB at the least, with a mean of 19.74 dB and a sigma of 0.57 dB (`doc/runs/mismatch_slow_hot.txt`, `make mismatch`). `doc/runs/wiring_transients.txt` records the p1db, p1db_single and power rows with the estimate of the layout before the repairs of the wire lists and was not run again.

The output level at which any collector first reaches 1.5 V at 1.32 V is printed by the p1db benches as `vc_limit_dbm` and has no limit. With both branches on it is +1.5 dBm at typ, +1.4 dBm at fast_cold and +1.0 dBm at slow_hot and slow_cold, against an output P1dB of +0.7 to +3.5 dBm at 1.32 V. With ENA low it is -3.3 to -3.0 dBm, and with ENB low -5.8 to -5.1 dBm. These come from the same run.

The P1dB sweep steps the input by 1 dB from -40 dBm and holds each step for 1 ns.

The core measures 435.1 x 405.0 um (0.176 mm2), of which the mirror, with its PMOS arrays, npn group, enable logic and replica resistors, takes 0.118 mm2 (67%), as `make layout` prints. `signoff run signoff/core.toml` holds the layout to the kit's KLayout DRC (zero errors) and to Magic and Netgen's LVS, and its layout fault (the replica strap stopped short of the branch column) is caught by LVS. That deck reports no marker for the kit's wide-line space rules even where they are broken, so `make check` measures them with `python3 -m goodmatch.spacing`, and the core meets them. The crossings of the corners, the ground sweep and K and B1 to 150 GHz in `doc/runs/` were recorded on the released core before the redraw and were not run again. What is not met or not built yet is listed in `signoff/pending`.

## Status

This revision is not released. `signoff run signoff/ba24.toml` ends in SIGNOFF OPEN with every row of the specification met and one project row open, and `signoff run signoff/core.toml` in SIGNOFF PASS. `signoff/pending` holds these items:

- `ba24:spec:supply_step_current`: a 100 mV supply step with a 1 ns edge moves the stage currents by 53 to 61%. The collectors follow VCC and couple the edge into the base-bias nodes through the L_bc and interstage blocks, and three recorded attempts at the base-bias network did not fix it (`doc/design_notes.rst`).
- `core_antenna` (tool): the sign-off DRC runs no antenna rules, so `make check` runs the kit's antenna deck in its place.
- `core_wide_space` (tool): the kit's deck that the sign-off DRC runs reports no marker for the wide-line space rules M1.e, M1.f, Mn.e and Mn.f where they are broken, so `make check` measures them in its place (`python3 -m goodmatch.spacing`). The core meets them.
- `wiring_budget` and `stage_return_budget`: the wiring costs 1.46 dB of S21 at slow_hot (21.21 dB without the estimate and 19.75 dB with it, `doc/runs/wiring.txt`) against the plan's 0.3 dB, and each stage returns through 0.125 to 0.131 ohm against the plan's 0.1 ohm. Neither is a row of the specification. The plan's worst-corner S21 of 19.5 dB (19.75 dB) and its least mismatch sample of 18.5 dB at slow_hot (18.60 dB) are met.
- `core_fault_lvs_report` (tool): with the layout fault planted, LVS names only one of the two floating replica emitters of each branch. The fault is caught either way.
- `branch_k_143ghz`: one branch alone between 50-ohm ports was potentially unstable near 143 GHz at fast_cold on the released core, outside the specification's 0.1 to 60 GHz, and `make out-of-band` has not been run on the redrawn core.
- `two_tone_im3_slope` and `single_branch_enb_p1db`: the long records on the released core left the transistor IIP3 and the ENB-low P1dB beside the model's uncertain. They were not run again. The p1db_single bench now integrates with Gear's method, because the trapezoidal rule stopped with 'timestep too small' at 1.32 V with one branch off on this layout.

## Using it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), KLayout 0.30 (to draw the core), Magic and Netgen (which `signoff` runs for LVS and extraction), OpenVAF (to compile the behavioural model), Python 3.11 with numpy, scikit-rf, pytest and the klayout module, GNU make, and the sign-off command `signoff`. matplotlib 3 is needed only by `make datasheet`. The project is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that fails is on the pending list.

Install the Python package once:

```
make install
```

Run the main benches (sp, branch, noise, p1db, power and the model bench) at the typical corner and print their tables:

```
make benches
```

`make benches` draws the core and compiles the model first, then runs every bench in one `signoff sim` call, so the core is extracted once, and prints the run's table of rows. `MAIN_BENCHES=power` runs one bench, and `BENCH_JOBS` sets the cores (2 by default). On a fresh clone of commit 64ad418 with an empty HOME, `make install` and `make benches` took about 5 minutes with two cores.

Run the tests, compile the model (`make model` writes `build/model/branch.osdi`), draw the core (`make layout` writes `build/core.gds`) and sign off every configuration in `signoff/` (`ba24.toml` for the whole amplifier, `core.toml` for the drawn core with its DRC, LVS and extraction):

```
make check
```

Before the sign-off, `make check` runs the checks on the drawn core that `signoff` does not make (`make drawn-checks`). It estimates the wires again into `build/wiring.inc` and simulates the terminal currents again into `build/dc_currents.csv`, and fails if either differs from its committed copy. It then runs the current-density check, the kit's antenna deck, the wide-line space check and the per-terminal feed check on `build/core.gds`, and fails if any of them fails. Each of them fails on a missing or unreadable input. After a change to the layout, rewrite the estimate, then the current table, which depends on it, and commit both:

```
make wiring
make currents
```

`.ci/run` installs the Python packages, runs the main command above at one bench (`make benches MAIN_BENCHES=power`) on its fresh clone and then runs `make check`. On 8 cores with nothing else running, the last run on a fresh clone (commit 64ad418, with an empty HOME) took 21 minutes, with the model bench, both circuit faults, the drawn-core checks, their planted faults and the tests. Most of the time goes to the core's extraction, about 3 minutes for each configuration, run and fault, and to the P1dB and supply-step transients on the extracted core.

`make plot` redraws `doc/core_layout.png` from the layout. `make review` runs the review benches (hybrid, stage, bias and power) at every corner and records their output in `doc/runs/`. `make crossings`, `make ground`, `make out-of-band` and `make mismatch` record the runs that CI leaves out: each block's shortest bench at the crossings of the corners (configuration `review/crossings.toml`), a sweep of the ground inductance, K and B1 to 150 GHz, and 30 mismatch samples of S21 at slow_hot (`review/mismatch.toml`). `make compression`, `make iip3` and `make single-branch` fit the behavioural model at every corner and record, in `doc/runs/`, its compression sweep, its two-tone IIP3 and OIP3 and the single-branch case, each with one transistor run at typ beside it (configuration `review/records.toml`, guide in `doc/records.rst`). `make datasheet` runs the sp, branch, noise, noise_band, p1db and power benches at every corner into `build/signoff/datasheet` and draws `doc/datasheet/*.png` from that run. `signoff sim signoff/ba24.toml BENCH --corner CORNER` runs one bench at one corner.

The datasheet for a designer who integrates ba24 is `doc/datasheet.rst`, and the model's user guide is `doc/model.rst`.

## Ports

| Port | Kind | Description |
|---|---|---|
| RFIN | RF input | 50 ohm, at 0 V DC through the input hybrid's termination, so the driver is AC coupled |
| RFOUT | RF output | 50 ohm, at 0 V DC through the output hybrid's termination |
| VCC | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VSS | ground | |
| IREF | bias input | 100 uA into the macro, at least 0.2 V below VCC |
| ENA, ENB | digital inputs | branch enables, active high, 1.2 V CMOS levels, each with an antenna diode to VCC, so never driven above VCC |

The bias settles to within 1% in 761 to 873 ns after power-up and in 813 to 909 ns after an enable returns high (enable bench, every corner, in the CI run above). With IREF open, a 40 kohm sink holds each bias node at VSS (3 mV or less) and the stages carry only leakage, 56 pA or less (iref_open bench). Supply edges reach the stages through their collectors: a 100 mV VCC step with a 1 ns edge moves the stage currents by 53 to 61% at the four corners (supply_step bench), and an edge of 100 ns moved them by 10% at fast_cold on the schematic of the design before the wire lists came from the drawing (supply_step bench, not run again), so the supply should move no faster than about 1 mV/ns.

Integration limits:

| Item | Limit | Where it comes from |
|---|---|---|
| Supply lead | 0.3 nH and 0.2 ohm in every RF bench | the benches' `supply.inc` |
| Common ground, macro VSS to the port ground | 2 pH in every RF bench. On the released core, before the redraw and the wire estimate, 6 pH or less held K above 1 from 0.1 to 60 GHz at every corner and one branch alone held it from 0 to 4 pH | `make ground`, not run again on the redrawn core |
| Each stage's ground link, its two VSS pads to the port ground | 3 pH and 15 mohm in every RF bench, so that with the drawn strap and the units' emitter stacks (110 to 116 mohm at DC) each stage returns through 0.125 to 0.131 ohm at DC | the benches' `integration.inc`, an assumption of the design |
| Largest input level | -29.5 dBm at RFIN keeps every collector at or below 1.5 V at 1.32 V, at every corner and with either branch off. The limit is -28.2 dBm with ENB low, -27.5 dBm with ENA low and -28.1 dBm with both branches on, all at fast_cold | the p1db benches' `vc_limit_dbm` less their small-signal gain, at fast_cold |
| Supply steps | a 100 mV step with a 1 ns edge moves the stage currents by up to 61% for 8 to 25 ns, within 1% after about 150 ns, with the collectors at or below 1.476 V at -29.5 dBm input | the supply_step bench at every corner |

The hybrids' shunt capacitors and terminations should return to the same ground as the stages' VSS pads. In the benches both return to the port ground, and the macro's VSS reaches it through the common ground. With the hybrids on the macro's VSS instead, 2 pH of common ground puts the two branches 3.7 dB apart at fast_cold. On the released core, with the core's ground apart from the hybrids' and ports' ground, K stayed above 1 from 0.1 to 150 GHz at every corner up to 15 pH (`make ground`, bench `core_ground_wide`, not run again on the redrawn core).

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit per block: `inductor`, `hybrid`, `stage`, `mirror`, `core`, `tanks` (the six inductors of a branch), `hybrids` (the input and output hybrid with their sizes), the top level `ba24` and the model's top level `ba24_model` |
| `model/` | `branch.va`, the Verilog-A branch of the behavioural model, compiled by `make model` |
| `layout/` | `core.py`, the klayout.db script that draws the core, and `plot.py`, which makes the layout picture |
| `benches/` | plain ngspice decks: `sp`, `branch`, `noise`, `p1db`, `power`, `enable`, `balance`, `p1db_single` (run with `ena_level=0` or `enb_level=0`), `supply_step` (100 mV VCC steps at the largest stated input) and `iref_open` (power-up with IREF open), the review benches `hybrid`, `stage`, `bias`, `core_ground` and `core_ground_wide` (the core alone behind the ground inductance, to 60 and 150 GHz), `sp_wide` and `branch_wide` (stability to 150 GHz), `noise_band` (the datasheet's noise curve), `two_tone` (the transistor two-tone run) and `dc_currents` (every core device's terminal currents on the schematic, for the density check; `dc_currents.csv` is its table, written by `make currents`). `supply.inc` (supply lead, IREF and enable levels), `ground.inc` (the common ground and the parameters of the wire estimate and the stage links), `wiring.inc` (the series R and L of every wire and ground strap of the drawn core, written by `make wiring`), `integration.inc` (each stage's off-core link from its VSS pads to the port ground) and `core.inc` (the core with both branches' inductors) are shared by the decks |
| `goodmatch/` | Python package: `connectivity` (the drawn core's nets, device terminals and resistance networks), `wiring` (the wire estimate of the drawn core), `density` (current density of its DC paths), `feeds` (the per-terminal feed check), `currents` (the table of terminal currents), `antenna` (the kit's antenna rules on it), `spacing` (the kit's wide-line space rules on it), `supply` (the supply-step figures), `sizing` (hybrid and stage sizing), `rf` (S-parameter figures, K, B1, noise figure and P1dB from the decks' output), `model` (block runs, the model's fit and the model bench), `linearity` (two-tone intercepts and stepped compression), `records` (the long records on the model) and `datasheet` (the datasheet's plots) |
| `tests/` | pytest cases, with their inputs in `tests/cases/`, the planted faults in `tests/faults/`, and `layout_copy.py`, which draws the core from a patched copy of the layout script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `review/` | review configurations run only from make targets: the crossings, the slow_hot mismatch run and the long records |
| `doc/` | datasheet with its generated plots, the model's user guide, the long records' guide, design review, design notes and the recorded runs |
