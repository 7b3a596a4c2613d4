# ba24

ba24 is a 24.125 GHz balanced gain block for the receiver of an FMCW radar sensor on IHP SG13G2. It follows the LNA and drives a passive mixer. An input lumped 90-degree branch-line hybrid splits the signal into two identical branches of two common-emitter npn13G2 stages, and an output hybrid recombines them. Every stage uses pi-type parallel resonance: L_be, L_bc and L_ce resonate the base, feedback and collector capacitances at 24.125 GHz, and a cap_cmim Miller capacitor C_M across base and collector keeps L_bc within 1.2 nH. Because the branches' reflections cancel at the ports and are burnt in the isolated-port terminations, each branch is tuned for gain and stability, and the ports stay matched to 50 ohm. An HBT current mirror, set by emitter-area ratios from a 100 uA reference, biases each branch, and ENA and ENB switch the branches without a switch in the current path.

The core (both branches' transistors, C_M and DC blocks, decoupling, bias and de-Q resistors and the mirror) is drawn by `layout/core.py`. The inductors and hybrids stay off the core as lumped models, and every figure below simulates the core as extracted from that layout.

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

The figures below come from the extracted core (Magic's capacitance extraction of the drawn core) with the lumped inductors, the schematic hybrids, the drawn-ground estimate and the supply lead, in the run `signoff run signoff/ba24.toml` that `.ci/run` (`make check`) made on a fresh clone of this design, each from the bench that its row names. Later commits changed only documents, records, the pending list and the commands of the `make single-branch` record. One branch's K and B1 are also held by `signoff run signoff/core.toml` on the same extraction. Each figure is the worst over the corners that its row names. The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss and wcs, 1.08 V, 85 C), slow_cold (ss and wcs, 1.08 V, -40 C) and fast_cold (ff and bcs, 1.32 V, -40 C).

| Figure | Specification | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| S21 at 24.125 GHz, typical | 18 dB or more | 25.16 dB | typ | sp | met |
| S21 at 24.125 GHz, typical, stretch | 22 dB or more | 25.16 dB | typ | sp | met |
| S21 at 24.125 GHz | 18 dB or more | 19.80 dB | slow_hot | sp | met |
| S21 flatness, 24.0 to 24.25 GHz | 1.5 dB or less | 0.40 dB | slow_hot | sp | met |
| S11, 24.0 to 24.25 GHz | -10 dB or less | -18.6 dB | typ | sp | met |
| S22, 24.0 to 24.25 GHz | -10 dB or less | -14.8 dB | slow_cold | sp | met |
| S11, 30 mismatch samples | -10 dB or less | -17.6 dB | typ | sp | met |
| S22, 30 mismatch samples | -10 dB or less | -14.9 dB | typ | sp | met |
| Rollett K, 0.1 to 60 GHz, whole amplifier | above 1 | 1.40 (at 60 GHz) | slow_hot | sp | met |
| B1, 0.1 to 60 GHz, whole amplifier | above 0 | 0.051 | slow_hot | sp | met |
| Rollett K, 0.1 to 60 GHz, one branch | above 1 | 1.349 (at 19.8 GHz) | fast_cold | branch | met |
| B1, 0.1 to 60 GHz, one branch | above 0 | 0.0017 (at 0.1 GHz) | fast_cold | branch | met |
| Noise figure at 24.125 GHz | 8 dB or less | 6.17 dB | slow_hot | noise | met |
| Output P1dB at 24.125 GHz, typical | -6 dBm or more | +2.26 dBm | typ | p1db | met |
| Collector peak at -6 dBm out, 1.32 V | 1.5 V or less | 1.313 V | slow_hot | p1db | met |
| Supply power, typical | 40 mW or less | 33.4 mW | typ | power | met |
| Model against transistors, S21 at 24.125 GHz (model fitted to the extracted core) | 1 dB or less | 0.047 dB | typ | model | met |
| Gain drop with one branch off, on the model, stretch | 7 dB or less | 5.95 dB | typ | model | met |

The project's own rows hold what the design review asked for, at every corner on the same extracted core:

| Figure | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Last-collector amplitudes of the two branches at 24.125 GHz | within 1 dB | 0.50 dB | typ | balance |
| Collector peak at -6 dBm out, 1.32 V, ENA low | 1.5 V or less | 1.412 V | slow_hot | p1db_single |
| Collector peak at -6 dBm out, 1.32 V, ENB low | 1.5 V or less | 1.479 V | fast_cold | p1db_single |
| One branch's K, 30 mismatch samples at fast_cold | above 1 | 1.276 | sample 8 | branch |
| Branch current with its enable low, share of its on current | 0.01 or less | 8.0e-9 | slow_hot | enable |
| Other branch's current while one enable is low, share | 0.97 to 1.03 | 1.001 | slow_cold | enable |
| Branch current after its enable returns, share | 0.99 to 1.01 | 1.000 | every corner | enable |
| Mirror gate below VCC with its enable low | 50 mV or less | 14.4 mV | slow_hot | enable |

The output level at which any collector first reaches 1.5 V at 1.32 V is printed by the p1db benches as `vc_limit_dbm` and has no limit. With both branches on it is +1.8 dBm at typ, +1.3 dBm at slow_hot and slow_cold and +1.6 dBm at fast_cold, against an output P1dB of +0.9 to +3.6 dBm at 1.32 V. With ENA low it is -2.8 to -3.0 dBm, and with ENB low -4.5 to -5.4 dBm. These come from the same run.

The P1dB sweep steps the input by 1 dB from -40 dBm and holds each step for 1 ns (the earlier sweep from -50 dBm gave +2.21 dBm at typ). On the first cut's schematic a copy of the bench that held each step for 3 ns gave 0.1 dB more at typical.

The core measures 656.4 x 360.4 um (0.237 mm2), of which the mirror, with its PMOS arrays, npn group, enable logic and replica resistors, takes 0.185 mm2 (78%), as `make layout` prints. `signoff run signoff/core.toml` holds the layout to the kit's KLayout DRC (zero errors) and to Magic and Netgen's LVS, and its layout fault (the replica strap cut short of the plane) is caught by LVS. The crossings of the corners, the ground sweep, K and B1 to 150 GHz and 30 mismatch samples at slow_hot are recorded in `doc/runs/` and summed up in `doc/design_review.rst`. What is not met or not built yet is listed in `signoff/pending`.

## Release

`signoff run signoff/ba24.toml --release` and `signoff run signoff/core.toml --release` were both run on a clone of revision de0d201 (with the model compiled and the core drawn), and both ended in SIGNOFF PASS. CI then ran on 94b6760, which changed only how the model's block runs include the benches' supply, with the same model figures. For ba24 that is 28 of 28 specification items, the lock and both planted faults. For the core it is DRC, LVS, extraction, the branch rows at the four corners and the layout fault. Nothing of the specification is open. `signoff/pending` still holds four items of the project's own that a release note must carry, and none of them is a row of the specification:

- `core_fault_lvs_report`: with the layout fault planted, LVS reports only two of the four floating replica emitters. The fault is caught either way.
- `branch_k_143ghz`: one branch alone between 50-ohm ports is potentially unstable near 143 GHz at fast_cold, outside the specification's 0.1 to 60 GHz. The whole amplifier holds K above 1 to 150 GHz.
- `two_tone_im3_slope`: the transistor two-tone record at typ does not show a clean 3 dB per dB slope where its IIP3 is read, so the transistor IIP3 beside the model's is uncertain. At -30 dBm a tone the two agree within 0.1 dB.
- `single_branch_enb_p1db`: in the last `make single-branch` the transistor P1dB run with ENB low at typ and 1.2 V stopped with 'timestep too small' at the last step of its sweep, so the figure beside the model's comes from the earlier run of that case.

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

Run the tests, compile the model (`make model` writes `build/model/branch.osdi`), draw the core (`make layout` writes `build/core.gds`) and sign off every configuration in `signoff/` (`ba24.toml` for the whole amplifier, `core.toml` for the drawn core with its DRC, LVS and extraction):

```
make check
```

Before the sign-off, `make check` runs the checks on the drawn core that `signoff` does not make. It estimates the wires again into `build/wiring.inc` and fails if that differs from the committed `benches/wiring.inc`, checks every DC path in the layout's wire list against the kit's current-density limit (`python3 -m goodmatch.density build/core.gds`), and runs the kit's antenna deck (`python3 -m goodmatch.antenna build/core.gds`). Each of them fails on a missing or unreadable input. After a change to the layout, rewrite the estimate and commit it:

```
make wiring
```

`.ci/run` installs the Python packages and runs `make check`. On 8 cores with nothing else running, the last run on a fresh clone took 27 minutes, with the model bench and both circuit faults. Most of the time goes to the P1dB transients on the extracted core, about 4 to 6 minutes each, and to the core's extraction, about 4 minutes for each configuration and fault.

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
| ENA, ENB | digital inputs | branch enables, active high, 1.2 V CMOS levels |

The bias settles in 1.0 to 1.3 us after power-up or an enable edge, because the mirror PMOS array is large.

Integration limits:

| Item | Limit | Where it comes from |
|---|---|---|
| Supply lead | 0.3 nH and 0.2 ohm in every RF bench | the benches' `supply.inc` |
| Common ground, macro VSS to the port ground | 6 pH or less holds K above 1 from 0.1 to 60 GHz at every corner (8 pH gives 0.79 at 20.6 GHz at fast_cold). One branch alone between 50-ohm ports holds it from 0 to 4 pH. The benches use 2 pH | `make ground` on the extracted core |
| Each stage's ground link, its two VSS pads to the port ground | 3 pH and 15 mohm in every RF bench, so that with the drawn strap (53 mohm) each stage returns through 0.1 ohm or less | the benches' `integration.inc`, an assumption of the design |
| Largest input level | -29.5 dBm at RFIN keeps every collector at or below 1.5 V at 1.32 V, at every corner and with either branch off. The limit is -29.4 dBm with ENB low, -28.4 dBm with ENA low and -28.7 dBm with both branches on, all at fast_cold | the p1db benches' `vc_limit_dbm` less their small-signal gain, at fast_cold |

The hybrids' shunt capacitors and terminations should return to the same ground as the stages' VSS pads. In the benches both return to the port ground, and the macro's VSS reaches it through the common ground. With the hybrids on the macro's VSS instead, 2 pH of common ground puts the two branches 3.7 dB apart at fast_cold. With the core's ground apart from the hybrids' and ports' ground, K stays above 1 from 0.1 to 150 GHz at every corner up to 15 pH, and 20 pH leaves the amplifier potentially unstable near 38 to 40 GHz at typ and slow_cold (`make ground`, bench `core_ground_wide`).

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit per block: `inductor`, `hybrid`, `stage`, `mirror`, `core`, `tanks` (the six inductors of a branch), `hybrids` (the input and output hybrid with their sizes), the top level `ba24` and the model's top level `ba24_model` |
| `model/` | `branch.va`, the Verilog-A branch of the behavioural model, compiled by `make model` |
| `layout/` | `core.py`, the klayout.db script that draws the core, and `plot.py`, which makes the layout picture |
| `benches/` | plain ngspice decks: `sp`, `branch`, `noise`, `p1db`, `power`, `enable`, `balance` and `p1db_single` (run with `ena_level=0` or `enb_level=0`), the review benches `hybrid`, `stage`, `bias`, `core_ground` and `core_ground_wide` (the core alone behind the ground inductance, to 60 and 150 GHz), `sp_wide` and `branch_wide` (stability to 150 GHz), `noise_band` (the datasheet's noise curve) and `two_tone` (the transistor two-tone run). `supply.inc` (supply lead, IREF and enable levels), `ground.inc` (the common ground and the parameters of the wire estimate and the stage links), `wiring.inc` (the series R and L of every wire and ground strap of the drawn core, written by `make wiring`), `integration.inc` (each stage's off-core link from its VSS pads to the port ground) and `core.inc` (the core with both branches' inductors) are shared by the decks |
| `goodmatch/` | Python package: `wiring` (the wire estimate of the drawn core), `density` (current density of its DC paths), `antenna` (the kit's antenna rules on it), `sizing` (hybrid and stage sizing), `rf` (S-parameter figures, K, B1, noise figure and P1dB from the decks' output), `model` (block runs, the model's fit and the model bench), `linearity` (two-tone intercepts and stepped compression), `records` (the long records on the model) and `datasheet` (the datasheet's plots) |
| `tests/` | pytest cases, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `review/` | review configurations run only from make targets: the crossings, the slow_hot mismatch run and the long records |
| `doc/` | datasheet with its generated plots, the model's user guide, the long records' guide, design review, design notes and the recorded runs |
