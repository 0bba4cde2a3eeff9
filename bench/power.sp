necora idle supply power
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0

vsup vdd 0 pwl(0 0 10u {vdd})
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
* idle current once vcm has settled through its low-pass, as the start-up bench asks
tran 1u 3m
meas tran supply_current avg i(vsup) from=2.8m to=3m
let idd_ua = -supply_current * 1e6
meas tran supply_voltage find v(vdd) at=3m
let power_uw = idd_ua * supply_voltage
print idd_ua power_uw
.endc
.end
