* Tank inductors of one branch

* The values are tuned on the extracted final core with the wire estimate and
* the stage links in the benches, for gain at slow_hot while one branch keeps
* K above 1.08 at fast_cold and the branches stay within 0.85 dB.
.subckt tanks x1b x1bb x1d x1c x1s x2b x2bb x2d x2c x2s
xbe1 x1b x1bb inductor l=0.484n  $ L_be1, resonates the first base with its 0.3 pF input block
xbc1 x1b x1d inductor l=0.934n  $ L_bc1
xce1 x1c x1s inductor l=0.459n  $ L_ce1, in parallel with L_be2 across the interstage node
xbe2 x2b x2bb inductor l=0.868n  $ L_be2
xbc2 x2b x2d inductor l=0.955n  $ L_bc2, sets K of one branch near 22 GHz at fast_cold
xce2 x2c x2s inductor l=0.428n  $ L_ce2, resonates the last collector with the output block
.ends tanks
