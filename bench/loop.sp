necora loop gains by Tian's method
.include ip/necora_core.spice
.param code=0 wide=1

vsup vdd 0 {vdd}
.include bench/selects.inc
.include bench/loop_dut.inc

* 200 ohm differential source, common mode from vcm
ecm srccm 0 vcm 0 1
rsrcp srccm inp 100
rsrcn srccm inn 100

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* injection at the op-amp outputs, driving side opa_p and opa_n
vinjp outp opa_p dc 0 ac 0
vinjn outn opa_n dc 0 ac 0
iinjp 0 opa_p dc 0 ac 0
iinjn 0 opa_n dc 0 ac 0

* injection in the stage-1 common-mode loop, driving side s1o
vinj1 s1i s1o dc 0 ac 0
iinj1 0 s1o dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* code 0 in its own range, both common-mode loops
alterparam code=0
alterparam wide=1
reset

alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c0_wide_v.txt v(opa_p)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c0_wide_i.txt i(vinjp)
alter iinjp acmag=0
alter iinjn acmag=0

alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=0
ac dec 20 10 1g
wrdata loop_cmo_c0_wide_v.txt v(opa_p)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=0
ac dec 20 10 1g
wrdata loop_cmo_c0_wide_i.txt i(vinjp)
alter iinjp acmag=0
alter iinjn acmag=0

alter vinj1 acmag=1
ac dec 20 10 1g
wrdata loop_cm1_c0_wide_v.txt v(s1o)
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 20 10 1g
wrdata loop_cm1_c0_wide_i.txt i(vinj1)
alter iinj1 acmag=0

* code 20, inside the wide range
alterparam code=20
alterparam wide=1
reset

alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c20_wide_v.txt v(opa_p)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c20_wide_i.txt i(vinjp)
alter iinjp acmag=0
alter iinjn acmag=0

* code 41, inside the wide range
alterparam code=41
alterparam wide=1
reset

alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c41_wide_v.txt v(opa_p)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c41_wide_i.txt i(vinjp)
alter iinjp acmag=0
alter iinjn acmag=0

* code 0 with the range pin low, a state the decoder can produce by mistake
alterparam code=0
alterparam wide=0
reset

alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c0_low_v.txt v(opa_p)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c0_low_i.txt i(vinjp)
alter iinjp acmag=0
alter iinjn acmag=0

* code 82 with the range pin high
alterparam code=82
alterparam wide=1
reset

alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c82_wide_v.txt v(opa_p)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c82_wide_i.txt i(vinjp)
alter iinjp acmag=0
alter iinjn acmag=0

* code 82 in its own range
alterparam code=82
alterparam wide=0
reset

alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c82_low_v.txt v(opa_p)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 20 10 1g
wrdata loop_dm_c82_low_i.txt i(vinjp)
alter iinjp acmag=0
alter iinjn acmag=0

alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=0
ac dec 20 10 1g
wrdata loop_cmo_c82_low_v.txt v(opa_p)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=0
ac dec 20 10 1g
wrdata loop_cmo_c82_low_i.txt i(vinjp)
alter iinjp acmag=0
alter iinjn acmag=0

alter vinj1 acmag=1
ac dec 20 10 1g
wrdata loop_cm1_c82_low_v.txt v(s1o)
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 20 10 1g
wrdata loop_cm1_c82_low_i.txt i(vinj1)
alter iinj1 acmag=0
.endc
.end
