* Core with the inductors of both branches

xcore ain aout bin bout
+ a1b a1bb a1d a1c a1s a2b a2bb a2d a2c a2s
+ b1b b1bb b1d b1c b1s b2b b2bb b2d b2c b2s
+ a1e a2e b1e b2e a1l a2l b1l b2l iref ena enb vcc vss core

* Wires on the core, from each pin to its outer node pin_x
.include benches/wiring.inc

* Tanks on the outer nodes
xtanka a1b_x a1bb_x a1d_x a1c_x a1s_x a2b_x a2bb_x a2d_x a2c_x a2s_x tanks
xtankb b1b_x b1bb_x b1d_x b1c_x b1s_x b2b_x b2bb_x b2d_x b2c_x b2s_x tanks

* Each stage's ground strap to the port ground
.include benches/integration.inc
