* ba24 output P1dB, stepped-power transient at 24.125 GHz
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp
.include benches/supply.inc

xdut rfin rfout iref ena enb vcc vss ba24

* Step the input by 1 dB from -40 to -15 dBm once the bias has settled
* The first step lies at least 14 dB below the input P1dB at every corner,
* so its gain is the small-signal gain.
.param f0=24.125g settle=3n dwell=1n first=-40 increment=1
.csparam settle=3n dwell=1n
bdrive drive 0 v = time < settle ? 0 :
+ sqrt(8*50*1e-3*pow(10, (first + increment*floor((time - settle)/dwell))/10))
+ * sin(2*3.141592653589793*f0*time)
rsource drive rfin 50
rload rfout 0 50

* Sample 40 points a period and stop just short of a 27th step
.tran 1.03627p 28.995n 0 1.03627p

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
