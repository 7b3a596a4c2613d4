* Common-emitter stage with pi-type parallel resonance

* L_be (base to bb), L_bc (base to dcb) and L_ce (col to sup) are off-core.
* The feed rppd must be R_rep / nx, so that the stage runs at nx times the
* replica current and its base-current drop matches the replica's.
.subckt stage in base bb dcb col sup bias vss nx=6 win=25.8u wm=4.17u wd=25.8u lf=2.97u
+ wbd=10u lbd=0.9u
xcin in base cap_cmim w={win} l={win}  $ input DC block, 1.0 pF (a1 uses 0.3 pF, see core)
xq col base vss vss npn13G2 Nx={nx}  $ 6 emitters at 1 mA each, Cbc 10.8 fF at 24.125 GHz
xcm base col cap_cmim w={wm} l={wm}  $ C_M 26.8 fF: with Cbc it is the 37.6 fF that 1.2 nH less the DC block resonates
xcd dcb col cap_cmim w={wd} l={wd}  $ L_bc DC block, 1.0 pF = 27 x (C_M + Cbc); the larger block raised K at fast_cold

* Base bias
xrf bias bb vss rppd w=1u l={lf}  $ 833 ohm = 5 kohm / 6
xrbd bb bbd vss rppd w={wbd} l={lbd}  $ 30 ohm (10 ohm in a1) damps the L_be return below the band for K above 1
xcbb bbd vss cap_cmim w=25.8u l=25.8u  $ 1.0 pF, 6.6 ohm at 24.125 GHz

* Supply return
xrsd sup supd vss rppd w=10u l=0.9u  $ 30 ohm damps the L_ce return below the band
xcs supd vss cap_cmim w=36.5u l=36.5u  $ 2.0 pF, own decoupling of this stage's sup node
.ends stage
