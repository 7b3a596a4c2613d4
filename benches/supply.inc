* Supply lead, bias current and enables of the RF benches

* VCC reaches the macro through 0.3 nH and 0.2 ohm of package lead
vsupply vdd 0 {vdd}
lsupply vdd lead 0.3n
rsupply lead vcc 0.2

* IREF flows from the supply into the macro
iiref vdd iref 100u

* Both branches enabled through a driver's output resistance
renable vdd enable 1k
