* Drawn ground of the RF benches

* Return each stage's strap to VSS through its estimated inductance
.param lreturn=7p

* Return the macro's VSS to the port ground through the drawn ground
.param lground=2p rground=0.01
lground vss groundr {lground}
rground groundr 0 {rground}
