* ba24 input and output hybrids

* The output hybrid takes branch B into its through port and branch A into
* its coupled port, so both paths carry -270 degrees to RFOUT.
* Both hybrids were tuned together on the balance bench at typ, slow_hot and
* fast_cold, starting from the symmetric retune for the splitter and the
* isolation fit for the combiner, so that the last collectors stay within
* 0.5 dB of each other. They were tuned against 10 fF on every branch port, where
* the extracted core shows 7 to 17 fF.
.subckt hybrids rfin rfout ain aout bin bout vss
xsplit rfin ain bin vss hybrid lr12=0.2483n lr43=0.2483n lp14=0.3875n lp23=0.3875n
+ w1=13.882u w2=14.295u w3=12.931u w4=13.745u
xcombine rfout bout aout vss hybrid lr12=0.2843n lr43=0.2794n lp14=0.3948n lp23=0.5640n
+ w1=13.288u w2=12.373u w3=12.499u w4=14.515u
.ends hybrids
