* ba24 S-parameters with ENB low, branch A alone
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp

* Feed VCC through 0.3 nH and 0.2 ohm of package lead
vsupply vdd 0 {vdd}
lsupply vdd lead 0.3n
rsupply lead vcc 0.2
.include benches/ground.inc
iiref vdd iref 100u

* Hold ENB low and ENA high through a driver's output resistance
renable_enb enb 0 1k
renable_ena vdd ena 1k

xdut rfin rfout iref ena enb vcc vss ba24
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
* Sweep the band in 25 MHz steps, 24.125 GHz included
sp lin 11 24.0g 24.25g
wrs2p band.s2p

* Sweep the stability span in 100 MHz steps and write it at full precision
sp lin 600 0.1g 60g
set filetype=ascii
write wide.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
