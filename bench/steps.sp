necora gain at every code
.include ip/necora_core.spice
.include ip/necora.spice
.param code=0 wide=1

vsup vdd 0 {vdd}
.include bench/selects.inc
.include bench/dut.inc

* 200 ohm differential source, common mode from vcm
ecm srccm 0 vcm 0 1
vdiff diff 0 dc 0 ac 1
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
set appendwrite
option numdgt=12
shell rm -f steps_gain.txt

* pin-to-pin gain at 1 kHz, code by code; the range pin drops at code 42
let k = 0
while k < 83
  if k > 0
    let previous = k - 1
    alter esel$&previous gain=0
    alter esel$&k gain=1
  end
  if k = 42
    alter ewide gain=0
  end
  ac lin 1 1k 1k
  let code = k
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata steps_gain.txt code gain
  destroy all
  let k = k + 1
end
.endc
.end
