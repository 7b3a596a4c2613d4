* ba24 stage currents and collectors against 100 mV supply steps
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp
.include benches/supply.inc
* Shunt every node with 1 Tohm, because the replica npn stalled the first time
* step at slow_hot and 1.32 V and after the edge at fast_cold on the extracted core
.option method=gear reltol=1e-4 rshunt=1e12

* Step the macro's VCC pin by 100 mV with a 1 ns edge, up from 1.2 V and
* below, down from 1.32 V, so that both levels stay within 1.08 to 1.32 V
.param step={vdd > 1.25 ? -0.1 : 0.1}
.param first=0 second=1 rf=1 edge=1n
vstep vccpin vcc pwl(0 {first*step} 2n {first*step} {2n + edge} {second*step})
xdut rfin rfout iref ena enb vccpin vss ba24

* Drive the largest stated input, -29.5 dBm at 24.125 GHz, from 50 ohm
.param f0=24.125g pin_dbm=-29.5
bdrive drive 0 v = rf*sqrt(8*50*1e-3*pow(10, pin_dbm/10))*sin(2*3.141592653589793*f0*time)
rsource drive rfin 50
rload rfout 0 50

.control
save v(xdut.a1c) v(xdut.a2c) v(xdut.b1c) v(xdut.b2c)
* Save the L_ce currents as branches, which survive a reset
save l.xdut.xtanka.xce1.lcore#branch l.xdut.xtanka.xce2.lcore#branch
save l.xdut.xtankb.xce1.lcore#branch l.xdut.xtankb.xce2.lcore#branch
set filetype=ascii

* Step away from the operating point with the input on, for 8 ns after the
* edge at 40 samples a carrier period
echo supply_step: step away, input on
tran 1.03627p 10n 0 1.03627p
linearize
let ia1 = -l.xdut.xtanka.xce1.lcore#branch
let ia2 = -l.xdut.xtanka.xce2.lcore#branch
let ib1 = -l.xdut.xtankb.xce1.lcore#branch
let ib2 = -l.xdut.xtankb.xce2.lcore#branch
write away_rf.raw ia1 ia2 ib1 ib2 v(xdut.a1c) v(xdut.a2c) v(xdut.b1c) v(xdut.b2c)

* Step back from the other level's operating point
echo supply_step: step back, input on
alterparam first=1
alterparam second=0
reset
tran 1.03627p 10n 0 1.03627p
linearize
let ia1 = -l.xdut.xtanka.xce1.lcore#branch
let ia2 = -l.xdut.xtanka.xce2.lcore#branch
let ib1 = -l.xdut.xtankb.xce1.lcore#branch
let ib2 = -l.xdut.xtankb.xce2.lcore#branch
write back_rf.raw ia1 ia2 ib1 ib2 v(xdut.a1c) v(xdut.a2c) v(xdut.b1c) v(xdut.b2c)

* Follow both edges for 1 us without the input, because the recovery is too
* long for the carrier's time steps
echo supply_step: step back, input off
alterparam rf=0
reset
tran 0.1n 1u 0 1n
let ia1 = -l.xdut.xtanka.xce1.lcore#branch
let ia2 = -l.xdut.xtanka.xce2.lcore#branch
let ib1 = -l.xdut.xtankb.xce1.lcore#branch
let ib2 = -l.xdut.xtankb.xce2.lcore#branch
write back_dc.raw ia1 ia2 ib1 ib2

echo supply_step: step away, input off
alterparam first=0
alterparam second=1
reset
tran 0.1n 1u 0 1n
let ia1 = -l.xdut.xtanka.xce1.lcore#branch
let ia2 = -l.xdut.xtanka.xce2.lcore#branch
let ib1 = -l.xdut.xtankb.xce1.lcore#branch
let ib2 = -l.xdut.xtankb.xce2.lcore#branch
write away_dc.raw ia1 ia2 ib1 ib2
.endc
.end
