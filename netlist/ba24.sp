* ba24 top level

.include netlist/hybrids.sp

.subckt ba24 rfin rfout iref ena enb vcc vss
xports rfin rfout ain aout bin bout vss hybrids
xcore ain aout bin bout
+ a1b a1bb a1d a1c a1s a2b a2bb a2d a2c a2s
+ b1b b1bb b1d b1c b1s b2b b2bb b2d b2c b2s
+ a1e a2e b1e b2e iref ena enb vcc vss core
xtanka a1b a1bb a1d a1c a1s a2b a2bb a2d a2c a2s tanks
xtankb b1b b1bb b1d b1c b1s b2b b2bb b2d b2c b2s tanks

* Drawn ground strap of each stage, from its emitters to the VSS pads
lreturna1 a1e vss {lreturn}
lreturna2 a2e vss {lreturn}
lreturnb1 b1e vss {lreturn}
lreturnb2 b2e vss {lreturn}
.ends ba24
