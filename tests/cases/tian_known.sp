loop gain of a known single-stage amplifier by single-point injection
* transconductor gm with output conductance and capacitance, resistive feedback with a
* capacitor at the input node; the break sits between the output a and the feedback b
.param gm=1m ro=100k co=10p rf=90k rin=10k cn=1p cl=2p
g1 a 0 n 0 {gm}
rout a 0 {ro}
cout a 0 {co}
vinj b a dc 0 ac 0
iinj 0 a dc 0 ac 0
cload b 0 {cl}
rfb b n {rf}
rinp n 0 {rin}
cinp n 0 {cn}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
alter vinj acmag=1
ac dec 10 100 1g
wrdata tian_v.txt v(a)
alter vinj acmag=0
alter iinj acmag=1
ac dec 10 100 1g
wrdata tian_i.txt i(vinj)
.endc
.end
