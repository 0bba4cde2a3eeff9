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

.option method=gear reltol=1e-4
.save v(vdd) v(vcm) v(xdut.xcore.vwin) v(xdut.xcore.xota.v1p) v(xdut.xcore.xota.v1n)
.save @n.xdut.xcore.xota.xptail.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xptail.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xota.xpp1.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xpp1.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xota.xpp2.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xpp2.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xota.xnp1.nsg13_lv_nmos[vds] @n.xdut.xcore.xota.xnp1.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xota.xnp2.nsg13_lv_nmos[vds] @n.xdut.xcore.xota.xnp2.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xota.xntail.nsg13_lv_nmos[vds] @n.xdut.xcore.xota.xntail.nsg13_lv_nmos[vdss]

.control
* the operating point must hold through a transient, which a dead self-biased state would
* leave; the ramp from zero is the startup bench's case, and vcm would need milliseconds
* there. The pair margins are the distances of V1 to the edges of its window.
tran 1u 200u
let last = length(time) - 1
let margin_ptail = (abs(@n.xdut.xcore.xota.xptail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xptail.nsg13_lv_pmos[vdss]))[last]
let margin_pp1 = (abs(@n.xdut.xcore.xota.xpp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xpp1.nsg13_lv_pmos[vdss]))[last]
let margin_pp2 = (abs(@n.xdut.xcore.xota.xpp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xpp2.nsg13_lv_pmos[vdss]))[last]
let margin_np1 = (abs(@n.xdut.xcore.xota.xnp1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xota.xnp1.nsg13_lv_nmos[vdss]))[last]
let margin_np2 = (abs(@n.xdut.xcore.xota.xnp2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xota.xnp2.nsg13_lv_nmos[vdss]))[last]
let margin_ntail = (abs(@n.xdut.xcore.xota.xntail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xota.xntail.nsg13_lv_nmos[vdss]))[last]
let margin_ppair_v = (margin_pp1 + margin_pp2 - abs(margin_pp1 - margin_pp2)) / 2
let margin_npair_v = (margin_np1 + margin_np2 - abs(margin_np1 - margin_np2)) / 2
let margin_ptail_v = margin_ptail
let margin_ntail_v = margin_ntail
let margin_tails = (margin_ptail_v + margin_ntail_v - abs(margin_ptail_v - margin_ntail_v)) / 2
let margin_pairs = (margin_ppair_v + margin_npair_v - abs(margin_ppair_v - margin_npair_v)) / 2
let stack_margin_min_v = (margin_tails + margin_pairs - abs(margin_tails - margin_pairs)) / 2
let v1_cm = (v(xdut.xcore.xota.v1p) + v(xdut.xcore.xota.v1n)) / 2
let v1_offset_mv = (v1_cm[last] - v(xdut.xcore.vwin)[last]) * 1e3
let vcm_v = v(vcm)[last]
print margin_ptail_v margin_ppair_v margin_npair_v margin_ntail_v stack_margin_min_v v1_offset_mv vcm_v
.endc
.end
