necora model parameters: one string at every code
.param vcm_dc=0.6

vsup vdd 0 {vdd}
vcode code 0 dc 0
.include bench/selects_swept.inc
.include bench/model_string_dut.inc

* The input end moves by +-1 mV around vcm. A bench amplifier of gain 1e6 drives the output
* end and holds the bus at vcm, as the op-amp does, so the selected switch carries no signal
* current and the off switches leak into a virtual ground, as in the amplifier. It stands in
* for the op-amp only in this deck, which takes the string's own ratios; the same bench then
* runs the whole amplifier on transistors. No source resistance or load is needed at dc.
vref vcm 0 {vcm_dc}
vin in vcm dc 0
eamp drive vcm bus vcm -1e6
vout out drive dc 0

* for the feedback capacitance the bus is held at vcm through a 0 V source
rhold bus hold 1e15
vhold hold vcm dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

dc vin -1m 1m 2m vcode 0 82 1
let code = v(code)
let output = v(out) - v(vcm)
let current = i(vin)
wrdata model_string_sweep.txt code output current

* feedback capacitance seen from the output at 1 MHz, both ranges, the bench amplifier off
alter @eamp[gain] = 0
alter rhold = 1m
alter @vin[acmag] = 0
alter @vout[acmag] = 1
alter @vcode[dc] = 82
ac lin 1 1meg 1meg
let cf_low = imag(i(vhold)) / (2 * pi * 1meg)
print cf_low
alter @vcode[dc] = 0
ac lin 1 1meg 1meg
let cf_wide = imag(i(vhold)) / (2 * pi * 1meg)
print cf_wide
.endc
.end
