necora distortion at 1 kHz and 40 dB
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0 offset=2m

vsup vdd 0 {vdd}
.include bench/selects.inc
.include bench/dut.inc

* 200 ohm differential source, common mode from vcm
* 4.04 mV peak gives 0.8 Vpp at the output after the 100/10k source divider; 2 mV of
* differential dc, the most the pin table allows from the driving stage, rides under it in
* either sign
ecm srccm 0 vcm 0 1
vdiff diff 0 dc {offset} ac 1 sin({offset} 4.04m 1k)
esrcp srcp srccm diff 0 0.5
esrcn srcn srccm diff 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) i(vsup)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5u 4m 0 0.5u
let vod = v(outp) - v(outn)
let vbus = v(xdut.vgn) - v(xdut.vgp)
wrdata thd_tran_plus.txt vod vbus
meas tran supply_current avg i(vsup) from=3m to=4m
let idd_ua = -supply_current * 1e6
print idd_ua

alterparam offset=-2m
reset
tran 0.5u 4m 0 0.5u
let vod = v(outp) - v(outn)
let vbus = v(xdut.vgn) - v(xdut.vgp)
wrdata thd_tran_minus.txt vod vbus

* open-loop gain of the op-amp at the third harmonic, for the open-loop HD3
ac lin 1 3k 3k
let gain_ol = (v(outp) - v(outn)) / (v(xdut.vgn) - v(xdut.vgp))
wrdata thd_ac.txt gain_ol
.endc
.end
