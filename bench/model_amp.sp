necora model against the transistors: gain at every code, noise and 20 kHz gain at codes 0 and 82
.include ip/necora.spice

vsup vdd 0 {vdd}
vcode code 0 dc 0
.include bench/selects_swept.inc
.include bench/dut.inc

* 200 ohm differential source, common mode from vcm; noiseless, so the noise is the amplifier's own
ecm srccm 0 vcm 0 1
vdiff diff 0 dc 0 ac 1
esrcp srcp srccm diff 0 0.5
esrcn srcn srccm diff 0 -0.5
rsrcp srcp inp 100 noisy=0
rsrcn srcn inn 100 noisy=0

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* gain from the source and from the pins, as the slope between -1 mV and +1 mV at every code
dc vdiff -1m 1m 2m vcode 0 82 1
let code = v(code)
let output = v(outp) - v(outn)
let pins = v(inp) - v(inn)
let source = v(srcp) - v(srcn)
wrdata model_amp_source.txt code output source
wrdata model_amp_pins.txt code output pins

* input-referred noise density and the gain at 20 kHz at both ends of the gain range
alter @vcode[dc] = 82
noise v(outp, outn) vdiff dec 20 100 10k
setplot noise1
wrdata model_amp_noise_c82.txt inoise_spectrum
setplot noise2
let noise_c82_uv = inoise_total * 1e6
print noise_c82_uv
ac lin 1 20k 20k
let tone_c82_db = db((v(outp) - v(outn)) / v(diff))
print tone_c82_db

alter @vcode[dc] = 0
noise v(outp, outn) vdiff dec 20 100 10k
setplot noise3
wrdata model_amp_noise_c0.txt inoise_spectrum
setplot noise4
let noise_c0_uv = inoise_total * 1e6
print noise_c0_uv
ac lin 1 20k 20k
let tone_c0_db = db((v(outp) - v(outn)) / v(diff))
print tone_c0_db
.endc
.end
