* Lumped inductor, Q of 12 at 24.125 GHz

* Series and parallel loss, each a Q of 24 at f0
.subckt inductor p n l=0.3n f0=24.125g
.param xl = {6.283185307179586*f0*l}
lcore p mid {l}
rseries mid n {xl/24}
rparallel p n {24*xl}
.ends inductor
