necora start-up on supply ramps and after a dip
.include ip/necora_core.spice
.include ip/necora.spice
.param code=0 wide=1
.param ramp=100n dip=3.1m low=0.5 zero_state=0

* ramp from zero, then an optional dip for 10 us; the reference keeps running at 0.5 V, so
* a second dip goes to 0 V and needs the start-up circuit again
vsup vdd 0 pwl(0 {zero_state*vdd} {ramp} {vdd} {dip} {vdd} {dip+1u} {low} {dip+11u} {low} {dip+12u} {vdd})

* the reference's own zero-current state: pMOS gates at the rail, nMOS gates at ground.
* With the supply up from the start (zero_state = 1) the run begins in that state and only
* the start-up circuit can leave it; from a ramp the values match the unpowered circuit.
.ic v(xdut.xcore.xbias_pb)={zero_state*vdd} v(xdut.xcore.xbias_pcas)={zero_state*vdd}
+ v(xdut.xcore.xbias_nb)=0 v(xdut.xcore.xbias_nbc)=0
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
.save v(vdd) i(vsup) v(outp) v(outn) v(vcm) v(xdut.xcore.xbias_start)

.control
let failed = 0
let cases = 0

* A full check passes when the supply current is up, the start-up circuit has let go and the
* output common mode sits at vcm (within 50 mV); a dead reference, a start-up left on or
* outputs latched at a rail fail it. It comes 3 ms after a ramp or the zero-current start,
* because vcm settles through its low-pass (about 130 Hz), and 1 ms after a dip. A bias check 200 us
* after the ramp, start or dip asks only for the supply current and the released start-up:
* the reference must not wait for leakage to start.
foreach code 0 82
  if $code = 0
    alterparam wide=1
  else
    alterparam wide=0
  end
  alterparam code=$code

  * start 1: 100 ns ramp and a dip to 0.5 V, 2: 10 us ramp and a dip to 0 V, 3: 1 ms ramp,
  * 4: supply up from the start with the reference in its zero-current state
  foreach start 1 2 3 4
    alterparam zero_state=0
    alterparam ramp=100n
    alterparam low=0.5
    alterparam dip=3.1m
    if $start = 2
      alterparam ramp=10u
      alterparam low=0
    end
    if $start = 3
      alterparam ramp=1m
      alterparam dip=10
    end
    if $start = 4
      alterparam zero_state=1
      alterparam dip=10
    end
    reset
    if $start = 3
      tran 1u 4m
      compose times values 1.2e-3 4e-3
      compose full values 0 1
    end
    if $start = 4
      * uic skips the operating point, which the dead reference makes ill-posed: every node
      * not held by .ic starts at 0 V, with the supply up from the first step
      tran 1u 3m uic
      compose times values 0.2e-3 3e-3
      compose full values 0 1
    end
    if $start < 3
      tran 1u 4.1m
      compose times values 0.2e-3 3e-3 3.3e-3 4.1e-3
      compose full values 0 1 0 1
    end
    let ocm_error = v(outp)/2 + v(outn)/2 - v(vcm)
    let index = 0
    while index < length(times)
      let at = times[index]
      let from = at - 20e-6
      let idd = 0
      let ocm = 1
      let start_v = 1
      meas tran idd avg i(vsup) from=$&from to=$&at
      meas tran ocm find ocm_error at=$&at
      meas tran start_v find v(xdut.xcore.xbias_start) at=$&at
      let idd_ua = -idd * 1e6
      let ocm_mv = ocm * 1e3
      let bad = (idd_ua lt 20) + (start_v gt 0.3) + full[index] * (abs(ocm_mv) gt 50)
      echo "code $code start $start check at $&at s: idd $&idd_ua uA, output common mode error $&ocm_mv mV, start-up node $&start_v V, failed $&bad"
      let cases = cases + 1
      if bad > 0
        let failed = failed + 1
      end
      let index = index + 1
    end
    destroy all
  end
end
let ramps_failed = failed
print cases ramps_failed

* vcm settling after a 100 ns ramp, for the datasheet. vcm takes about 11 ms at slow_cold
* through its low-pass, so this one run goes to 20 ms with the step held to 20 us at most,
* which the truncation-error control refines while the bias starts (5 us gave the same time
* to 1 us at tt).
* It runs only when every start-up check passed: after a failed start the settling time means
* nothing, and a dead reference can stop the long transient, which would void the row's figure.
if failed = 0
  alterparam code=82
  alterparam wide=0
  alterparam zero_state=0
  alterparam ramp=100n
  alterparam dip=1
  reset
  tran 20u 20m 0 20u

  * final value from the last 2 ms, which must agree with the 2 ms before to 50 uV
  let vcm_final = -1
  let vcm_before = -1
  let vcm_settle = -1
  meas tran vcm_final avg v(vcm) from=18m to=20m
  meas tran vcm_before avg v(vcm) from=16m to=18m
  let vcm_error = abs(v(vcm) - vcm_final)
  meas tran vcm_settle when vcm_error=1e-3 cross=last
  let vcm_drift_uv = abs(vcm_final - vcm_before) * 1e6
  if (vcm_final lt 0.1) or (vcm_before lt 0.1)
    echo "Error: final vcm not measured"
  end
  if vcm_drift_uv gt 50
    echo "Error: vcm still moving at the end of the run, $&vcm_drift_uv uV over 2 ms"
  end
  if (vcm_settle le 0) or (vcm_settle gt 16e-3)
    echo "Error: vcm settling time not found inside the run"
  end
  let vcm_settle_ms = vcm_settle * 1e3
  let vcm_final_v = vcm_final
  print vcm_settle_ms vcm_final_v vcm_drift_uv

  set wr_singlescale
  set wr_vecnames
  wrdata startup_ramp.txt v(vdd) v(vcm) v(outp) v(outn)
else
  echo "vcm settling not measured, because a start-up check failed"
end
.endc
.end
