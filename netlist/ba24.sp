* ba24 top level

* The output hybrid takes branch B into its through port and branch A into
* its coupled port, so both paths carry -270 degrees to RFOUT.
* Both hybrids were tuned together on the balance bench at typ, slow_hot and
* fast_cold, starting from the symmetric retune for the splitter and the
* isolation fit for the combiner, so that the last collectors stay within
* 0.5 dB of each other. They were tuned against 10 fF on every branch port, where
* the extracted core shows 7 to 17 fF.
.subckt ba24 rfin rfout iref ena enb vcc vss
xsplit rfin ain bin vss hybrid lr12=0.2483n lr43=0.2483n lp14=0.3875n lp23=0.3875n
+ w1=13.882u w2=14.295u w3=12.931u w4=13.745u
xcombine rfout bout aout vss hybrid lr12=0.2843n lr43=0.2794n lp14=0.3948n lp23=0.5640n
+ w1=13.288u w2=12.373u w3=12.499u w4=14.515u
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
