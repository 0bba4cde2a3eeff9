necora output common mode after a source common-mode step
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0 step=50m edge=1u rise=50u fall=550u

vsup vdd 0 {vdd}
.include bench/selects.inc
.include bench/dut.inc

* quiet 200 ohm source, common mode from vcm, stepped up by 50 mV and back with 1 us edges
ecm srcref 0 vcm 0 1
vcmstep srccm srcref pwl(0 0 {rise} 0 {rise + edge} {step} {fall} {step} {fall + edge} 0)
rsrcp srccm inp 100
rsrcn srccm inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vcm)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

foreach code 82 0
  if $code = 82
    alterparam wide=0
  else
    alterparam wide=1
  end
  alterparam code=$code
  reset
  tran 0.1u 1.05m 0 0.1u
  let ocm = v(outp)/2 + v(outn)/2 - v(vcm)
  if $code = 82
    wrdata cm_step_c82.txt ocm
  else
    wrdata cm_step_c0.txt ocm
  end
  destroy all
end
.endc
.end
