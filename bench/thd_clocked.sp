necora distortion at 1 kHz and 40 dB with the detector clocked
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0 offset=2m
* clocked from 1945 periods on, 0.1 ms before the analysed period of the tone
.param clk_start=1.8994140625m

vsup vdd 0 {vdd}
.include bench/selects.inc
.include bench/dut_clocked.inc

* as the thd bench, with +2 mV of input dc only; the detector's clock is 1024 times the tone,
* so a kick that follows its decisions repeats with every period of the tone
ecm srccm 0 vcm 0 1
vdiff diff 0 dc {offset} sin({offset} 4.04m 1k)
esrcp srcp srccm diff 0 0.5
esrcn srcn srccm diff 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(clk) i(vsup)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5u 3m 0 0.5u
let vod = v(outp) - v(outn)
wrdata thd_clocked_tran.txt vod v(clk)
meas tran supply_current avg i(vsup) from=2m to=3m
let idd_ua = -supply_current * 1e6
print idd_ua
.endc
.end
