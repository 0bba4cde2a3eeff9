necora noise spectrum at 40 dB for the model's noise record
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0

vsup vdd 0 {vdd}
.include bench/selects.inc
.include bench/dut.inc

* 200 ohm differential source, common mode from vcm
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
noise v(outp,outn) vdiff dec 20 10 100k
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
let vn_1k_nv = inoise_spectrum[40] * 1e9
print vn_1k_nv
.endc
.end
