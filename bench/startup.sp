necora start-up on supply ramps and after a dip
.include ip/necora_core.spice
.include ip/necora.spice
.param code=0 wide=1
.param ramp=100n dip=3.1m low=0.5

* ramp from zero, then an optional dip for 10 us; the reference keeps running at 0.5 V, so
* a second dip goes to 0 V and needs the start-up circuit again
vsup vdd 0 pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip+1u} {low} {dip+11u} {low} {dip+12u} {vdd})
.include bench/selects.inc
.include bench/dut.inc

* quiet 200 ohm source, common mode from vcm
ecm srccm 0 vcm 0 1
rsrcp srccm inp 100
rsrcn srccm inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(vdd) i(vsup) v(outp) v(outn) v(vcm)

.control
let failed = 0
let cases = 0

* a case passes when the supply current is up and the output common mode sits at vcm
* (within 50 mV); a dead reference or outputs latched at a rail fail it. Each ramp is checked
* 3 ms after its end, because vcm settles through its 100 Hz low-pass; each dip (to 0.5 V
* after the 100 ns ramp, to 0 V after the 10 us ramp) is checked 1 ms after it
foreach code 0 82
  if $code = 0
    alterparam wide=1
  else
    alterparam wide=0
  end
  alterparam code=$code

  foreach ramp 100n 10u 1m
    alterparam ramp=$ramp
    if $ramp = 1m
      alterparam dip=10
      let stop = 4e-3
      let at = stop
    else
      alterparam dip=3.1m
      let stop = 4.1e-3
      let at = 3e-3
    end
    if $ramp = 10u
      alterparam low=0
    else
      alterparam low=0.5
    end
    reset
    tran 1u $&stop
    let ocm_error = v(outp)/2 + v(outn)/2 - v(vcm)
    while at <= stop
      let from = at - 50e-6
      let idd = 0
      let ocm = 1
      meas tran idd avg i(vsup) from=$&from to=$&at
      meas tran ocm find ocm_error at=$&at
      let idd_ua = -idd * 1e6
      let ocm_mv = ocm * 1e3
      let bad = (idd_ua lt 20) + (abs(ocm_mv) gt 50)
      echo "code $code ramp $ramp check at $&at s: idd $&idd_ua uA, output common mode error $&ocm_mv mV"
      let cases = cases + 1
      if bad > 0
        let failed = failed + 1
      end
      if at < stop
        let at = stop
      else
        let at = stop + 1
      end
    end
    destroy all
  end
end
let ramps_failed = failed
print cases ramps_failed
.endc
.end
