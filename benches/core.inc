* Core with the inductors of both branches

xcore ain aout bin bout
+ a1b a1bb a1d a1c a1s a2b a2bb a2d a2c a2s
+ b1b b1bb b1d b1c b1s b2b b2bb b2d b2c b2s
+ iref ena enb vcc vss core
xtanka a1b a1bb a1d a1c a1s a2b a2bb a2d a2c a2s tanks
xtankb b1b b1bb b1d b1c b1s b2b b2bb b2d b2c b2s tanks
