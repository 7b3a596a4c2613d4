* Stage of the small core: two units and a de-Q resistor
.subckt stage col sup emit bias vss
xq1 col base emit vss npn13G2 Nx=1
xq2 col base emit vss npn13G2 Nx=1
xdq col sup vss rppd w=5.5u l=0.5u  $ de-Q
xrb bias base vss rppd w=1u l=1.485u
.ends stage
