* Common-emitter stage with pi-type parallel resonance

* L_be (base to bb), L_bc (base to dcb) and L_ce (col to sup) are off-core.
* The emitters and both decoupling capacitors return to emit, the stage's own
* ground strap, which meets VSS only outside the core.
* The device is nine separate unit instances, as the layout draws them, so
* that each keeps its own mismatch draw. The feed is two rppd segments and
* the replica's base resistor nine of the same, so that the stage runs at
* 4.5 times the replica current and its base-current drop matches the
* replica's, heads included.
.subckt stage in base bb dcb col sup emit bias vss win=36.1u wm=3.4u wd=25.8u
+ wbd=10u lbd=0.9u
xcin in base cap_cmim w={win} l={win}  $ 2.0 pF interstage block (a1 uses 0.3 pF, see core); 1 pF let K fall below 1 near 9 GHz
xcm base col cap_cmim w={wm} l={wm}  $ C_M 17.9 fF, cut from 26.8 fF once nine units brought more Cbc; L_bc stays at 1.2 nH

* Unit devices, 0.7 mA each
xq1 col base emit vss npn13G2 Nx=1
xq2 col base emit vss npn13G2 Nx=1
xq3 col base emit vss npn13G2 Nx=1
xq4 col base emit vss npn13G2 Nx=1
xq5 col base emit vss npn13G2 Nx=1
xq6 col base emit vss npn13G2 Nx=1
xq7 col base emit vss npn13G2 Nx=1
xq8 col base emit vss npn13G2 Nx=1
xq9 col base emit vss npn13G2 Nx=1

* L_bc DC block
xcd dcb col cap_cmim w={wd} l={wd}  $ 1.0 pF, well above 5 x (C_M + Cbc); a smaller block lowered K at fast_cold

* Base bias
xrf0 bias feed vss rppd w=1u l=1.485u  $ 447 ohm a segment, 894 ohm in all
xrf1 feed bb vss rppd w=1u l=1.485u
xrbd bb bbd vss rppd w={wbd} l={lbd}  $ 30 ohm (10 ohm in a1) damps the L_be return below the band
xcbb bbd emit cap_cmim w=25.8u l=25.8u  $ 1.0 pF, 6.6 ohm at 24.125 GHz

* Supply return
xrsd sup supd vss rppd w=10u l=0.9u  $ 30 ohm damps the L_ce return below the band
xcs supd emit cap_cmim w=36.5u l=36.5u  $ 2.0 pF, own decoupling of this stage's sup node
.ends stage
