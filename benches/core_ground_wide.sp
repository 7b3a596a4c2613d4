* ba24 S-parameters to 150 GHz, core ground apart from the hybrids and ports
.include netlist/inductor.sp
.include netlist/tanks.sp
.include benches/supply.inc

* Hybrids on the port ground, wired and sized as in the top level
* The sizes are copied from netlist/ba24.sp and must follow it. At lground=0
* this bench and sp agree within 0.1 dB, which checks the copy.
xsplit rfin ain bin 0 hybrid lr12=0.2483n lr43=0.2483n lp14=0.3875n lp23=0.3875n
+ w1=13.882u w2=14.295u w3=12.931u w4=13.745u
xcombine rfout bout aout 0 hybrid lr12=0.2843n lr43=0.2794n lp14=0.3948n lp23=0.5640n
+ w1=13.288u w2=12.373u w3=12.499u w4=14.515u

* Core on vss, so the drawn-ground element (lground) lies under the core alone
.include benches/core.inc

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
* Sweep the band in 25 MHz steps, 24.125 GHz included
sp lin 11 24.0g 24.25g
wrs2p band.s2p

* Sweep 0.1 to 150 GHz in 20 MHz steps and write it at full precision
* The fine step is needed because, with the core's ground apart, K can dip
* below 1 in a notch only a few GHz wide.
sp lin 7496 0.1g 150g
set filetype=ascii
write wide.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
