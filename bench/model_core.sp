necora model parameters: the core with both strings as its load
.param code=82 wide=0

vsup vdd 0 dc {vdd} ac 0
.include bench/selects.inc
.include bench/model_core_dut.inc

* string inputs at vcm through the 200 ohm source; vcm leaves its 64 Mohm filter, so it is buffered
ecm srccm 0 vcm 0 1
rsrcp srccm srcp 100
rsrcn srccm srcn 100

* loop closed at dc only: the buses reach the op-amp inputs through 1 GH, and the test signal
* comes in through 1 F, so the op-amp runs open loop at every frequency of interest. These
* bench elements serve only to characterise the core; the whole amplifier is run on its own.
lfbp busp vin 1g
lfbn busn vip 1g
vsig sig 0 dc 0 ac 1
esigp sigp 0 sig 0 0.5
esign sign 0 sig 0 -0.5
cinp sigp vip 1
cinn sign vin 1

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let vcm_dc = v(vcm)
let outcm_dc = (v(outp) + v(outn)) / 2
print vcm_dc outcm_dc

* open-loop gain
ac dec 20 0.1 100meg
let gain = (v(outp) - v(outn)) / (v(vip) - v(vin))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata model_core_gain.txt gain_re gain_im

* input-referred noise density; the source sees the op-amp's differential input through 1 F
noise v(outp, outn) vsig dec 20 10 100k
setplot noise1
wrdata model_core_noise.txt inoise_spectrum

* supply to vcm and to the output common mode
alter @vsig[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 1 100k
let vcm_re = real(v(vcm))
let vcm_im = imag(v(vcm))
let outcm_re = real((v(outp) + v(outn)) / 2)
wrdata model_core_supply.txt vcm_re vcm_im outcm_re
.endc
.end
