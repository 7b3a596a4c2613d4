* ba24 stage gains and loaded Q of the resonant nodes, branch A
.include netlist/inductor.sp
.include netlist/tanks.sp
.include benches/supply.inc

.include benches/core.inc

* 50-ohm source and loads, branch B terminated
vsource source 0 dc 0 ac 1
rsource source ain_x 50
rload aout_x 0 50
rterminate_in bin_x 0 50
rterminate_out bout_x 0 50

* Test currents into the resonant nodes, one at a time
iprobe1 0 a1b dc 0 ac 0
iprobe2 0 a1c dc 0 ac 0
iprobe3 0 a2b dc 0 ac 0
iprobe4 0 a2c dc 0 ac 0

.control
op
let idd_ma = -1000*i(vsupply)
echo idd_ma = $&idd_ma

* Gain of each stage, base to collector, and of the branch
ac lin 1 24.125g 24.125g
let stage1 = db(v(a1c)/v(a1b))
let stage2 = db(v(a2c)/v(a2b))
let branch = db(2*v(aout_x))
echo stage1_gain_db = $&stage1
echo stage2_gain_db = $&stage2
echo branch_s21_db = $&branch
alter vsource acmag=0

* Loaded Q of each node from the -3 dB width of its impedance
foreach probe 1 2 3 4
  alter iprobe$probe acmag=1
  ac lin 841 8g 50g
  if $probe = 1
    let z = mag(v(a1b))
    set name = q_a1_base
  end
  if $probe = 2
    let z = mag(v(a1c))
    set name = q_a1_col
  end
  if $probe = 3
    let z = mag(v(a2b))
    set name = q_a2_base
  end
  if $probe = 4
    let z = mag(v(a2c))
    set name = q_a2_col
  end
  let half = vecmax(z)/sqrt(2)
  meas ac flow when z=$&half rise=last
  meas ac fhigh when z=$&half fall=last
  let q = sqrt(flow*fhigh)/(fhigh-flow)
  echo $name = $&q
  alter iprobe$probe acmag=0
end
.endc
.end
