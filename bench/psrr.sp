necora supply rejection at 40 dB
.include ip/necora_core.spice
.include ip/necora.spice
.param code=82 wide=0

* ripple on the rail, and through the select drivers on the select high level
vsup vdd 0 dc {vdd} ac 1
.include bench/selects.inc
.include bench/dut.inc

* source common mode held at the dc value of vcm: the bench low-pass keeps the ripple on
* vcm away from the source, as a driving stage with its own quiet reference would
rcmhold vcm cmhold 1g
ccmhold cmhold 0 1
ecm srccm 0 cmhold 0 1
rsrcp srccm inp 100
rsrcn srccm inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
ac lin 1 10k 10k
let psrr_db = -db((v(outp) - v(outn)) / v(vdd))
let vcm_ripple_db = db(v(vcm) / v(vdd))
print psrr_db vcm_ripple_db
ac lin 1 2.56meg 2.56meg
let psrr_2m56_db = -db((v(outp) - v(outn)) / v(vdd))
print psrr_2m56_db

* rejection from 10 Hz to 10 MHz for the datasheet
ac dec 10 10 10meg
let rejection_db = -db((v(outp) - v(outn)) / v(vdd))
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.txt rejection_db
.endc
.end
