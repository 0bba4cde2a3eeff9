necora_vcm block testbench
.include ip/necora_bias.spice
.include ip/necora_vcm.spice

vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
xbias vdd 0 ibn_ota ibp_ota ibn_vcm ibp_vcm necora_bias
xvcm vdd 0 ibn_vcm ibp_vcm vcm vwin necora_vcm

* ota bias diodes
xload_n ibn_ota ibn_ota 0 0 sg13_lv_nmos w=4u l=4u ng=1
xload_p ibp_ota ibp_ota vdd vdd sg13_lv_pmos w=8u l=4u ng=2

* gates on vcm: ota cmfb pair, bench follower, parking pmos with its plate
xgate_ota_n cmfb_d vcm cmfb_s 0 sg13_lv_nmos w=20u l=2u ng=4
xgate_follower follower_d vcm follower_s vdd sg13_lv_pmos w=20u l=1u ng=4
vbias_gates cmfb_d 0 {vdd / 2}
vbias_source cmfb_s 0 0.2
vbias_follower follower_s 0 {vdd - 0.2}
vbias_follower_d follower_d 0 0.1
xpark vcm park_gate plate vdd sg13_lv_pmos w=1u l=0.13u ng=1
vpark park_gate 0 0
xplate plate 0 cap_cmim w=20u l=20u

* gates on vwin: stage-1 cmfb reference
xgate_win cmfb_d vwin cmfb_s 0 sg13_lv_nmos w=10u l=1u ng=2

.nodeset v(xbias.nb)=0.2 v(xbias.nbc)=0.5 v(xbias.start)=0
.option method=gear reltol=1e-4
.save vcm vwin vdd ibn_vcm ibp_vcm i(vsupply)

.control
tran 10u 15m 0 20u

* settled levels
let vsg_wave = v(vdd) - v(ibp_vcm)
meas tran vcm_end avg v(vcm) from=14.5m to=15m
meas tran vwin_end avg v(vwin) from=14.5m to=15m
meas tran vsg_p avg vsg_wave from=14.5m to=15m
meas tran vgs_n avg v(ibn_vcm) from=14.5m to=15m
meas tran vdd_end avg v(vdd) from=14.5m to=15m
meas tran idd avg i(vsupply) from=14.5m to=15m
let vcm_error = abs(v(vcm) - vcm_end)
meas tran t_settle when vcm_error=1m cross=last
let vcm_v = vcm_end
let vwin_v = vwin_end
let vsg_p_v = vsg_p
let vgs_n_v = vgs_n
let vcm_first_order_v = (vdd_end - vsg_p + vgs_n) / 2
let vcm_offset_mv = (vcm_v - vcm_first_order_v) * 1e3
let idd_ua = -idd * 1e6
let vcm_settle_ms = t_settle * 1e3
print vcm_v vwin_v vcm_first_order_v vcm_offset_mv vsg_p_v vgs_n_v idd_ua vcm_settle_ms

* supply to vcm and vwin, small signal
* The nodesets steer this operating point into the running state, and op_running confirms it.
op
let op_running = v(ibn_vcm) gt 0.05
print op_running
ac dec 20 1 10meg
meas ac vcm_dc find vdb(vcm) at=1
meas ac vcm_10k find vdb(vcm) at=10k
meas ac vcm_2m56 find vdb(vcm) at=2.56meg
meas ac vwin_10k find vdb(vwin) at=10k
meas ac f_corner when vdb(vcm)=vcm_dc-3 fall=1
let vcm_supply_dc_db = vcm_dc
let vcm_supply_10k_db = vcm_10k
let vcm_supply_2m56_db = vcm_2m56
let vwin_supply_10k_db = vwin_10k
let vcm_corner_hz = f_corner
print vcm_supply_dc_db vcm_supply_10k_db vcm_supply_2m56_db vwin_supply_10k_db vcm_corner_hz
.endc

.end
