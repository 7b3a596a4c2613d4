* ba24 S-parameters to 150 GHz, branch A alone between 50-ohm ports
.include netlist/inductor.sp
.include netlist/tanks.sp
.include benches/supply.inc

.include benches/core.inc

* Terminate branch B, still biased, in 50 ohm
rterminate_in bin_x 0 50
rterminate_out bout_x 0 50

vport1 ain_x 0 dc 0 ac 1 portnum 1 z0 50
vport2 aout_x 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
sp lin 11 24.0g 24.25g
wrs2p band.s2p

* Write 0.1 to 150 GHz at full precision, because both ports are nearly
* open and lossless at 0.1 GHz and B1 is small there
sp lin 1500 0.1g 150g
set filetype=ascii
write wide.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
