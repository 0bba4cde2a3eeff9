necora gain at every code
.include ip/necora_core.spice
.include ip/necora.spice

vsup vdd 0 {vdd}
vcode code 0 dc 0
.include bench/selects_swept.inc
.include bench/dut.inc

* 200 ohm differential source, common mode from vcm
ecm srccm 0 vcm 0 1
vdiff diff 0 dc 0
esrcp srcp srccm diff 0 0.5
esrcn srcn srccm diff 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* pin-to-pin gain at every code from the slope between -1 mV and +1 mV of input
* The code is swept as a dc source, so each code's operating point starts from its neighbour's
* instead of from zero. The slope differs from the 1 kHz gain by at most 0.006 dB (code 82,
* slow_cold) and the steps by at most 0.0005 dB.
dc vdiff -1m 1m 2m vcode 0 82 1
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let code = v(code)
wrdata steps_sweep.txt code output input
.endc
.end
