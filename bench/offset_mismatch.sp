necora untrimmed output offset at codes 82 and 0
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0

vsup vdd 0 {vdd}
.include bench/selects.inc
.include bench/dut.inc

* 200 ohm differential source at vcm, no dc between the inputs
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
* The offset is referred to the input through the gain that the same sample shows at 10 Hz,
* signed, so that an inverting gain gives the input dc that would cause the output dc.
foreach code 82 0
  if $code = 0
    alterparam wide=1
  else
    alterparam wide=0
  end
  alterparam code=$code
  reset

  op
  let idd_ua = -i(vsup) * 1e6
  if idd_ua lt 20
    echo "Error: code $code operating point has $&idd_ua uA of supply current, the bias is not running"
  end
  let output_uv = (v(outp) - v(outn)) * 1e6
  set output_uv = "$&output_uv"

  ac lin 1 10 10
  let gain = real(v(outp) - v(outn))
  if abs(gain) lt 0.5
    echo "Error: code $code gain $&gain at 10 Hz"
  end
  let offset_uv = $output_uv / gain
  let output_mv = $output_uv / 1e3
  if $code = 82
    let offset_c82_uv = offset_uv
    let output_c82_mv = output_mv
    let gain_c82 = gain
    print offset_c82_uv output_c82_mv gain_c82
  else
    let offset_c0_uv = offset_uv
    let output_c0_mv = output_mv
    let gain_c0 = gain
    print offset_c0_uv output_c0_mv gain_c0
  end
  destroy all
end
.endc
.end
