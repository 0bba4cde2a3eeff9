.subckt necora_vcm vdd vss ibn ibp vcm vwin

* replica diodes, one stage-1 finger each at 0.75 uA
xmp ibp ibp vdd vdd sg13_lv_pmos w=28u l=4.6u ng=1 $ pmos pair finger
xmn ibn ibn vss vss sg13_lv_nmos w=28u l=4.6u ng=1 $ nmos pair finger

* equal-headroom divider
* The tap sits at 11/21 of the way from ibn to ibp, not at the middle. The nMOS pair source rides
* near 0.3 V, and its body effect adds about 30 mV to VGS_n that the grounded replica lacks.
* An ibp weight of 0.524 puts vcm within 6 mV of the real pair's equal-headroom point at every corner.
* The divider carries about 0.25 uA, which tops each replica up from 0.5 uA to 0.75 uA.
* Each 250 um unit is drawn bent into four stripes, with the stripe length set so that the kit's
* effective length, stripes plus bends, stays at 250 um.
xrtop1 ibp top1 vss rppd w=0.5u l=61.955u b=3 $ 130 kohm unit, 2.7 Mohm in all
xrtop2 top1 top2 vss rppd w=0.5u l=61.955u b=3
xrtop3 top2 top3 vss rppd w=0.5u l=61.955u b=3
xrtop4 top3 top4 vss rppd w=0.5u l=61.955u b=3
xrtop5 top4 top5 vss rppd w=0.5u l=61.955u b=3
xrtop6 top5 top6 vss rppd w=0.5u l=61.955u b=3
xrtop7 top6 top7 vss rppd w=0.5u l=61.955u b=3
xrtop8 top7 top8 vss rppd w=0.5u l=61.955u b=3
xrtop9 top8 top9 vss rppd w=0.5u l=61.955u b=3
xrtop10 top9 tap vss rppd w=0.5u l=61.955u b=3
xrbottom1 tap bottom1 vss rppd w=0.5u l=61.955u b=3
xrbottom2 bottom1 bottom2 vss rppd w=0.5u l=61.955u b=3
xrbottom3 bottom2 bottom3 vss rppd w=0.5u l=61.955u b=3
xrbottom4 bottom3 bottom4 vss rppd w=0.5u l=61.955u b=3
xrbottom5 bottom4 bottom5 vss rppd w=0.5u l=61.955u b=3
xrbottom6 bottom5 bottom6 vss rppd w=0.5u l=61.955u b=3
xrbottom7 bottom6 bottom7 vss rppd w=0.5u l=61.955u b=3
xrbottom8 bottom7 bottom8 vss rppd w=0.5u l=61.955u b=3
xrbottom9 bottom8 bottom9 vss rppd w=0.5u l=61.955u b=3
xrbottom10 bottom9 bottom10 vss rppd w=0.5u l=61.955u b=3
xrbottom11 bottom10 ibn vss rppd w=0.5u l=61.955u b=3

* vcm low-pass, 64 Mohm into 16 pF
* Kept at 130 Hz so that fast_hot (rhigh -25% and -10% from heat, cap -10%) stays below 300 Hz.
* Each 900 um unit here and in the window divider is drawn bent into fourteen stripes, with the
* stripe length set so that the kit's effective length stays at 900 um.
xrfilter1 tap filter1 vss rhigh w=0.5u l=63.655u b=13 $ 2.66 Mohm unit
xrfilter2 filter1 filter2 vss rhigh w=0.5u l=63.655u b=13
xrfilter3 filter2 filter3 vss rhigh w=0.5u l=63.655u b=13
xrfilter4 filter3 filter4 vss rhigh w=0.5u l=63.655u b=13
xrfilter5 filter4 filter5 vss rhigh w=0.5u l=63.655u b=13
xrfilter6 filter5 filter6 vss rhigh w=0.5u l=63.655u b=13
xrfilter7 filter6 filter7 vss rhigh w=0.5u l=63.655u b=13
xrfilter8 filter7 filter8 vss rhigh w=0.5u l=63.655u b=13
xrfilter9 filter8 filter9 vss rhigh w=0.5u l=63.655u b=13
xrfilter10 filter9 filter10 vss rhigh w=0.5u l=63.655u b=13
xrfilter11 filter10 filter11 vss rhigh w=0.5u l=63.655u b=13
xrfilter12 filter11 filter12 vss rhigh w=0.5u l=63.655u b=13
xrfilter13 filter12 filter13 vss rhigh w=0.5u l=63.655u b=13
xrfilter14 filter13 filter14 vss rhigh w=0.5u l=63.655u b=13
xrfilter15 filter14 filter15 vss rhigh w=0.5u l=63.655u b=13
xrfilter16 filter15 filter16 vss rhigh w=0.5u l=63.655u b=13
xrfilter17 filter16 filter17 vss rhigh w=0.5u l=63.655u b=13
xrfilter18 filter17 filter18 vss rhigh w=0.5u l=63.655u b=13
xrfilter19 filter18 filter19 vss rhigh w=0.5u l=63.655u b=13
xrfilter20 filter19 filter20 vss rhigh w=0.5u l=63.655u b=13
xrfilter21 filter20 filter21 vss rhigh w=0.5u l=63.655u b=13
xrfilter22 filter21 filter22 vss rhigh w=0.5u l=63.655u b=13
xrfilter23 filter22 filter23 vss rhigh w=0.5u l=63.655u b=13
xrfilter24 filter23 vcm vss rhigh w=0.5u l=63.655u b=13
xcfilter1 vcm vss cap_cmim w=52u l=52u $ 4 pF unit
xcfilter2 vcm vss cap_cmim w=52u l=52u
xcfilter3 vcm vss cap_cmim w=52u l=52u
xcfilter4 vcm vss cap_cmim w=52u l=52u

* window centre
* With vcm at equal headroom the window centre is vdd/2, so it comes from a supply divider,
* filtered to about 2.5 kHz by its own 10.6 Mohm and 6 pF.
xrwindow1 vdd window1 vss rhigh w=0.5u l=63.655u b=13 $ 21 Mohm a side, 28 nA
xrwindow2 window1 window2 vss rhigh w=0.5u l=63.655u b=13
xrwindow3 window2 window3 vss rhigh w=0.5u l=63.655u b=13
xrwindow4 window3 window4 vss rhigh w=0.5u l=63.655u b=13
xrwindow5 window4 window5 vss rhigh w=0.5u l=63.655u b=13
xrwindow6 window5 window6 vss rhigh w=0.5u l=63.655u b=13
xrwindow7 window6 window7 vss rhigh w=0.5u l=63.655u b=13
xrwindow8 window7 vwin vss rhigh w=0.5u l=63.655u b=13
xrwindow9 vwin window9 vss rhigh w=0.5u l=63.655u b=13
xrwindow10 window9 window10 vss rhigh w=0.5u l=63.655u b=13
xrwindow11 window10 window11 vss rhigh w=0.5u l=63.655u b=13
xrwindow12 window11 window12 vss rhigh w=0.5u l=63.655u b=13
xrwindow13 window12 window13 vss rhigh w=0.5u l=63.655u b=13
xrwindow14 window13 window14 vss rhigh w=0.5u l=63.655u b=13
xrwindow15 window14 window15 vss rhigh w=0.5u l=63.655u b=13
xrwindow16 window15 vss vss rhigh w=0.5u l=63.655u b=13
xcwindow1 vwin vss cap_cmim w=52u l=52u $ 4 pF
xcwindow2 vwin vss cap_cmim w=36u l=36u $ 2 pF

.ends necora_vcm
