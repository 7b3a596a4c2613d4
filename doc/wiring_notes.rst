Wiring and ground
-----------------

Wire estimate of the drawn core
   The capacitance-only extraction leaves out the series resistance and inductance of the core's wires, so ``python3 -m goodmatch.wiring`` estimates them from the drawn geometry and writes ``benches/wiring.inc``, which every RF bench includes. The layout script lists each RF wire and ground strap with its centre line, its via stacks and the layer of its return path (``build/core.wires.json``). The estimate measures the width of the metal across the centre line every 0.5 um in the GDS and sums the squares, with parallel layers taken in parallel. Each via stack adds the cut resistance of every level over the number of cuts that the GDS holds in its box. Sheet and cut resistances are the target values of the SG13G2 process specification ("Resistances, Line Width Deltas, Temperature Coefficients" and "Contact & Via Resistances"), and each resistor carries the metals' temperature coefficient. TopMetal2 is five skin depths thick at 24.125 GHz, so each wire also has a parallel R and L section that adds the resistance of current in both faces at that frequency (2.76 times the DC value for TopMetal2, 2.02 for TopMetal1, 1.16 to 1.19 for Metal1 to Metal5) and little below it. The inductance is the partial self-inductance of each straight piece, summed over 36 filaments of uniform current, less the mutual inductance of its image in the return layer, plus the mutual inductance between parallel pieces and the partial inductance of each via stack as a vertical bar. Where the sidecar names no return, no image is taken.

Cross-check of the inductance
   The tool prints, for the longest straight piece over a return, the partial-inductance value beside the loop inductance of a microstrip in air from Hammerstad and Jensen's impedance with their thickness correction (L = Z0 / c). On the final layout this is the base wire a1b, 34.9 um of Metal1 4.78 um wide and 1.57 um under Metal3: 8.13 pH against 7.53 pH, a ratio of 1.080. On the earlier layout the interstage link a1l (73.3 um of TopMetal2, 4.72 um wide, 7.71 um over Metal3) gave 31.92 pH against 30.63 pH (1.042). The partial-inductance sum assumes uniform current, which is the higher value, so the benches carry the higher one. A bus that feeds its units along its length is counted over its whole length, so its resistance and inductance are overstated by up to three times.

Wires of the first layout cost 4 dB at slow_hot
   With the estimate of the layout as released in the benches, S21 at slow_hot fell from 20.25 to 16.28 dB (run ``signoff sim signoff/ba24.toml sp branch noise balance --corner typ,slow_hot,fast_cold --at wiring=0,1``, extracted core). Every pin riser from Metal1 had 4 TopVia2 and 16 TopVia1 cuts and cost 0.86 ohm, the base and collector buses of 1 um Metal1 added 2.5 ohm, and each stage strap was 1.15 ohm, of which 1.02 ohm lay in the pad's via stack. The layout now has plate straps of 53 mohm (72 mohm on the first sized layout), risers of 100 to 350 mohm and a 4.8 um base bus, and the cost at slow_hot is 0.84 dB.

Current density of the first layout
   ``python3 -m goodmatch.density`` on the released layout found 40 paths over the kit's limit, up to 19.4 times in the 0.30 um Metal1 heads of the supply-feed resistors and 4.0 times in the 1 um collector buses. On the final layout every one of the 306 listed paths is at or below its limit, the largest at 0.91 (the 0.8 um Metal2 bias tracks at 1.45 mA).

Antenna rules of the first layout
   The kit's antenna deck reported 12 markers on the released layout (Ant.b_TopMetal1, Ant.b_TopMetal2 and Ant.d_TopVia2, four each) at the enable inverter gates. With an antenna diode at each gate (a dpantenna in the enable block's NWell) the final layout has none, and the planted fault that leaves the diodes out brings the 12 markers back.

Branches 3.7 dB apart with the hybrids behind the common ground
   Once each stage's VSS pads returned to the port ground through their own link, the hybrids still sat on the macro's VSS, 2 pH (lground) away. The last collectors were then 3.7 dB apart at fast_cold and 1.7 dB at typ without the wire estimate (2.4 and 1.0 dB with it), against 1 dB allowed. With the links taken back to VSS the two branches agreed within 0.5 dB, so the common ground between the hybrids and the stages caused it: its voltage enters both branches in phase while their signals are in quadrature. The hybrids now return to the port ground in ``netlist/ba24.sp``, like the links, and the branches agree within 0.63 dB at every corner with the estimate. This costs about 0.9 dB of S21 at slow_hot.

Slow_hot gain below 18 dB on the final layout
   On the final layout with the released tanks, S21 at slow_hot was 16.95 dB without the wire estimate and 16.11 dB with it, and 15.21 dB once the hybrids moved to the port ground. The larger pads and risers that cut the wire resistance add capacitance to every resonant node, and the mirror change lowered the stage current by about 2%. The tanks were retuned on the extracted core with the estimate in place, by a coordinate search on S21 at slow_hot with one branch's K held at 1.08 or more (slow_hot and fast_cold), S11 and S22 at -11.5 dB or less, flatness at 1 dB or less and the branch balance at 0.85 dB or less. Each attempt reran the decks of one signoff run (build/run/final_small) with new values:

   - Gain alone, hybrids on VSS: 17.36 dB, K 1.09, but the branches 3.1 dB apart. Rejected.
   - Gain with the balance bound, hybrids on VSS: the balance reached 1.08 dB only with S21 down at 15.9 dB. Rejected.
   - Gain with every bound, hybrids on the port ground: L_be1 0.484, L_bc1 0.934, L_ce1 0.459, L_be2 0.868, L_bc2 0.955 and L_ce2 0.428 nH give 17.78 dB with the estimate and 19.24 dB without it, one branch's K 1.135 at fast_cold and a balance of 0.47 dB or less. Kept.

   S21 at slow_hot stays 0.22 dB under the specification's 18 dB, and the wiring costs 1.46 dB there against a budget of 0.3 dB. The tanks cannot close this. With the retuned tanks, leaving out the resistance of one group of wires at a time gives 18.41 dB without the base wires (a1b, a2b, 1.26 ohm each), 17.92 dB without the straps, 17.90 dB without the collector wires and 17.80 dB or less for every other group, and 18.78 dB with no wire resistance at all (the decks of build/run/final_small, slow_hot).

Collector peak with ENB low close to its limit
   With the retuned tanks and the estimate, the p1db_single bench at fast_cold and 1.32 V puts the highest collector at 1.496 V with ENB low and 1.419 V with ENA low, at -6 dBm out (``signoff sim signoff/ba24.toml p1db_single --corner fast_cold``). The row holds by 4 mV, and the plan's 1.46 V budget is not met. The release gave 1.479 V for the same case.
