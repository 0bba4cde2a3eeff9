necora bad inputs at tt for the real-number model
.include ip/necora_core.spice
.include ip/necora.spice

* supply ramp, then a dip to 0.2 V below the rail at 13 ms
vsup vdd 0 pwl(0 0 10u {vdd} 13m {vdd} 13.1m {vdd - 0.2})

* select and range drivers from the rail through 1 kOhm with 1 ns edges, unused selects low
bsel0 seldrv0 0 v = v(vdd) * pwl(time, 0, 0, 0.011, 0, 0.011000001, 1, 0.013, 1, 0.013000001, 0, 1, 0)
rsel0 seldrv0 sel0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k
rsel5 sel5 0 1k
rsel6 sel6 0 1k
rsel7 sel7 0 1k
rsel8 sel8 0 1k
rsel9 sel9 0 1k
rsel10 sel10 0 1k
rsel11 sel11 0 1k
rsel12 sel12 0 1k
rsel13 sel13 0 1k
rsel14 sel14 0 1k
rsel15 sel15 0 1k
rsel16 sel16 0 1k
rsel17 sel17 0 1k
rsel18 sel18 0 1k
rsel19 sel19 0 1k
bsel20 seldrv20 0 v = v(vdd) * pwl(time, 0, 0, 0.007, 0, 0.007000001, 1, 0.011, 1, 0.011000001, 0, 1, 0)
rsel20 seldrv20 sel20 1k
rsel21 sel21 0 1k
rsel22 sel22 0 1k
rsel23 sel23 0 1k
rsel24 sel24 0 1k
rsel25 sel25 0 1k
rsel26 sel26 0 1k
rsel27 sel27 0 1k
rsel28 sel28 0 1k
rsel29 sel29 0 1k
rsel30 sel30 0 1k
rsel31 sel31 0 1k
rsel32 sel32 0 1k
rsel33 sel33 0 1k
rsel34 sel34 0 1k
rsel35 sel35 0 1k
rsel36 sel36 0 1k
rsel37 sel37 0 1k
rsel38 sel38 0 1k
rsel39 sel39 0 1k
rsel40 sel40 0 1k
rsel41 sel41 0 1k
bsel42 seldrv42 0 v = v(vdd) * pwl(time, 0, 0, 0.004, 0, 0.004000001, 1, 0.006, 1, 0.006000001, 0, 1, 0)
rsel42 seldrv42 sel42 1k
rsel43 sel43 0 1k
rsel44 sel44 0 1k
rsel45 sel45 0 1k
rsel46 sel46 0 1k
rsel47 sel47 0 1k
rsel48 sel48 0 1k
rsel49 sel49 0 1k
rsel50 sel50 0 1k
rsel51 sel51 0 1k
rsel52 sel52 0 1k
rsel53 sel53 0 1k
rsel54 sel54 0 1k
rsel55 sel55 0 1k
rsel56 sel56 0 1k
rsel57 sel57 0 1k
rsel58 sel58 0 1k
rsel59 sel59 0 1k
rsel60 sel60 0 1k
rsel61 sel61 0 1k
rsel62 sel62 0 1k
rsel63 sel63 0 1k
rsel64 sel64 0 1k
rsel65 sel65 0 1k
rsel66 sel66 0 1k
rsel67 sel67 0 1k
rsel68 sel68 0 1k
rsel69 sel69 0 1k
rsel70 sel70 0 1k
rsel71 sel71 0 1k
rsel72 sel72 0 1k
rsel73 sel73 0 1k
rsel74 sel74 0 1k
rsel75 sel75 0 1k
rsel76 sel76 0 1k
rsel77 sel77 0 1k
rsel78 sel78 0 1k
rsel79 sel79 0 1k
rsel80 sel80 0 1k
rsel81 sel81 0 1k
bsel82 seldrv82 0 v = v(vdd) * pwl(time, 0, 1, 0.006, 1, 0.006000001, 0, 0.013, 0, 0.013000001, 1, 1, 1)
rsel82 seldrv82 sel82 1k
bwide widedrv 0 v = v(vdd) * pwl(time, 0, 0, 0.007, 0, 0.007000001, 1, 0.009, 1, 0.009000001, 0, 0.011, 0, 0.011000001, 1, 0.013, 1, 0.013000001, 0, 1, 0)
rwide widedrv wide_range 1k

* 200 ohm differential source, common mode from vcm
ecm srccm 0 vcm 0 1
bdiff diff 0 v = pwl(time, 0, 0.001, 0.003, 0.001, 0.003000001, -0.001, 0.004, -0.001, 0.004000001, 0.001, 0.005, 0.001, 0.005000001, -0.001, 0.0065, -0.001, 0.006500001, 0.001, 0.007, 0.001, 0.007000001, 0.01, 0.008, 0.01, 0.008000001, -0.01, 0.01, -0.01, 0.010000001, 0.01, 0.011, 0.01, 0.011000001, 1.2, 0.012, 1.2, 0.012000001, -1.2, 0.013, -1.2, 0.013000001, 0.001, 0.015, 0.001, 0.015000001, -0.001, 1, -0.001)
esrcp srcp srccm diff 0 0.5
esrcn srcn srccm diff 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

.include bench/dut.inc

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vcm) v(diff) v(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1u 16m 0 1u
let vod = v(outp) - v(outn)
wrdata model_bad_inputs_tran.txt vod v(diff) v(vcm) v(outp) v(outn) v(vdd)

* vcm after power-up and after the dip
meas tran vcm_0m5_v find v(vcm) at=0.5m
meas tran vcm_1m_v find v(vcm) at=1m
meas tran vcm_2m_v find v(vcm) at=2m
meas tran vcm_3m_v find v(vcm) at=3m
meas tran vcm_12m95_v find v(vcm) at=12.95m
meas tran vcm_15m95_v find v(vcm) at=15.95m

* code 82 alone
meas tran od_a find vod at=2.95m
meas tran od_b find vod at=3.95m
let gain_82_db = db(abs((od_a - od_b) / 2m))

* codes 82 and 42 both high
meas tran od_c find vod at=4.95m
meas tran od_d find vod at=5.95m
let gain_82_42_db = db(abs((od_c - od_d) / 2m))

* no select high: drift over 0.45 ms, then the response to a 2 mV source step
meas tran od_e find vod at=6.05m
meas tran od_f find vod at=6.45m
meas tran od_g find vod at=6.95m
let none_drift_mv = (od_f - od_d) * 1e3
let none_step_mv = (od_g - od_f) * 1e3

* code 20 in its own range and in the wrong one
meas tran od_h find vod at=7.95m
meas tran od_i find vod at=8.95m
meas tran od_j find vod at=9.95m
meas tran od_k find vod at=10.95m
let gain_20_db = db(abs((od_h - od_i) / 20m))
let gain_20_wrong_db = db(abs((od_k - od_j) / 20m))

* code 0 overdriven by 1.2 V of source each way
meas tran outp_low_v find v(outp) at=11.95m
meas tran outn_high_v find v(outn) at=11.95m
meas tran outp_high_v find v(outp) at=12.95m
meas tran outn_low_v find v(outn) at=12.95m

* code 82 with the rail 0.2 V low
meas tran od_l find vod at=14.95m
meas tran od_m find vod at=15.95m
let gain_82_low_supply_db = db(abs((od_l - od_m) / 2m))

print gain_82_db gain_82_42_db none_drift_mv none_step_mv gain_20_db gain_20_wrong_db gain_82_low_supply_db
print od_a od_b od_d od_e od_f od_g
.endc
.end
