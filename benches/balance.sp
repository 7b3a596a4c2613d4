* ba24 last-collector balance at 24.125 GHz
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp
.include benches/supply.inc

xdut rfin rfout iref ena enb vcc vss ba24
vsource source 0 dc 0 ac 1
rsource source rfin 50
rload rfout 0 50

.control
ac lin 1 24.125g 24.125g

* Compare the last collectors, then the first ones
let collector_ratio_db = db(v(xdut.b2c)/v(xdut.a2c))
let first_ratio_db = db(v(xdut.b1c)/v(xdut.a1c))
let balance_db = abs(collector_ratio_db)
echo balance_db = $&balance_db
echo collector_ratio_db = $&collector_ratio_db
echo first_ratio_db = $&first_ratio_db
.endc
.end
