* ba24 P1dB and collector peaks with one branch disabled
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp
.include benches/supply.inc

xdut rfin rfout iref ena enb vcc vss ba24

* Step the input by 1 dB from -40 to -10 dBm after 3 ns
* Run it with ena_level=0 or enb_level=0. One branch off leaves about 6 dB
* less gain, so the sweep reaches 5 dB further than that of p1db.
.param f0=24.125g settle=3n dwell=1n first=-40 increment=1
.csparam settle=3n dwell=1n
bdrive drive 0 v = time < settle ? 0 :
+ sqrt(8*50*1e-3*pow(10, (first + increment*floor((time - settle)/dwell))/10))
+ * sin(2*3.141592653589793*f0*time)
rsource drive rfin 50
rload rfout 0 50

* Sample 40 points a period and stop just short of a 32nd step
* Gear integration, because the trapezoidal rule stopped with 'timestep too small'
* at the supply lead before the first step at fast_cold and typ with one branch off
.option method=gear
.tran 1.03627p 33.995n 0 1.03627p

.control
run
linearize
let stepindex = floor((time - settle)/dwell)
let out = v(rfout)
let vc_a1 = v(xdut.a1c)
let vc_a2 = v(xdut.a2c)
let vc_b1 = v(xdut.b1c)
let vc_b2 = v(xdut.b2c)
set filetype=ascii
write p1db.raw stepindex drive out vc_a1 vc_a2 vc_b1 vc_b2
.endc
.end
