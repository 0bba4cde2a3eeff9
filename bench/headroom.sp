necora stage-1 headroom at the operating point
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0

vsup vdd 0 {vdd}
.include bench/selects.inc
.include bench/dut.inc

* quiet 200 ohm source, common mode from vcm
ecm srccm 0 vcm 0 1
rsrcp srccm inp 100
rsrcn srccm inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* replicas of the stack devices for vdsat
* Device probes do not survive extraction, so each stack device is copied at bench level with
* its own terminal voltages and only the copy is probed. The copies draw no current from the core.
* The nets carry the extracted core's names (xota_sp). A name that the netlist lacks would be
* made anew by these sources and read 0 V, so the control block checks the stack's order and
* that both tail gates sit between the rails first.
eptail_d ptail_d 0 xdut.xcore.xota_sp 0 1
eptail_g ptail_g 0 xdut.xcore.ibp_ota 0 1
eptail_s ptail_s 0 vdd 0 1
xrptail ptail_d ptail_g ptail_s ptail_s sg13_lv_pmos w=288u l=24u ng=72
epp1_d pp1_d 0 xdut.xcore.xota_v1n 0 1
epp1_g pp1_g 0 xdut.vgn 0 1
epp1_s pp1_s 0 xdut.xcore.xota_sp 0 1
xrpp1 pp1_d pp1_g pp1_s pp1_s sg13_lv_pmos w=112u l=2.3u ng=8
epp2_d pp2_d 0 xdut.xcore.xota_v1p 0 1
epp2_g pp2_g 0 xdut.vgp 0 1
xrpp2 pp2_d pp2_g pp1_s pp1_s sg13_lv_pmos w=112u l=2.3u ng=8
enp1_d np1_d 0 xdut.xcore.xota_v1n 0 1
enp1_s np1_s 0 xdut.xcore.xota_sn 0 1
xrnp1 np1_d pp1_g np1_s 0 sg13_lv_nmos w=112u l=2.3u ng=8
xrnp2 pp2_d pp2_g np1_s 0 sg13_lv_nmos w=112u l=2.3u ng=8
entail_g ntail_g 0 xdut.s1cm 0 1
xrntail np1_s ntail_g 0 0 sg13_lv_nmos w=48u l=8u ng=12

.option method=gear reltol=1e-4
.save v(vdd) v(vcm) v(xdut.xcore.vwin) v(xdut.xcore.xota_v1p) v(xdut.xcore.xota_v1n)
.save v(xdut.xcore.xota_sp) v(xdut.xcore.xota_sn) v(xdut.s1cm) v(xdut.xcore.ibp_ota)
.save @n.xrptail.nsg13_lv_pmos[vdss] @n.xrpp1.nsg13_lv_pmos[vdss] @n.xrpp2.nsg13_lv_pmos[vdss]
.save @n.xrnp1.nsg13_lv_nmos[vdss] @n.xrnp2.nsg13_lv_nmos[vdss] @n.xrntail.nsg13_lv_nmos[vdss]

.control
* the operating point must hold through a transient, which a dead self-biased state would
* leave; the ramp from zero is the startup bench's case, and vcm would need milliseconds
* there. The pair margins are the distances of V1 to the edges of its window.
tran 1u 200u
let last = length(time) - 1
let sp = v(xdut.xcore.xota_sp)[last]
let sn = v(xdut.xcore.xota_sn)[last]
let v1p = v(xdut.xcore.xota_v1p)[last]
let v1n = v(xdut.xcore.xota_v1n)[last]
let order = (sp gt v(vcm)[last]) * (sn lt v(vcm)[last]) * (v1p gt sn) * (v1p lt sp) * (v1n gt sn) * (v1n lt sp)
let order = order * (v(xdut.s1cm)[last] gt 0.1) * (v(xdut.xcore.ibp_ota)[last] lt v(vdd)[last] - 0.1)
if order = 0
  echo "Error: the stack nodes of the core were not found or are out of order"
end
let margin_ptail = v(vdd)[last] - sp - abs(@n.xrptail.nsg13_lv_pmos[vdss][last])
let margin_pp1 = sp - v1n - abs(@n.xrpp1.nsg13_lv_pmos[vdss][last])
let margin_pp2 = sp - v1p - abs(@n.xrpp2.nsg13_lv_pmos[vdss][last])
let margin_np1 = v1n - sn - abs(@n.xrnp1.nsg13_lv_nmos[vdss][last])
let margin_np2 = v1p - sn - abs(@n.xrnp2.nsg13_lv_nmos[vdss][last])
let margin_ntail = sn - abs(@n.xrntail.nsg13_lv_nmos[vdss][last])
let margin_ppair_v = (margin_pp1 + margin_pp2 - abs(margin_pp1 - margin_pp2)) / 2
let margin_npair_v = (margin_np1 + margin_np2 - abs(margin_np1 - margin_np2)) / 2
let margin_ptail_v = margin_ptail
let margin_ntail_v = margin_ntail
let margin_tails = (margin_ptail_v + margin_ntail_v - abs(margin_ptail_v - margin_ntail_v)) / 2
let margin_pairs = (margin_ppair_v + margin_npair_v - abs(margin_ppair_v - margin_npair_v)) / 2
let stack_margin_min_v = (margin_tails + margin_pairs - abs(margin_tails - margin_pairs)) / 2
let v1_offset_mv = ((v1p + v1n) / 2 - v(xdut.xcore.vwin)[last]) * 1e3
let vcm_v = v(vcm)[last]
print margin_ptail_v margin_ppair_v margin_npair_v margin_ntail_v stack_margin_min_v v1_offset_mv vcm_v
.endc
.end
