* ba24 supply power and bias, transient from power-up
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp

* Supply, IREF and enables ramp up together in 1 ns
vsupply vdd 0 pwl(0 0 1n {vdd})
lsupply vdd lead 0.3n
rsupply lead vcc 0.2
iiref vdd iref pwl(0 0 1n 100u)
renable vdd enable 1k

xdut rfin rfout iref enable enable vcc 0 ba24
rport1 rfin 0 50
rport2 rfout 0 50

.tran 10p 40n

.control
run

* Average over the last 5 ns
let supply_mw = -v(vdd)*i(vsupply)*1e3
meas tran pdc_mw avg supply_mw from=35n to=40n
.endc
.end
