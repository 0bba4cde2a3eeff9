necora whole amplifier from a supply ramp
.include ip/necora_core.spice
.include ip/necora.spice

vsup vdd 0 pwl(0 0 1e-05 {vdd})

* select and range drivers through 1 kOhm with 1 ns edges, high level at the rail;
* 42 to 41 falls on a tone peak (7.25 ms), unused selects are held low
vsel0 seldrv0 0 pwl(0 0 0.0095 0 0.009500001 {vdd} 0.0115 {vdd} 0.011500001 0)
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
rsel20 sel20 0 1k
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
vsel41 seldrv41 0 pwl(0 0 0.00725 0 0.007250001 {vdd} 0.0095 {vdd} 0.009500001 0)
rsel41 seldrv41 sel41 1k
vsel42 seldrv42 0 pwl(0 0 0.005 0 0.005000001 {vdd} 0.00725 {vdd} 0.007250001 0)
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
vsel82 seldrv82 0 pwl(0 0 1e-05 {vdd} 0.005 {vdd} 0.005000001 0 0.0115 0 0.011500001 {vdd})
rsel82 seldrv82 sel82 1k
vwide widedrv 0 pwl(0 0 0.00725 0 0.007250001 {vdd} 0.0115 {vdd} 0.011500001 0)
rwide widedrv wide_range 1k

* 200 ohm differential source, common mode from vcm; amplitude and dc offset change at zero
* crossings: 4.04 mV at code 82 over +2 mV and later -2 mV of offset, 40 mV at codes 42 and
* 41, 0.4 V at code 0 (a B-source pwl extrapolates its last segment, hence the far end point)
ecm srccm 0 vcm 0 1
voffset diff tone pwl(0 0.002 0.005 0.002 0.005000001 0 0.0115 0 0.011500001 -0.002)
btone tone 0 v = pwl(time, 0, 0.00404, 0.005, 0.00404, 0.005000001, 0.04, 0.0095, 0.04, 0.009500001, 0.4, 0.0115, 0.4, 0.011500001, 0.00404, 1, 0.00404) * sin(6283.18530718 * time)
esrcp srcp srccm diff 0 0.5
esrcn srcn srccm diff 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

.include bench/dut.inc

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(vcm) i(vsup)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1u 14.5m 0 1u
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let ocm = v(outp)/2 + v(outn)/2 - v(vcm)
wrdata function_tran.txt vod vid ocm
.endc
.end
