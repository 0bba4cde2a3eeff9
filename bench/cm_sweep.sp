necora gain and distortion with the source common mode away from vcm
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0 cm_offset=0 amplitude=4.04m

vsup vdd 0 {vdd}
.include bench/selects.inc
.include bench/dut.inc

* 200 ohm differential source, common mode cm_offset away from vcm
* amplitude gives 0.8 Vpp at the output after the source divider: 4.04 mV peak at code 82,
* 0.4489 V peak at code 0
ecm srcref 0 vcm 0 1
vcmoffset srccm srcref dc {cm_offset}
vdiff diff 0 dc 0 sin(0 {amplitude} 1k)
esrcp srcp srccm diff 0 0.5
esrcn srcn srccm diff 0 -0.5
rsrcp srcp inp 100
rsrcn srcn inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(vcm)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

foreach code 82 0
  if $code = 82
    alterparam wide=0
    alterparam amplitude=4.04m
  else
    alterparam wide=1
    alterparam amplitude=0.4489
  end
  alterparam code=$code
  reset
  tran 0.5u 4m 0 0.5u
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  let ocm = v(outp)/2 + v(outn)/2 - v(vcm)
  if $code = 82
    wrdata cm_sweep_c82.txt vod vid ocm
  else
    wrdata cm_sweep_c0.txt vod vid ocm
  end
  destroy all
end
.endc
.end
