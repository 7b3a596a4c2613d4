* ba24 noise figure, input hybrid included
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
noise v(rfout) vsource lin 1 24.125g 24.125g
setplot noise1
set filetype=ascii
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
