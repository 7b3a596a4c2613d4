* Tank inductors of one branch

* The values are tuned on the extracted core, with each stage's ground strap
* in the benches, for branch gain at slow_hot while one branch keeps K above
* 1 at fast_cold for a common ground of 0 to 4 pH. The extracted wiring adds
* 25 to 80 fF on each resonant node, so every tank is smaller than on the
* schematic.
.subckt tanks x1b x1bb x1d x1c x1s x2b x2bb x2d x2c x2s
xbe1 x1b x1bb inductor l=0.415n  $ L_be1, resonates the first base with its 0.3 pF input block
xbc1 x1b x1d inductor l=1.2n  $ L_bc1 at the range limit keeps C_M and its Miller image small
xce1 x1c x1s inductor l=0.641n  $ L_ce1, in parallel with L_be2 across the interstage node
xbe2 x2b x2bb inductor l=0.689n  $ L_be2
xbc2 x2b x2d inductor l=1.128n  $ L_bc2, 6% under the range limit, for K of one branch near 26 GHz
xce2 x2c x2s inductor l=0.598n  $ L_ce2, resonates the last collector with the output block
.ends tanks
