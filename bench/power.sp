necora idle supply power
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0
* the detector is clocked for the last 256 periods, once vcm has settled
.param clk_start=2.75m

vsup vdd 0 pwl(0 0 10u {vdd})
.include bench/selects.inc
.include bench/dut_clocked.inc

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
* supply current over the last 128 whole clock periods, after vcm has settled through its
* low-pass (as the start-up bench asks) and the detector has run 128 periods
tran 1u 3m
meas tran supply_current avg i(vsup) from=2.875m to=3m
let idd_ua = -supply_current * 1e6
meas tran supply_voltage find v(vdd) at=3m
let power_uw = idd_ua * supply_voltage
print idd_ua power_uw
.endc
.end
