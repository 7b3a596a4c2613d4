* ba24 supply power and bias, transient from power-up
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp
.option method=gear reltol=1e-4

* Ramp the supply, IREF and enables up together in 1 ns
vsupply vdd 0 pwl(0 0 1n {vdd})
lsupply vdd lead 0.3n
rsupply lead vcc 0.2
iiref vdd iref pwl(0 0 1n 100u)
renable_a vdd ena 1k
renable_b vdd enb 1k
.include benches/ground.inc

xdut rfin rfout iref ena enb vcc vss ba24
rport1 rfin 0 50
rport2 rfout 0 50

.control
save v(vdd) i(vsupply) v(iref) v(xdut.a1c) v(xdut.a2c) v(xdut.b1c) v(xdut.b2c)
save @l.xdut.xtanka.xce1.lcore[i] @l.xdut.xtanka.xce2.lcore[i] @l.xdut.xtankb.xce1.lcore[i] @l.xdut.xtankb.xce2.lcore[i]
save l.xdut.llink_a1#branch l.xdut.llink_a2#branch l.xdut.llink_b1#branch l.xdut.llink_b2#branch
save v(xdut.xcore.biasa) v(xdut.xcore.biasb) v(xdut.a2bb) v(xdut.b2bb)

* Run 3 us, because the mirror gate charges its PMOS array from 100 uA and the
* bias takes about 1 us to settle
tran 2n 3u

* Average the supply power over the last 200 ns
let supply_mw = -v(vdd)*i(vsupply)*1e3
meas tran pdc_mw avg supply_mw from=2.8u to=3u

* Read each stage current in its L_ce, where it flows from sup to col
let stage_a1 = -1e3*@l.xdut.xtanka.xce1.lcore[i]
let stage_a2 = -1e3*@l.xdut.xtanka.xce2.lcore[i]
let stage_b1 = -1e3*@l.xdut.xtankb.xce1.lcore[i]
let stage_b2 = -1e3*@l.xdut.xtankb.xce2.lcore[i]
meas tran i_a1_ma avg stage_a1 from=2.8u to=3u
meas tran i_a2_ma avg stage_a2 from=2.8u to=3u
meas tran i_b1_ma avg stage_b1 from=2.8u to=3u
meas tran i_b2_ma avg stage_b2 from=2.8u to=3u

* Average the collector DC voltages
meas tran vc_a1_v avg v(xdut.a1c) from=2.8u to=3u
meas tran vc_a2_v avg v(xdut.a2c) from=2.8u to=3u
meas tran vc_b1_v avg v(xdut.b1c) from=2.8u to=3u
meas tran vc_b2_v avg v(xdut.b2c) from=2.8u to=3u

* Compare each stage with its replica in emitter current
* The replica's emitters share the last stage's strap, so the replica current
* is that strap's current less the last stage's own emitter current. That is
* its L_ce current, with the 1/576 share of the inductor model's parallel
* resistor, and its base current through the 894-ohm feed.
let strap_a1 = l.xdut.llink_a1#branch
let strap_a2 = l.xdut.llink_a2#branch
let strap_b1 = l.xdut.llink_b1#branch
let strap_b2 = l.xdut.llink_b2#branch
let feed_a2 = (v(xdut.xcore.biasa) - v(xdut.a2bb))/894
let feed_b2 = (v(xdut.xcore.biasb) - v(xdut.b2bb))/894
meas tran ea1 avg strap_a1 from=2.8u to=3u
meas tran ea2 avg strap_a2 from=2.8u to=3u
meas tran eb1 avg strap_b1 from=2.8u to=3u
meas tran eb2 avg strap_b2 from=2.8u to=3u
meas tran base_a2 avg feed_a2 from=2.8u to=3u
meas tran base_b2 avg feed_b2 from=2.8u to=3u
let last_a = 1e-3*i_a2_ma*577/576 + base_a2
let last_b = 1e-3*i_b2_ma*577/576 + base_b2
let replica_a = ea2 - last_a
let replica_b = eb2 - last_b
let replica_a_ma = 1e3*replica_a
let replica_b_ma = 1e3*replica_b
let stage_replica_a1 = ea1/replica_a
let stage_replica_a2 = last_a/replica_a
let stage_replica_b1 = eb1/replica_b
let stage_replica_b2 = last_b/replica_b
echo replica_a_ma = $&replica_a_ma
echo replica_b_ma = $&replica_b_ma
echo stage_replica_a1 = $&stage_replica_a1
echo stage_replica_a2 = $&stage_replica_a2
echo stage_replica_b1 = $&stage_replica_b1
echo stage_replica_b2 = $&stage_replica_b2

* Take the IREF headroom
* The mirror PMOS margin above saturation is read in the bias bench, because
* the extracted core numbers its devices anew.
let headroom = v(vdd) - v(iref)
meas tran iref_headroom_v avg headroom from=2.8u to=3u
.endc
.end
