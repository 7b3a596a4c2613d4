* ba24 top level

* The output hybrid takes branch B into its through port and branch A into
* its coupled port, so both paths carry -270 degrees to RFOUT.
.subckt ba24 rfin rfout iref ena enb vcc vss
xsplit rfin ain bin vss hybrid
xcombine rfout bout aout vss hybrid
xcore ain aout bin bout
+ a1b a1bb a1d a1c a1s a2b a2bb a2d a2c a2s
+ b1b b1bb b1d b1c b1s b2b b2bb b2d b2c b2s
+ iref ena enb vcc vss core
xtanka a1b a1bb a1d a1c a1s a2b a2bb a2d a2c a2s tanks
xtankb b1b b1bb b1d b1c b1s b2b b2bb b2d b2c b2s tanks
.ends ba24
