necora gain control closing the loop from a release of hold
.include ip/necora_core.spice
.include ip/necora.spice
* a tone 3 dB over the over threshold (0.452 V peak at the output) with +2 mV of input dc,
* hold released once the amplifier has settled from its operating point without a select
.param offset=2m amplitude=4.566m frequency=5k release=0.2m stop=2.8m
.csparam stop={stop}

vsup vdd 0 {vdd}
vreset rst_n 0 pwl(0 0 5u 0 6u {vdd})
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
.include bench/agc_dut.inc

* the tone's frequency, written into the record for its post-processing
vfrequency frequency 0 dc {frequency}
rfrequency frequency 0 1meg

* 200 ohm differential source, common mode from vcm
ecm srccm 0 vcm 0 1
vdiff diff 0 dc {offset} sin({offset} {amplitude} {frequency})
esrcp srcp srccm diff 0 0.5
esrcn srcn srccm diff 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* reltol at 1e-3 takes a third fewer time points than 1e-4 here; the figures are a code sequence
* and a level, not a distortion. With gear the run stopped on a time step too small at 0.996 ms
* at tt (cause unrecorded, with itl4 and gmin raised too). Trapezoidal integration only moves the
* stop; where it now stops stands in the pending list under agc_settle.
.option method=trap reltol=1e-3 itl4=100
.save v(outp) v(outn) v(frequency) v(hold) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.5u $&stop 0 0.5u
let vod = v(outp) - v(outn)
wrdata agc_tran.txt vod v(frequency) v(hold) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.endc
.end
