* Drawn ground of the RF benches

* Scale the wire estimate of the core (benches/wiring.inc), 0 leaves it out
.param wiring=1

* Return each stage's VSS pads to the port ground (benches/integration.inc)
.param llink=3p rlink=0.015

* Return the macro's VSS to the port ground through the drawn ground
.param lground=2p rground=0.01
lground vss groundr {lground}
rground groundr 0 {rground}
