* ba24 S-parameters to 150 GHz, core ground apart from the hybrids and ports
.include netlist/inductor.sp
.include netlist/tanks.sp
.include benches/supply.inc

* Hybrids on the port ground
.include netlist/hybrids.sp
xports rfin rfout ain_x aout_x bin_x bout_x 0 hybrids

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
