* Tank inductors of one branch

* The values are tuned on the schematic core, wire loads included, for the
* most branch gain at 24.125 GHz at slow_hot, the binding corner, while one
* branch keeps K of 1.15 or more at fast_cold.
.subckt tanks x1b x1bb x1d x1c x1s x2b x2bb x2d x2c x2s
xbe1 x1b x1bb inductor l=0.603n  $ L_be1, resonates the first base with its 0.3 pF input block
xbc1 x1b x1d inductor l=1.2n  $ L_bc1 at the range limit keeps C_M and its Miller image small
xce1 x1c x1s inductor l=1.050n  $ L_ce1, in parallel with L_be2 across the interstage node
xbe2 x2b x2bb inductor l=1.2n  $ L_be2 at the range limit
xbc2 x2b x2d inductor l=1.2n  $ L_bc2 at the range limit
xce2 x2c x2s inductor l=1.042n  $ L_ce2, resonates the last collector with the output block
.ends tanks
