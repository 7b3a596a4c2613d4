Branch-line hybrid between 50-ohm ports
.option num_threads=1
.include netlist/inductor.sp

* Ports: p1 input, p2 through, p3 coupled
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50

xdut p1 p2 p3 0 hybrid

.control
* Sweep in 125 MHz steps so that 24.0, 24.125 and 24.25 GHz are points
sp lin 9 23.75g 24.75g

* Pick 24.125 GHz
let s11 = S_1_1[3]
let s21 = S_2_1[3]
let s31 = S_3_1[3]
let s32 = S_3_2[3]

* Reduce to figures
let hybrid_loss_db = -10*log10(mag(s21)^2 + mag(s31)^2)
let hybrid_balance_db = db(s21) - db(s31)
let hybrid_phase_deg = ph(s31/s21)*180/3.141592653589793
let hybrid_s11_db = db(s11)
let hybrid_isolation_db = db(s32)

echo hybrid_loss_db = $&hybrid_loss_db
echo hybrid_balance_db = $&hybrid_balance_db
echo hybrid_phase_deg = $&hybrid_phase_deg
echo hybrid_s11_db = $&hybrid_s11_db
echo hybrid_isolation_db = $&hybrid_isolation_db
.endc
.end
