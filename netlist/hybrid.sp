* Lumped 90-degree branch-line hybrid

* p2 lags p1 by 90 degrees and p3 by 180. The isolated port p4 is internal.
.subckt hybrid p1 p2 p3 vss

* Series arms, Z_r = 35.4 ohm
* 0.2335 nH lossless, retuned for Q of 12 (balance, match and loss)
xlr12 p1 p2 inductor l=0.2640n
xlr43 p4 p3 inductor l=0.2640n

* Shunt arms, Z_p = 50 ohm
* 0.3299 nH lossless, retuned for Q of 12
xlp14 p1 p4 inductor l=0.3653n
xlp23 p2 p3 inductor l=0.3653n

* Corner capacitors, C_r + C_p
* 290.6 fF retuned (318.3 fF lossless) less the 5 fF wire load, 13.745 um gives 285.6 fF
xc1 p1 vss cap_cmim w=13.745u l=13.745u
xc2 p2 vss cap_cmim w=13.745u l=13.745u
xc3 p3 vss cap_cmim w=13.745u l=13.745u
xc4 p4 vss cap_cmim w=13.745u l=13.745u

* Corner wire loads
xw1 p1 vss cparasitic c=5f
xw2 p2 vss cparasitic c=5f
xw3 p3 vss cparasitic c=5f
xw4 p4 vss cparasitic c=5f

* Isolated-port termination
* 50 ohm: 43 ohm of body (260 ohm/sq, 1.655/10 sq) plus 7 ohm of heads at 10 um width
xr4 p4 vss vss rppd w=10u l=1.655u
.ends hybrid
