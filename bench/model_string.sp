necora model parameters: one string at every code
.param vcm_dc=0.6

vsup vdd 0 {vdd}
vcode code 0 dc 0
.include bench/selects_swept.inc
.include bench/model_string_dut.inc

* both ends at vcm, the input end moved by +-1 mV; the bus carries only the op-amp's gate load,
* as in the amplifier, so the tap switch carries no current
vref vcm 0 {vcm_dc}
vin in vcm dc 0
vout out vcm dc 0

* for the feedback capacitance the bus is held at vcm through a 0 V source
rhold bus hold 1e15
vhold hold vcm dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

dc vin -1m 1m 2m vcode 0 82 1
let code = v(code)
let tap = v(bus) - v(vcm)
let current = i(vin)
wrdata model_string_sweep.txt code tap current

* feedback capacitance seen from the output at 1 MHz, both ranges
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
