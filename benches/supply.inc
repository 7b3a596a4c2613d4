* Supply lead, bias current and enables of the RF benches

* Feed VCC through 0.3 nH and 0.2 ohm of package lead
vsupply vdd 0 {vdd}
lsupply vdd lead 0.3n
rsupply lead vcc 0.2

.include benches/ground.inc

* Draw IREF from the supply into the macro
iiref vdd iref 100u

* Enable both branches through a driver's output resistance
renable_a vdd ena 1k
renable_b vdd enb 1k
