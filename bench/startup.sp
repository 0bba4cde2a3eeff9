necora start-up on supply ramps and after a dip
.include ip/necora_core.spice
.include ip/necora.spice
.param code=0 wide=1
.param ramp=100n dip=1.2m

* ramp from zero, then an optional dip to 0.5 V for 10 us
vsup vdd 0 pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip+1u} 0.5 {dip+11u} 0.5 {dip+12u} {vdd})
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
* (within 50 mV); a dead reference or outputs latched at a rail fail it
foreach code 0 82
  if $code = 0
    alterparam wide=1
  else
    alterparam wide=0
  end
  alterparam code=$code

  foreach ramp 100n 10u 1m
    alterparam ramp=$ramp
    if $ramp = 100n
      alterparam dip=1.2m
      let stop = 2.2e-3
      let at = 1.15e-3
    else
      alterparam dip=10
      let stop = 1e-3 + $ramp
      let at = stop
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
