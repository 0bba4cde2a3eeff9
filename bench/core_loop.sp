necora_core loop gain at code 0 with its feedback network

vsup vdd 0 {vdd}
xcore vdd 0 vgn vgp opa_p opa_n vcm s1cm s1cm outp outn necora_core

* 200 ohm differential source, common mode from vcm
ecm srccm 0 vcm 0 1
rsrcp srccm inp 100
rsrcn srccm inn 100

* code 0 of the p string, kit rppd: 534 kohm in, 476 kohm out
xrinp0 inp rinp1 0 rppd w=1u l=259.56u
xrinp1 rinp1 rinp2 0 rppd w=1u l=259.56u
xrinp2 rinp2 rinp3 0 rppd w=1u l=259.56u
xrinp3 rinp3 rinp4 0 rppd w=1u l=259.56u
xrinp4 rinp4 rinp5 0 rppd w=1u l=259.56u
xrinp5 rinp5 rinp6 0 rppd w=1u l=259.56u
xrinp6 rinp6 rinp7 0 rppd w=1u l=259.56u
xrinp7 rinp7 vgp 0 rppd w=1u l=259.56u
xroutp0 vgp routp1 0 rppd w=1u l=231.3u
xroutp1 routp1 routp2 0 rppd w=1u l=231.3u
xroutp2 routp2 routp3 0 rppd w=1u l=231.3u
xroutp3 routp3 routp4 0 rppd w=1u l=231.3u
xroutp4 routp4 routp5 0 rppd w=1u l=231.3u
xroutp5 routp5 routp6 0 rppd w=1u l=231.3u
xroutp6 routp6 routp7 0 rppd w=1u l=231.3u
xroutp7 routp7 outp 0 rppd w=1u l=231.3u
* Cf_ln, Cf_w and the bus capacitor as in the string, and the bus's switches and wire
xcflnp vgp outp cap_cmim w=25.765u l=25.765u
xcfwp vgp outp cap_cmim w=19.945u l=19.945u
xcbusp vgp 0 cap_cmim w=25.765u l=25.765u
xwbusp vgp 0 cparasitic c=150f

* code 0 of the n string, kit rppd: 534 kohm in, 476 kohm out
xrinn0 inn rinn1 0 rppd w=1u l=259.56u
xrinn1 rinn1 rinn2 0 rppd w=1u l=259.56u
xrinn2 rinn2 rinn3 0 rppd w=1u l=259.56u
xrinn3 rinn3 rinn4 0 rppd w=1u l=259.56u
xrinn4 rinn4 rinn5 0 rppd w=1u l=259.56u
xrinn5 rinn5 rinn6 0 rppd w=1u l=259.56u
xrinn6 rinn6 rinn7 0 rppd w=1u l=259.56u
xrinn7 rinn7 vgn 0 rppd w=1u l=259.56u
xroutn0 vgn routn1 0 rppd w=1u l=231.3u
xroutn1 routn1 routn2 0 rppd w=1u l=231.3u
xroutn2 routn2 routn3 0 rppd w=1u l=231.3u
xroutn3 routn3 routn4 0 rppd w=1u l=231.3u
xroutn4 routn4 routn5 0 rppd w=1u l=231.3u
xroutn5 routn5 routn6 0 rppd w=1u l=231.3u
xroutn6 routn6 routn7 0 rppd w=1u l=231.3u
xroutn7 routn7 outn 0 rppd w=1u l=231.3u
* Cf_ln, Cf_w and the bus capacitor as in the string, and the bus's switches and wire
xcflnn vgn outn cap_cmim w=25.765u l=25.765u
xcfwn vgn outn cap_cmim w=19.945u l=19.945u
xcbusn vgn 0 cap_cmim w=25.765u l=25.765u
xwbusn vgn 0 cparasitic c=150f

* sampling loads
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* injection at the op-amp outputs, driving side opa_p and opa_n
vinjp outp opa_p dc 0 ac 0
vinjn outn opa_n dc 0 ac 0
iinjp 0 opa_p dc 0 ac 0
iinjn 0 opa_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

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
.endc
.end
