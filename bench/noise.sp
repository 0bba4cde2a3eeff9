necora input noise at 40 dB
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
* source resistors kept noiseless so the figure is the amplifier's own
rsrcp srcp inp 100 noisy=0
rsrcn srcn inn 100 noisy=0

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
* closed-loop droop at 10 kHz against 1 kHz, from the same source and loads
ac dec 10 1k 10k
let gain_db = db(v(outp) - v(outn))
meas ac gain_1k_db find gain_db at=1k
meas ac gain_10k_db find gain_db at=10k
let droop_10k_db = gain_1k_db - gain_10k_db
print droop_10k_db

noise v(outp,outn) vdiff dec 20 100 10k
setplot noise2
let vn_in_uv = inoise_total * 1e6
let vn_out_uv = onoise_total * 1e6
print vn_in_uv vn_out_uv
setplot noise1
let vn_1k_nv = inoise_spectrum[20] * 1e9
print vn_1k_nv

* input-referred density for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
