* amplifier level and bench instance for the stack copy tests
.subckt amp vdd vss inp inn outp outn
xcore vdd vss vgn vgp outp outn cmfb core
xrinp inp vgp vss rppd w=1u l=38.5u
xrinn inn vgn vss rppd w=1u l=38.5u
xcmfb cmfb cmfb vss vss sg13_lv_nmos w=8u l=8u ng=2
.ends amp

xdut vdd 0 inp inn outp outn amp
