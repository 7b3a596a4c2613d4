* Lumped 90-degree branch-line hybrid

* p2 lags p1 by 90 degrees and p3 by 180. The isolated port p4 is internal.
* Every arm and corner takes its own value, because the combiner is tuned
* for isolation between p2 and p3 rather than for balance. The defaults are
* the symmetric retune for Q of 12.
.subckt hybrid p1 p2 p3 vss lr12=0.2640n lr43=0.2640n lp14=0.3653n lp23=0.3653n
+ w1=13.745u w2=13.745u w3=13.745u w4=13.745u

* Series arms, Z_r = 35.4 ohm (0.2335 nH lossless)
xlr12 p1 p2 inductor l={lr12}
xlr43 p4 p3 inductor l={lr43}

* Shunt arms, Z_p = 50 ohm (0.3299 nH lossless)
xlp14 p1 p4 inductor l={lp14}
xlp23 p2 p3 inductor l={lp23}

* Corner capacitors, C_r + C_p less the 5 fF wire load
* 13.745 um gives 285.6 fF, the symmetric retune's 290.6 fF less the wire load.
xc1 p1 vss cap_cmim w={w1} l={w1}
xc2 p2 vss cap_cmim w={w2} l={w2}
xc3 p3 vss cap_cmim w={w3} l={w3}
xc4 p4 vss cap_cmim w={w4} l={w4}

* Corner wire loads
xw1 p1 vss cparasitic c=5f
xw2 p2 vss cparasitic c=5f
xw3 p3 vss cparasitic c=5f
xw4 p4 vss cparasitic c=5f

* Isolated-port termination
* 50 ohm: 43 ohm of body (260 ohm/sq, 1.655/10 sq) plus 7 ohm of heads at 10 um width
xr4 p4 vss vss rppd w=10u l=1.655u
.ends hybrid
