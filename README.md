# ba24

ba24 is a 24.125 GHz balanced gain block for the receiver of an FMCW radar sensor on IHP SG13G2. It follows the LNA and drives a passive mixer. An input lumped 90-degree branch-line hybrid splits the signal into two identical branches of two common-emitter npn13G2 stages, and an output hybrid recombines them. Every stage uses pi-type parallel resonance: L_be, L_bc and L_ce resonate the base, feedback and collector capacitances at 24.125 GHz, and a cap_cmim Miller capacitor C_M across base and collector keeps L_bc within 1.2 nH. Because the branches' reflections cancel at the ports and are burnt in the isolated-port terminations, each branch is tuned for gain and stability, and the ports stay matched to 50 ohm. An HBT current mirror, set by emitter-area ratios from a 100 uA reference, biases each branch, and ENA and ENB switch the branches without a switch in the current path.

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

The figures below come from the schematic, with estimated wire loads and the lumped inductor model, in the run `signoff run signoff/ba24.toml` (the `make check` of this revision), each from the bench that its row names. Each is the worst over the corners that its row names. The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss and wcs, 1.08 V, 85 C), slow_cold (ss and wcs, 1.08 V, -40 C) and fast_cold (ff and bcs, 1.32 V, -40 C). The core is not drawn yet, so no figure comes from an extracted layout.

| Figure | Specification | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| S21 at 24.125 GHz, typical | 18 dB or more | 24.4 dB | typ | sp | met |
| S21 at 24.125 GHz | 18 dB or more | 19.2 dB | slow_hot | sp | met |
| S21 flatness, 24.0 to 24.25 GHz | 1.5 dB or less | 0.41 dB | slow_hot | sp | met |
| S11, 24.0 to 24.25 GHz | -10 dB or less | -14.8 dB | slow_hot | sp | met |
| S22, 24.0 to 24.25 GHz | -10 dB or less | -14.1 dB | slow_hot | sp | met |
| S11, 30 mismatch samples | -10 dB or less | -15.6 dB | typ | sp | met |
| S22, 30 mismatch samples | -10 dB or less | -19.4 dB | typ | sp | met |
| Rollett K, 0.1 to 60 GHz, whole amplifier | above 1 | 3.93 | fast_cold | sp | met |
| B1, 0.1 to 60 GHz, whole amplifier | above 0 | 0.049 | slow_hot | sp | met |
| Rollett K, 0.1 to 60 GHz, one branch | above 1 | 1.18 | fast_cold | branch | met |
| B1, 0.1 to 60 GHz, one branch | above 0 | 0.0014 | fast_cold | branch | met |
| Noise figure at 24.125 GHz | 8 dB or less | 6.67 dB | slow_hot | noise | met |
| Output P1dB at 24.125 GHz, typical | -6 dBm or more | +2.6 dBm | typ | p1db | met |
| Collector peak at -6 dBm out, 1.32 V | 1.5 V or less | 1.39 V | slow_hot | p1db | met |
| Supply power, typical | 40 mW or less | 32.2 mW | typ | power | met |
| Model against transistors, S21 | 1 dB or less | | | model | not built |

The P1dB sweep holds each 1 dB step for 1 ns. A copy of the bench that held each step for 3 ns gave +2.7 dBm at typical (`signoff sim signoff/ba24.toml p1db --corner typ` on that copy), so the shorter step costs about 0.1 dB.

The project's own rows hold the branch enables at every corner: with ENA or ENB low that branch's stage current falls below 2e-9 of its on value, the other branch holds within 0.12%, both recover exactly, and the mirror gate stays within 15 mV of VCC. What is not met or not built yet is listed in `signoff/pending`.

## Using it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), Python 3.11 with numpy, scikit-rf and pytest, GNU make, and the sign-off command `signoff`. The project is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that fails is on the pending list.

Install the Python package once:

```
make install
```

Run the main benches (sp, branch, noise, p1db and power) at the typical corner and print their tables:

```
make benches
```

Run the tests and the sign-off of every configuration in `signoff/`:

```
make check
```

`make review` runs the review benches (hybrid, stage, bias and power) at every corner and records their output in `doc/runs/`. `make crossings`, `make ground`, `make out-of-band` and `make mismatch` record the runs that CI leaves out: each block's shortest bench at the crossings of the corners (configuration `review/crossings.toml`), a sweep of the ground inductance, K and B1 to 150 GHz, and 30 mismatch samples of S21 at slow_hot (`review/mismatch.toml`). `signoff sim signoff/ba24.toml BENCH --corner CORNER` runs one bench at one corner.

## Ports

| Port | Kind | Description |
|---|---|---|
| RFIN | RF input | 50 ohm, at 0 V DC through the input hybrid's termination, so the driver is AC coupled |
| RFOUT | RF output | 50 ohm, at 0 V DC through the output hybrid's termination |
| VCC | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VSS | ground | |
| IREF | bias input | 100 uA into the macro, at least 0.2 V below VCC |
| ENA, ENB | digital inputs | branch enables, active high, 1.2 V CMOS levels |

The bias settles about 1 us after power-up or an enable edge, because the mirror PMOS array is large.

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit per block: `inductor`, `hybrid`, `stage`, `mirror`, `core`, `tanks` (the six inductors of a branch) and the top level `ba24` |
| `benches/` | plain ngspice decks: `sp`, `branch`, `noise`, `p1db`, `power`, `enable`, and the review benches `hybrid`, `stage`, `bias`, `core_ground` and `core_ground_wide` (the core alone behind the ground inductance, to 60 and 150 GHz), `sp_wide` and `branch_wide` (stability to 150 GHz). `supply.inc` (supply lead, IREF and enables) and `core.inc` (the core with both branches' inductors) are shared by the decks |
| `goodmatch/` | Python package: `sizing` (hybrid and stage sizing) and `rf` (S-parameter figures, K, B1, noise figure and P1dB from the decks' output) |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `review/` | review configurations run only from make targets: the crossings and the slow_hot mismatch run |
| `doc/` | design review, design notes and recorded review runs |
