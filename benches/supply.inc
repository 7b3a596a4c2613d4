* Supply lead, bias current and enables of the RF benches

* Feed VCC through 0.3 nH and 0.2 ohm of package lead
vsupply vdd 0 {vdd}
lsupply vdd lead 0.3n
rsupply lead vcc 0.2

.include benches/ground.inc

* Draw IREF from the supply into the macro
iiref vdd iref 100u

* Drive each enable through a driver's output resistance
* A level of 0 holds that branch off from the operating point onwards, so the
* bias needs no settling time after it.
.param ena_level=1 enb_level=1
vena enadrive 0 {ena_level*vdd}
venb enbdrive 0 {enb_level*vdd}
renable_a enadrive ena 1k
renable_b enbdrive enb 1k
