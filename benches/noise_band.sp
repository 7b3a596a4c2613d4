* ba24 noise figure across 20 to 28 GHz, input hybrid included
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp
.include benches/supply.inc

xdut rfin rfout iref ena enb vcc vss ba24

* Hold the source resistor at 290 K at every corner and leave the load silent
vsource source 0 dc 0 ac 1
rsource source rfin 50 temp=16.85
rload rfout 0 50 noisy=0

.control
* Sweep in 125 MHz steps, 24.125 GHz included
noise v(rfout) vsource lin 65 20g 28g
setplot noise1
set filetype=ascii
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
