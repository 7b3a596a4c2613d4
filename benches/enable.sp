Branch enable bench

.include netlist/inductor.sp
.include netlist/tanks.sp
.option method=gear reltol=1e-4

* Supply lead and reference current
vsupply vdd 0 pwl(0 0 1n {vdd})
lsupply vdd lead 0.3n
rsupply lead vcc 0.2
iiref vdd iref pwl(0 0 1n 100u)
.include benches/ground.inc

* Enables through a driver's output resistance, 100 ps edges
* ENA is low from 10 us to 20 us, ENB from 30 us to 40 us.
vena enadrive 0 pwl(0 0 1n {vdd} 10u {vdd} 10.0001u 0 20u 0 20.0001u {vdd})
renable_a enadrive ena 1k
venb enbdrive 0 pwl(0 0 1n {vdd} 30u {vdd} 30.0001u 0 40u 0 40.0001u {vdd})
renable_b enbdrive enb 1k

* Core, tanks and 50-ohm ports
.include benches/core.inc
rain ain_x 0 50
raout aout_x 0 50
rbin bin_x 0 50
rbout bout_x 0 50

.control
save v(vcc) @l.xtanka.xce1.lcore[i] @l.xtanka.xce2.lcore[i] @l.xtankb.xce1.lcore[i] @l.xtankb.xce2.lcore[i]
save v(xcore.xmirror.gatea) v(xcore.xmirror.gateb)
echo enable: power-up, ENA low at 10 us, ENB low at 30 us
tran 5n 50u

* Read each stage current in its L_ce, where it flows from sup to col
let ia1 = -@l.xtanka.xce1.lcore[i]
let ia2 = -@l.xtanka.xce2.lcore[i]
let ib1 = -@l.xtankb.xce1.lcore[i]
let ib2 = -@l.xtankb.xce2.lcore[i]
let ia = ia1 + ia2
let ib = ib1 + ib2

* Sample each phase just before the next edge
meas tran a_on find ia at=9.9u
meas tran a_off find ia at=19.9u
meas tran a_back find ia at=29.9u
meas tran a_boff find ia at=39.9u
meas tran a_end find ia at=49.9u
meas tran b_on find ib at=9.9u
meas tran b_aoff find ib at=19.9u
meas tran b_back find ib at=29.9u
meas tran b_off find ib at=39.9u
meas tran b_end find ib at=49.9u
meas tran a1_on find ia1 at=9.9u
meas tran a1_off find ia1 at=19.9u
meas tran a2_on find ia2 at=9.9u
meas tran a2_off find ia2 at=19.9u
meas tran b1_on find ib1 at=29.9u
meas tran b1_off find ib1 at=39.9u
meas tran b2_on find ib2 at=29.9u
meas tran b2_off find ib2 at=39.9u

* Time each branch to fall below 1% and to return within 1%
* The times start at -1, so that a branch that never switches still leaves
* its current ratios to be judged instead of voiding the run.
let a_fall_at = -1
let a_rise_at = -1
let b_fall_at = -1
let b_rise_at = -1
let up_at = -1
let a_fall = ia/a_on - 0.01
let a_rise = abs(ia/a_back - 1) - 0.01
let b_fall = ib/b_back - 0.01
let b_rise = abs(ib/b_end - 1) - 0.01
meas tran a_fall_at when a_fall=0 cross=last from=10u to=19.9u
meas tran a_rise_at when a_rise=0 cross=last from=20u to=29.9u
meas tran b_fall_at when b_fall=0 cross=last from=30u to=39.9u
meas tran b_rise_at when b_rise=0 cross=last from=40u to=49.9u
let up_error = abs(ia/a_on - 1) - 0.01
meas tran up_at when up_error=0 cross=last from=0 to=9.9u

* Check that the pull-up holds the mirror gate at VCC against its npn
let drop_a = v(vcc) - v(xcore.xmirror.gatea)
let drop_b = v(vcc) - v(xcore.xmirror.gateb)
meas tran a_drop find drop_a at=19.9u
meas tran b_drop find drop_b at=39.9u

* Report branch A
let ena_on_ma = a_on*1e3
let ena_off_ratio = a1_off/a1_on
if a2_off/a2_on > ena_off_ratio
  let ena_off_ratio = a2_off/a2_on
end
let ena_other_ratio = b_aoff/b_on
let ena_recover_ratio = a_back/a_on
echo ena_on_ma = $&ena_on_ma
echo ena_off_ratio = $&ena_off_ratio
echo ena_other_ratio = $&ena_other_ratio
echo ena_recover_ratio = $&ena_recover_ratio
if a_fall_at > 0
  let ena_off_ns = (a_fall_at - 10u)*1e9
  echo ena_off_ns = $&ena_off_ns
end
if a_rise_at > 0
  let ena_settle_ns = (a_rise_at - 20u)*1e9
  echo ena_settle_ns = $&ena_settle_ns
end
let ena_gate_drop_mv = a_drop*1e3
echo ena_gate_drop_mv = $&ena_gate_drop_mv

* Report branch B
let enb_on_ma = b_back*1e3
let enb_off_ratio = b1_off/b1_on
if b2_off/b2_on > enb_off_ratio
  let enb_off_ratio = b2_off/b2_on
end
let enb_other_ratio = a_boff/a_back
let enb_recover_ratio = b_end/b_back
echo enb_on_ma = $&enb_on_ma
echo enb_off_ratio = $&enb_off_ratio
echo enb_other_ratio = $&enb_other_ratio
echo enb_recover_ratio = $&enb_recover_ratio
if b_fall_at > 0
  let enb_off_ns = (b_fall_at - 30u)*1e9
  echo enb_off_ns = $&enb_off_ns
end
if b_rise_at > 0
  let enb_settle_ns = (b_rise_at - 40u)*1e9
  echo enb_settle_ns = $&enb_settle_ns
end
let enb_gate_drop_mv = b_drop*1e3
echo enb_gate_drop_mv = $&enb_gate_drop_mv

* Report the power-up settling
if up_at > 0
  let powerup_settle_ns = up_at*1e9
  echo powerup_settle_ns = $&powerup_settle_ns
end
.endc

.end
