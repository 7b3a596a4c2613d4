* ba24 two-tone intermodulation at 24.125 GHz
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp
.include benches/supply.inc

xdut rfin rfout iref ena enb vcc vss ba24

* Drive two equal tones 10 MHz apart about 24.125 GHz, each of tone_dbm
* available power
.param tone_dbm=-40 spacing=10meg f1={24.125g - spacing/2} f2={24.125g + spacing/2}
.param tone_peak={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
.csparam tone_dbm={tone_dbm}
vtone1 drive mid dc 0 sin(0 {tone_peak} {f1})
vtone2 mid 0 dc 0 sin(0 {tone_peak} {f2})
rsource drive rfin 50
rload rfout 0 50

* Keep one whole beat period after 5 ns of settling, at 40 points a period
* of 24.125 GHz. Both tones and every product then fall on whole cycles.
* The record keeps the simulator's own time points, so nothing is interpolated.
.tran 1.0362694p 105n 5n 1.0362694p

.control
echo "tone_dbm = $&tone_dbm"
run
let out = v(rfout)
set filetype=ascii
write two_tone.raw drive out
.endc
.end
