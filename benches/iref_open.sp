* ba24 bias with IREF open, transient from power-up
.include netlist/inductor.sp
.include netlist/tanks.sp
.option method=gear reltol=1e-4

* Ramp the supply and enables with no reference current
* The IREF pin connects to the core alone.
vsupply vdd 0 pwl(0 0 1n {vdd})
lsupply vdd lead 0.3n
rsupply lead vcc 0.2
.include benches/ground.inc
renable_a vdd ena 1k
renable_b vdd enb 1k

* Core, tanks and 50-ohm ports
.include benches/core.inc
rain ain_x 0 50
raout aout_x 0 50
rbin bin_x 0 50
rbout bout_x 0 50

.control
save v(iref) v(a1bb) v(a2bb) v(b1bb) v(b2bb)
save l.xtanka.xce1.lcore#branch l.xtanka.xce2.lcore#branch
save l.xtankb.xce1.lcore#branch l.xtankb.xce2.lcore#branch
echo iref_open: power-up with IREF open
tran 10n 8u 0 100n

* Take each stage current in its L_ce at the end
let ia1 = -l.xtanka.xce1.lcore#branch
let ia2 = -l.xtanka.xce2.lcore#branch
let ib1 = -l.xtankb.xce1.lcore#branch
let ib2 = -l.xtankb.xce2.lcore#branch
meas tran a1 avg ia1 from=7u to=8u
meas tran a2 avg ia2 from=7u to=8u
meas tran b1 avg ib1 from=7u to=8u
meas tran b2 avg ib2 from=7u to=8u
let open_stage_ua = 1e6*max(max(abs(a1), abs(a2)), max(abs(b1), abs(b2)))
echo open_stage_ua = $&open_stage_ua

* Take the highest base-bias node once the power-up charge has drained
* With no current in the feeds, each base-bias pin sits at its bias node.
let high_a = max(v(a1bb), v(a2bb))
let high_b = max(v(b1bb), v(b2bb))
meas tran bias_high max high_a from=6u to=8u
meas tran bias_high_b max high_b from=6u to=8u
let open_bias_mv = 1e3*max(bias_high, bias_high_b)
echo open_bias_mv = $&open_bias_mv

* Report the reference pin
meas tran iref_v avg v(iref) from=7u to=8u
let open_iref_mv = 1e3*iref_v
echo open_iref_mv = $&open_iref_mv
.endc
.end
