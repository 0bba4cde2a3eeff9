necora_bias block testbench
.include ip/necora_bias.spice

* supplies: three ramps, two dips, a sensitivity run and a low-headroom copy
vramp1 vdd1 0 pwl(0 0 100n {vdd})
vramp2 vdd2 0 pwl(0 0 10u {vdd})
vramp3 vdd3 0 pwl(0 0 1m {vdd})
vramp4 vdd4 0 pwl(0 0 10u {vdd} 1.2m {vdd} 1.201m 0.5 1.3m 0.5 1.301m {vdd})
vramp5 vdd5a 0 pwl(0 0 10u {vdd - 0.03} 1.2m {vdd - 0.03} 1.4m {vdd + 0.03} 2m {vdd + 0.03})
vripple vdd5 vdd5a sin(0 10m 10k 1.6m)
vramp6 vdd6 0 pwl(0 0 10u {vdd})
vramp7 vdd7 0 pwl(0 0 10u {vdd} 1.2m {vdd} 1.201m 0 1.3m 0 1.301m {vdd})

* one copy per supply
xbias1 vdd1 0 ibn_ota1 ibp_ota1 ibn_vcm1 ibp_vcm1 necora_bias
xbias2 vdd2 0 ibn_ota2 ibp_ota2 ibn_vcm2 ibp_vcm2 necora_bias
xbias3 vdd3 0 ibn_ota3 ibp_ota3 ibn_vcm3 ibp_vcm3 necora_bias
xbias4 vdd4 0 ibn_ota4 ibp_ota4 ibn_vcm4 ibp_vcm4 necora_bias
xbias5 vdd5 0 ibn_ota5 ibp_ota5 ibn_vcm5 ibp_vcm5 necora_bias
xbias6 vdd6 0 ibn_ota6 ibp_ota6 ibn_vcm6 ibp_vcm6 necora_bias
xbias7 vdd7 0 ibn_ota7 ibp_ota7 ibn_vcm7 ibp_vcm7 necora_bias

* ota and replica diodes as loads
vsense_n1 ibn_ota1 load_n1 0
xload_n1 load_n1 load_n1 0 0 sg13_lv_nmos w=4u l=4u ng=1
vsense_p1 load_p1 ibp_ota1 0
xload_p1 load_p1 load_p1 vdd1 vdd1 sg13_lv_pmos w=8u l=4u ng=2
xrep_n1 ibn_vcm1 ibn_vcm1 0 0 sg13_lv_nmos w=14u l=2.3u ng=1
xrep_p1 ibp_vcm1 ibp_vcm1 vdd1 vdd1 sg13_lv_pmos w=14u l=2.3u ng=1

vsense_n2 ibn_ota2 load_n2 0
xload_n2 load_n2 load_n2 0 0 sg13_lv_nmos w=4u l=4u ng=1
vsense_p2 load_p2 ibp_ota2 0
xload_p2 load_p2 load_p2 vdd2 vdd2 sg13_lv_pmos w=8u l=4u ng=2
vsense_nv2 ibn_vcm2 rep_n2 0
xrep_n2 rep_n2 rep_n2 0 0 sg13_lv_nmos w=14u l=2.3u ng=1
vsense_pv2 rep_p2 ibp_vcm2 0
xrep_p2 rep_p2 rep_p2 vdd2 vdd2 sg13_lv_pmos w=14u l=2.3u ng=1

vsense_n3 ibn_ota3 load_n3 0
xload_n3 load_n3 load_n3 0 0 sg13_lv_nmos w=4u l=4u ng=1
vsense_p3 load_p3 ibp_ota3 0
xload_p3 load_p3 load_p3 vdd3 vdd3 sg13_lv_pmos w=8u l=4u ng=2
xrep_n3 ibn_vcm3 ibn_vcm3 0 0 sg13_lv_nmos w=14u l=2.3u ng=1
xrep_p3 ibp_vcm3 ibp_vcm3 vdd3 vdd3 sg13_lv_pmos w=14u l=2.3u ng=1

vsense_n4 ibn_ota4 load_n4 0
xload_n4 load_n4 load_n4 0 0 sg13_lv_nmos w=4u l=4u ng=1
vsense_p4 load_p4 ibp_ota4 0
xload_p4 load_p4 load_p4 vdd4 vdd4 sg13_lv_pmos w=8u l=4u ng=2
xrep_n4 ibn_vcm4 ibn_vcm4 0 0 sg13_lv_nmos w=14u l=2.3u ng=1
xrep_p4 ibp_vcm4 ibp_vcm4 vdd4 vdd4 sg13_lv_pmos w=14u l=2.3u ng=1

vsense_n5 ibn_ota5 load_n5 0
xload_n5 load_n5 load_n5 0 0 sg13_lv_nmos w=4u l=4u ng=1
vsense_p5 load_p5 ibp_ota5 0
xload_p5 load_p5 load_p5 vdd5 vdd5 sg13_lv_pmos w=8u l=4u ng=2
xrep_n5 ibn_vcm5 ibn_vcm5 0 0 sg13_lv_nmos w=14u l=2.3u ng=1
xrep_p5 ibp_vcm5 ibp_vcm5 vdd5 vdd5 sg13_lv_pmos w=14u l=2.3u ng=1

vsense_n7 ibn_ota7 load_n7 0
xload_n7 load_n7 load_n7 0 0 sg13_lv_nmos w=4u l=4u ng=1
vsense_p7 load_p7 ibp_ota7 0
xload_p7 load_p7 load_p7 vdd7 vdd7 sg13_lv_pmos w=8u l=4u ng=2
xrep_n7 ibn_vcm7 ibn_vcm7 0 0 sg13_lv_nmos w=14u l=2.3u ng=1
xrep_p7 ibp_vcm7 ibp_vcm7 vdd7 vdd7 sg13_lv_pmos w=14u l=2.3u ng=1

