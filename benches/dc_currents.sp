* ba24 DC terminal currents of the core's devices
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp
.option method=gear reltol=1e-4

* Ramp the supply, IREF and enables up together in 1 ns, as the power bench does
vsupply vdd 0 pwl(0 0 1n {vdd})
lsupply vdd lead 0.3n
rsupply lead vcc 0.2
iiref vdd iref pwl(0 0 1n 100u)
renable_a vdd ena 1k
renable_b vdd enb 1k
.include benches/ground.inc

xdut rfin rfout iref ena enb vcc vss ba24
rport1 rfin 0 50
rport2 rfout 0 50

.control
* Settle for 3 us, then print each device's currents at the last point
* An operating point would put the ramped sources at 0 V.
tran 5n 3u
let supply = -1e3*i(vsupply)
meas tran supply_ma avg supply from=2.8u to=3u

* Print the bipolar units' collector, base and emitter currents
foreach device xa1.xq1 xa1.xq2 xa1.xq3 xa1.xq4 xa1.xq5 xa1.xq6 xa1.xq7 xa1.xq8 xa1.xq9 xa2.xq1 xa2.xq2 xa2.xq3 xa2.xq4 xa2.xq5 xa2.xq6 xa2.xq7 xa2.xq8 xa2.xq9 xb1.xq1 xb1.xq2 xb1.xq3 xb1.xq4 xb1.xq5 xb1.xq6 xb1.xq7 xb1.xq8 xb1.xq9 xb2.xq1 xb2.xq2 xb2.xq3 xb2.xq4 xb2.xq5 xb2.xq6 xb2.xq7 xb2.xq8 xb2.xq9
  let current = @q.xdut.xcore.{$device}.qnpn13g2[ic]
  echo current $device collector = $&current
  let current = @q.xdut.xcore.{$device}.qnpn13g2[ib]
  echo current $device base = $&current
  let current = @q.xdut.xcore.{$device}.qnpn13g2[ie]
  echo current $device emitter = $&current
end
foreach device xmirror.xqref0 xmirror.xqref1 xmirror.xqref2 xmirror.xqref3 xmirror.xqmira0 xmirror.xqmira1 xmirror.xqmira2 xmirror.xqmira3 xmirror.xqmirb0 xmirror.xqmirb1 xmirror.xqmirb2 xmirror.xqmirb3 xmirror.xqrepa0 xmirror.xqrepa1 xmirror.xqrepb0 xmirror.xqrepb1
  let current = @q.xdut.xcore.{$device}.qnpn13g2[ic]
  echo current $device collector = $&current
  let current = @q.xdut.xcore.{$device}.qnpn13g2[ib]
  echo current $device base = $&current
  let current = @q.xdut.xcore.{$device}.qnpn13g2[ie]
  echo current $device emitter = $&current
end

* Print the body current of every rppd, from its first node to its second
foreach device xfa1 xfa2 xfb1 xfb2 xdqa xdqb xa1.xrf0 xa1.xrf1 xa1.xrbd xa1.xrsd xa2.xrf0 xa2.xrf1 xa2.xrbd xa2.xrsd xb1.xrf0 xb1.xrf1 xb1.xrbd xb1.xrsd xb2.xrf0 xb2.xrf1 xb2.xrbd xb2.xrsd
  let current = -@n.xdut.xcore.{$device}.nr1[ibody]
  echo current $device body = $&current
end
foreach device xmirror.xrrepa0 xmirror.xrrepa1 xmirror.xrrepa2 xmirror.xrrepa3 xmirror.xrrepa4 xmirror.xrrepa5 xmirror.xrrepa6 xmirror.xrrepa7 xmirror.xrrepa8 xmirror.xrrepb0 xmirror.xrrepb1 xmirror.xrrepb2 xmirror.xrrepb3 xmirror.xrrepb4 xmirror.xrrepb5 xmirror.xrrepb6 xmirror.xrrepb7 xmirror.xrrepb8 xmirror.xrsinka xmirror.xrsinkb
  let current = -@n.xdut.xcore.{$device}.nr1[ibody]
  echo current $device body = $&current
end

* Print the drain and source currents of every MOS device
foreach device xmirror.xmdioa xmirror.xmdiob xmirror.xmouta0 xmirror.xmouta1 xmirror.xmouta2 xmirror.xmouta3 xmirror.xmouta4 xmirror.xmouta5 xmirror.xmouta6 xmirror.xmouta7 xmirror.xmouta8 xmirror.xmouta9 xmirror.xmouta10 xmirror.xmouta11 xmirror.xmouta12 xmirror.xmouta13 xmirror.xmouta14 xmirror.xmoutb0 xmirror.xmoutb1 xmirror.xmoutb2 xmirror.xmoutb3 xmirror.xmoutb4 xmirror.xmoutb5 xmirror.xmoutb6 xmirror.xmoutb7 xmirror.xmoutb8 xmirror.xmoutb9 xmirror.xmoutb10 xmirror.xmoutb11 xmirror.xmoutb12 xmirror.xmoutb13 xmirror.xmoutb14 xmirror.xminvpa xmirror.xmbufpa xmirror.xmpulla xmirror.xminvpb xmirror.xmbufpb xmirror.xmpullb
  let current = @n.xdut.xcore.{$device}.nsg13_lv_pmos[ide]
  echo current $device drain = $&current
  let current = @n.xdut.xcore.{$device}.nsg13_lv_pmos[ise]
  echo current $device source = $&current
end
foreach device xmirror.xminvna xmirror.xmbufna xmirror.xmclampa xmirror.xminvnb xmirror.xmbufnb xmirror.xmclampb
  let current = @n.xdut.xcore.{$device}.nsg13_lv_nmos[ide]
  echo current $device drain = $&current
  let current = @n.xdut.xcore.{$device}.nsg13_lv_nmos[ise]
  echo current $device source = $&current
end
.endc
.end
