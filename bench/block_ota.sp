necora_ota block bench, 40 dB loop
.include ip/necora_ota.spice
.param vcmref={(vdd - 0.19) / 2}

vsup vdd 0 {vdd}

* bias and references ideal, so that the op-amp is seen alone
vcmsrc vcm 0 {vcmref}
vwinsrc vwin 0 {vdd / 2}
iibn vdd ibn 1u
iibp ibp 0 1u

xdut vdd 0 vgn vgp opa_p opa_n vcm vwin ibn ibp s1cm s1cm outp outn necora_ota

* loop injection at the op-amp outputs, driving side opa_p and opa_n
vinjp outp opa_p dc 0 ac 0
vinjn outn opa_n dc 0 ac 0
iinjp 0 opa_p dc 0 ac 0
iinjn 0 opa_n dc 0 ac 0

* 200 ohm differential source, common mode at vcm
ecm srccm 0 vcm 0 1
vdiff diff 0 dc 0 ac 1
esrcp srcp srccm diff 0 0.5
esrcn srcn srccm diff 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

* code 82 taps, kit rppd
xrinp inp vgp 0 rppd w=1u l=38.5u
xroutp vgp outp 0 rppd w=1u l=3846u
xrinn inn vgn 0 rppd w=1u l=38.5u
xroutn vgn outn 0 rppd w=1u l=3846u

* bus and sampling loads
xcfp outp vgp cap_cmim w=25.8u l=25.8u
xcfn outn vgn cap_cmim w=25.8u l=25.8u
xswp vgp 0 cparasitic c=500f
xswn vgn 0 cparasitic c=500f
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
option numdgt=6
op

* stage-1 stack
let margin_ptail_v = @n.xdut.xptail.nsg13_lv_pmos[vds] - @n.xdut.xptail.nsg13_lv_pmos[vdss]
let margin_ppair_v = @n.xdut.xpp1.nsg13_lv_pmos[vds] - @n.xdut.xpp1.nsg13_lv_pmos[vdss]
let margin_npair_v = @n.xdut.xnp1.nsg13_lv_nmos[vds] - @n.xdut.xnp1.nsg13_lv_nmos[vdss]
let margin_ntail_v = @n.xdut.xntail.nsg13_lv_nmos[vds] - @n.xdut.xntail.nsg13_lv_nmos[vdss]
let v1cm_v = (v(xdut.v1p) + v(xdut.v1n)) / 2
let v1cm_offset_mv = (v1cm_v - v(vwin)) * 1000
let vocm_offset_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
let idd_ua = -i(vsup) * 1e6
let margin_tails = (margin_ptail_v + margin_ntail_v - abs(margin_ptail_v - margin_ntail_v)) / 2
let margin_pairs = (margin_ppair_v + margin_npair_v - abs(margin_ppair_v - margin_npair_v)) / 2
let stack_margin_min_v = (margin_tails + margin_pairs - abs(margin_tails - margin_pairs)) / 2
print margin_ptail_v margin_ppair_v margin_npair_v margin_ntail_v stack_margin_min_v
print v1cm_v v1cm_offset_mv vocm_offset_mv idd_ua

* open-loop gain read across the op-amp pins inside the loop
ac dec 20 1 100meg
let gain_ol = (v(outp) - v(outn)) / (v(vgn) - v(vgp))
let gain_ol_db = db(gain_ol)
meas ac ol_gain_db find gain_ol_db at=1
meas ac gain_100k_db find gain_ol_db at=100k
meas ac unity_hz when gain_ol_db=0
* gain-bandwidth from the one-pole region, because the gain flattens above 2 MHz
let gbw_mhz = 10^(gain_100k_db / 20) * 0.1
let unity_mhz = unity_hz / 1e6
print ol_gain_db gbw_mhz unity_mhz

* differential loop gain by Tian's method
set wr_singlescale
set wr_vecnames
option numdgt=12
alter vdiff acmag=0
alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_block_v.txt v(opa_p)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_block_i.txt i(vinjp)
.endc
.end
