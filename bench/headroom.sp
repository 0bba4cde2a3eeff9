necora stage-1 headroom at the operating point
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

* copies of the stack devices for vdsat
* Device probes do not survive extraction, so tools/stack_copies.py finds each stack device by
* its connections in the simulated netlist and copies it at bench level, on buffered copies of
* its terminal voltages (nodes stack_sp, stack_v1n and so on). Only the copies are probed.
.include stack_copies.inc

.option method=gear reltol=1e-4
.save v(vdd) v(vcm) v(xdut.xcore.vwin) v(stack_vdd) v(stack_v1p) v(stack_v1n)
.save v(stack_sp) v(stack_sn) v(stack_ptail_g) v(stack_ntail_g)
.save @n.xrptail.nsg13_lv_pmos[vdss] @n.xrpp1.nsg13_lv_pmos[vdss] @n.xrpp2.nsg13_lv_pmos[vdss]
.save @n.xrnp1.nsg13_lv_nmos[vdss] @n.xrnp2.nsg13_lv_nmos[vdss] @n.xrntail.nsg13_lv_nmos[vdss]

.control
* the operating point must hold through a transient, which a dead self-biased state would
* leave; the ramp from zero is the startup bench's case, and vcm would need milliseconds
* there. The pair margins are the distances of V1 to the edges of its window.
tran 1u 200u
let last = length(time) - 1
let sp = v(stack_sp)[last]
let sn = v(stack_sn)[last]
let v1p = v(stack_v1p)[last]
let v1n = v(stack_v1n)[last]
* vwin is probed by name, and a name that the netlist lacks would be made anew at 0 V
let order = (sp gt v(vcm)[last]) * (sn lt v(vcm)[last]) * (v1p gt sn) * (v1p lt sp) * (v1n gt sn) * (v1n lt sp)
let order = order * (v(stack_ntail_g)[last] gt 0.1) * (v(stack_ptail_g)[last] lt v(vdd)[last] - 0.1)
let order = order * (v(xdut.xcore.vwin)[last] gt 0.1) * (abs(v(stack_vdd)[last] - v(vdd)[last]) lt 1m)
if order = 0
  echo "Error: the stack nodes of the core are out of order"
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