* weak diodes hold the ota loads 0.5 V or more from their rails
vsense_n6 ibn_ota6 load_n6 0
xload_n6 load_n6 load_n6 0 0 sg13_lv_nmos w=0.5u l=8u ng=1
vsense_p6 load_p6 ibp_ota6 0
xload_p6 load_p6 load_p6 vdd6 vdd6 sg13_lv_pmos w=1u l=8u ng=1
xrep_n6 ibn_vcm6 ibn_vcm6 0 0 sg13_lv_nmos w=14u l=2.3u ng=1
xrep_p6 ibp_vcm6 ibp_vcm6 vdd6 vdd6 sg13_lv_pmos w=14u l=2.3u ng=1

.option method=gear reltol=1e-4
.save i(vramp2) i(vsense_n1) i(vsense_p1) i(vsense_n2) i(vsense_p2) i(vsense_nv2) i(vsense_pv2)
.save i(vsense_n3) i(vsense_p3) i(vsense_n4) i(vsense_p4) i(vsense_n5) i(vsense_p5)
.save i(vsense_n6) i(vsense_p6) i(vsense_n7) i(vsense_p7) load_n6 load_p6 vdd6

.control
tran 1u 2m 0 2u

* settled currents
meas tran ibn_ota avg i(vsense_n2) from=1.1m to=1.2m
meas tran ibp_ota avg i(vsense_p2) from=1.1m to=1.2m
meas tran ibn_vcm avg i(vsense_nv2) from=1.1m to=1.2m
meas tran ibp_vcm avg i(vsense_pv2) from=1.1m to=1.2m
meas tran idd avg i(vramp2) from=1.1m to=1.2m
let ibn_ota_ua = ibn_ota * 1e6
let ibp_ota_ua = ibp_ota * 1e6
let ibn_vcm_ua = ibn_vcm * 1e6
let ibp_vcm_ua = ibp_vcm * 1e6
let idd_ua = -idd * 1e6
let iref_ua = (ibn_ota_ua + ibp_ota_ua) / 8
let iown_ua = idd_ua - ibn_ota_ua - ibp_ota_ua - ibn_vcm_ua - ibp_vcm_ua

* start-up after each ramp and after both dips
* The reference keeps running at 0.5 V, so only the dip to 0 V makes the start-up act again.
meas tran ibn_fast avg i(vsense_n1) from=1.9m to=2m
meas tran ibp_fast avg i(vsense_p1) from=1.9m to=2m
meas tran ibn_slow avg i(vsense_n3) from=1.9m to=2m
meas tran ibp_slow avg i(vsense_p3) from=1.9m to=2m
meas tran ibn_dip avg i(vsense_n4) from=1.9m to=2m
meas tran ibp_dip avg i(vsense_p4) from=1.9m to=2m
meas tran ibn_zero avg i(vsense_n7) from=1.9m to=2m
meas tran ibp_zero avg i(vsense_p7) from=1.9m to=2m
let ramps_running = (ibn_fast gt 5e-7) + (ibp_fast gt 5e-7) + (ibn_slow gt 5e-7) + (ibp_slow gt 5e-7) + (ibn_dip gt 5e-7) + (ibp_dip gt 5e-7) + (ibn_zero gt 5e-7) + (ibp_zero gt 5e-7) + (ibn_ota gt 5e-7) + (ibp_ota gt 5e-7)
let startup_ok = ramps_running gt 9.5
let starts_failed = 10 - ramps_running

* supply sensitivity, static and at 10 kHz
meas tran ibn_low avg i(vsense_n5) from=1.1m to=1.2m
meas tran ibp_low avg i(vsense_p5) from=1.1m to=1.2m
meas tran ibn_high avg i(vsense_n5) from=1.5m to=1.6m
meas tran ibp_high avg i(vsense_p5) from=1.5m to=1.6m
meas tran ibn_ripple pp i(vsense_n5) from=1.8m to=2m
meas tran ibp_ripple pp i(vsense_p5) from=1.8m to=2m
let ibn_ota_dc_pct_v = 100 * (ibn_high - ibn_low) / ibn_low / 0.06
let ibp_ota_dc_pct_v = 100 * (ibp_high - ibp_low) / ibp_low / 0.06
let ibn_ota_10k_pct_v = 100 * ibn_ripple / ibn_high / 0.02
let ibp_ota_10k_pct_v = 100 * ibp_ripple / ibp_high / 0.02

* outputs into the weak diodes
meas tran ibn_head avg i(vsense_n6) from=1.9m to=2m
meas tran ibp_head avg i(vsense_p6) from=1.9m to=2m
meas tran vload_n avg v(load_n6) from=1.9m to=2m
meas tran vload_p avg v(load_p6) from=1.9m to=2m
meas tran vdd_6 avg v(vdd6) from=1.9m to=2m
let ibn_ota_headroom_pct = 100 * (ibn_head - ibn_ota) / ibn_ota
let ibp_ota_headroom_pct = 100 * (ibp_head - ibp_ota) / ibp_ota
let vload_n_v = vload_n
let vload_p_v = vdd_6 - vload_p

print iref_ua iown_ua ibn_ota_ua ibp_ota_ua ibn_vcm_ua ibp_vcm_ua idd_ua
print startup_ok starts_failed
print ibn_ota_dc_pct_v ibp_ota_dc_pct_v ibn_ota_10k_pct_v ibp_ota_10k_pct_v
print ibn_ota_headroom_pct ibp_ota_headroom_pct vload_n_v vload_p_v
.endc

.end
