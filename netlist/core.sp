* ba24 core, both branches and the bias mirror
.include stage.sp
.include mirror.sp

.subckt core ain aout bin bout a1b a1bb a1d a1c a1s a2b a2bb a2d a2c a2s
+ b1b b1bb b1d b1c b1s b2b b2bb b2d b2c b2s a1e a2e b1e b2e a1l a2l b1l b2l
+ iref ena enb vcc vss

* Branch A
xa1 ain a1b a1bb a1d a1c a1s a1e biasa vss stage win=14.1u wbd=20u lbd=0.5u  $ 0.3 pF input block and 10 ohm bb damping, for K above 1 from 10 to 14 GHz
xa2 a1l a2b a2bb a2d a2c a2s a2e biasa vss stage
xdqa a1c a1s vss rppd w=5.5u l=0.5u  $ de-Q, 35 ohm held the interstage Q at 3 on the schematic; 3.06 to 3.57 after the extracted-core retune
xoa a2l aout cap_cmim w=25.8u l=25.8u  $ output DC block, 1.0 pF
xfa1 vcc a1s vss rppd w=20u l=0.5u  $ 10 ohm feed isolates the stage from the supply lead
xfa2 vcc a2s vss rppd w=20u l=1.305u  $ 20 ohm, 0.13 V drop keeps the last collector's peak under 1.5 V at 1.32 V

* Branch B
xb1 bin b1b b1bb b1d b1c b1s b1e biasb vss stage win=14.1u wbd=20u lbd=0.5u
xb2 b1l b2b b2bb b2d b2c b2s b2e biasb vss stage
xdqb b1c b1s vss rppd w=5.5u l=0.5u
xob b2l bout cap_cmim w=25.8u l=25.8u
xfb1 vcc b1s vss rppd w=20u l=0.5u
xfb2 vcc b2s vss rppd w=20u l=1.305u

* Supply decoupling
xcvcc vcc vss cap_cmim w=57.7u l=57.7u  $ 5.0 pF

* Bias, each replica returning to its last stage's strap
xmirror iref ena enb biasa biasb a2e b2e vcc vss mirror
.ends core
