* Drawn ground of the RF benches

* Return the macro's VSS to the port ground through the drawn ground
.param lground=2p rground=0.01
lground vss groundr {lground}
rground groundr 0 {rground}
