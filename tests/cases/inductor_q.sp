* Inductor model Q at 24.125 GHz
.include netlist/inductor.sp

* One ampere into each inductor, so its voltage is its impedance
iprobe1 0 node1 dc 0 ac 1
xsmall node1 0 inductor l=0.1n
iprobe2 0 node2 dc 1 ac 1
xlarge node2 0 inductor l=1.2n

.control
ac lin 1 24.125g 24.125g
let q_small = imag(v(node1))/real(v(node1))
let q_large = imag(v(node2))/real(v(node2))
let l_small = imag(v(node1))/(2*3.141592653589793*24.125e9)
echo q_small = $&q_small
echo q_large = $&q_large
echo l_small = $&l_small
op
let r_dc = v(node2)
echo r_dc_large = $&r_dc
.endc
.end
