Bias mirror bench

.include netlist/mirror.sp
.option method=gear reltol=1e-4

* Supply, reference and enables
* Step the supply to both ends after the corner figures are taken.
vsupply vcc 0 pwl(0 0 1u {vdd} 30u {vdd} 31u 1.08 60u 1.08 61u 1.32)
* IREF is drawn behind the ammeter, so ibias_ma counts it.
vmirror vcc vccm 0
iref vccm iref dc 100u
vena ena 0 pwl(0 0 1u {vdd} 30u {vdd} 31u 1.08 60u 1.08 61u 1.32)
venb enb 0 pwl(0 0 1u {vdd} 30u {vdd} 31u 1.08 60u 1.08 61u 1.32)

xdut iref ena enb biasa biasb 0 0 vccm 0 mirror

* Stage loads of branch A
vstagea vcc vcca 0
xqa1 vcca bba1 0 0 npn13G2 Nx=9
xra10 biasa feeda1 0 rppd w=1u l=1.485u
xra11 feeda1 bba1 0 rppd w=1u l=1.485u
xca1 bba1 0 cap_cmim w=25u l=25u
xqa2 vcca bba2 0 0 npn13G2 Nx=9
xra20 biasa feeda2 0 rppd w=1u l=1.485u
xra21 feeda2 bba2 0 rppd w=1u l=1.485u
xca2 bba2 0 cap_cmim w=25u l=25u

* Stage loads of branch B
vstageb vcc vccb 0
xqb1 vccb bbb1 0 0 npn13G2 Nx=9
xrb10 biasb feedb1 0 rppd w=1u l=1.485u
xrb11 feedb1 bbb1 0 rppd w=1u l=1.485u
xcb1 bbb1 0 cap_cmim w=25u l=25u
xqb2 vccb bbb2 0 0 npn13G2 Nx=9
xrb20 biasb feedb2 0 rppd w=1u l=1.485u
xrb21 feedb2 bbb2 0 rppd w=1u l=1.485u
xcb2 bbb2 0 cap_cmim w=25u l=25u

.control
save v(vcc) v(iref) i(vmirror) i(vstagea) i(vstageb)
save @q.xdut.xqrepa0.qnpn13g2[ic] @q.xdut.xqrepa1.qnpn13g2[ic]
save @q.xdut.xqrepb0.qnpn13g2[ic] @q.xdut.xqrepb1.qnpn13g2[ic]
save @n.xdut.xmouta0.nsg13_lv_pmos[vsat] @n.xdut.xmoutb0.nsg13_lv_pmos[vsat]
save @n.xdut.xmouta0.nsg13_lv_pmos[vdss] @n.xdut.xmouta0.nsg13_lv_pmos[vds]

* Settle from power-up
echo bias: power-up, then 1.08 V and 1.32 V
tran 20n 80u

* Sum the replica units
let replica_a = @q.xdut.xqrepa0.qnpn13g2[ic] + @q.xdut.xqrepa1.qnpn13g2[ic]
let replica_b = @q.xdut.xqrepb0.qnpn13g2[ic] + @q.xdut.xqrepb1.qnpn13g2[ic]
meas tran repa find replica_a at=30u
meas tran repb find replica_b at=30u
meas tran repa_early find replica_a at=20u
meas tran vsup find v(vcc) at=30u
meas tran vref find v(iref) at=30u
meas tran imir find i(vmirror) at=30u
meas tran istagea find i(vstagea) at=30u
meas tran istageb find i(vstageb) at=30u
meas tran vsata find @n.xdut.xmouta0.nsg13_lv_pmos[vsat] at=30u
meas tran vsatb find @n.xdut.xmoutb0.nsg13_lv_pmos[vsat] at=30u
meas tran vdsat find @n.xdut.xmouta0.nsg13_lv_pmos[vdss] at=30u
meas tran vdsa find @n.xdut.xmouta0.nsg13_lv_pmos[vds] at=30u

* Report the corner figures
* PSP gives vsat = vds - vdss (drain saturation voltage), both as magnitudes for PMOS.
let ireplica_a_ma = repa*1e3
let ireplica_b_ma = repb*1e3
let iref_headroom_v = vsup - vref
let pmos_margin_v = vsata
if vsatb < vsata
  let pmos_margin_v = vsatb
end
let pmos_vdsat_v = vdsat
let pmos_vds_v = vdsa
let ibias_ma = imir*1e3
let istage_a_ma = istagea*1e3
let istage_b_ma = istageb*1e3
let settle_error_pct = 100*abs(repa/repa_early - 1)
echo ireplica_a_ma = $&ireplica_a_ma
echo ireplica_b_ma = $&ireplica_b_ma
echo iref_headroom_v = $&iref_headroom_v
echo pmos_margin_v = $&pmos_margin_v
echo pmos_vdsat_v = $&pmos_vdsat_v
echo pmos_vds_v = $&pmos_vds_v
echo ibias_ma = $&ibias_ma
echo istage_a_ma = $&istage_a_ma
echo istage_b_ma = $&istage_b_ma
echo settle_error_pct = $&settle_error_pct

* Compare the replica at both supply ends
meas tran lowa find replica_a at=50u
meas tran lowb find replica_b at=50u
meas tran higha find replica_a at=79.5u
meas tran highb find replica_b at=79.5u
let span_a = 100*abs(higha/lowa - 1)
let span_b = 100*abs(highb/lowb - 1)
let ireplica_span_pct = span_a
if span_b > span_a
  let ireplica_span_pct = span_b
end
echo ireplica_span_pct = $&ireplica_span_pct
.endc

.end
