.subckt necora_ota vdd vss vip vin vop von vcm vwin ibn ibp cmo1 cmi1 sop son

* bias diodes
xbn ibn ibn vss vss sg13_lv_nmos w=4u l=4u ng=1              $ 1 uA unit, moderate inversion
xbp ibp ibp vdd vdd sg13_lv_pmos w=24u l=24u ng=6            $ 1 uA, the tail's length and finger

* stage 1, complementary pair on one current
xptail sp ibp vdd vdd sg13_lv_pmos w=288u l=24u ng=72        $ 12 uA, 24 um long, 3.1 Mohm at 10 kHz at tt
xpp1 v1n vip sp sp sg13_lv_pmos w=112u l=2.3u ng=8           $ fixed by the vcm replica
xpp2 v1p vin sp sp sg13_lv_pmos w=112u l=2.3u ng=8
xnp1 v1n vip sn vss sg13_lv_nmos w=112u l=2.3u ng=8          $ fixed by the vcm replica
xnp2 v1p vin sn vss sg13_lv_nmos w=112u l=2.3u ng=8
xntail sn cmi1 vss vss sg13_lv_nmos w=48u l=8u ng=12         $ 12 times xs1n, 4 um fingers

* stage-1 common-mode loop
* Every mirror in this loop keeps 4 um fingers, because narrower or wider fingers shift the
* threshold and a few percent of ratio error moves v1 by tens of millivolts.
xs1ref s1q ibp vdd vdd sg13_lv_pmos w=12u l=24u ng=3         $ 0.5 uA reference
xs1qd s1g s1g s1q vdd sg13_lv_pmos w=4u l=2u ng=1            $ drops xs1ref drain to the tail's level
xs1b s1g s1g s1rb vss sg13_lv_nmos w=16u l=8u ng=4           $ weak inversion, high gm against the sense
xs1r1 s1rb vwin vss vss sg13_lv_nmos w=0.3u l=18u ng=1       $ triode at 0.1 V, degenerates xs1b
xs1r2 s1rb vwin vss vss sg13_lv_nmos w=0.3u l=18u ng=1
xs1a s1ca s1g s1sa vss sg13_lv_nmos w=16u l=8u ng=4           $ matches xs1b
xs1c s1d vwin s1ca vss sg13_lv_nmos w=8u l=2u ng=2           $ cascode, xs1a sees the drain voltage of xs1b
* The sense devices are kept short. Their gate capacitance feeds v1 straight into s1sa against
* the sign of their small triode gm, a right-half-plane zero at gm/Cgs that scales with 1/L^2
* and sat near 300 kHz at l=60u, which cost the loop about 30 degrees.
xs1s1 s1sa v1p vss vss sg13_lv_nmos w=0.3u l=18u ng=1        $ zero near 3 MHz, matches the reference
xs1s2 s1sa v1n vss vss sg13_lv_nmos w=0.3u l=18u ng=1
xs1d s1d s1d vdd vdd sg13_lv_pmos w=4u l=8u ng=1             $ 0.5 uA, long against the vds mismatch
xs1m cmo1 s1d vdd vdd sg13_lv_pmos w=8u l=8u ng=2            $ doubles the sense current
xs1n cmo1 cmo1 vss vss sg13_lv_nmos w=4u l=8u ng=1           $ 1 uA diode for the tail

* stage 2, crossed for a non-inverting path
* xs2kp and xs2kn let the output loop pull v2 down while v1 sits low and the pair is off, so
* no dip can leave both outputs held high or low.
xs2a v2n v1p t2 vss sg13_lv_nmos w=16u l=1u ng=4             $ 2 uA, weak inversion, gm2 55 uS
xs2b v2p v1n t2 vss sg13_lv_nmos w=16u l=1u ng=4
xs2tail t2 ibn vss vss sg13_lv_nmos w=16u l=4u ng=4          $ 4 uA
xs2lp v2p cmd vdd vdd sg13_lv_pmos w=20u l=2u ng=10          $ 5 times xocd, 2.5 uA
xs2ln v2n cmd vdd vdd sg13_lv_pmos w=20u l=2u ng=10
xs2kp v2p ibn vss vss sg13_lv_nmos w=4u l=8u ng=1            $ 0.5 uA
xs2kn v2n ibn vss vss sg13_lv_nmos w=4u l=8u ng=1

* stage 3, class A
* Near the pole pair of stages 2 and 3 the nested Miller zeros lift the loop gain to about
* beta gm1 / gm3, whatever Cm1 and Cm2 are, so gm3 alone sets the differential gain margin.
xo3pp vop v2n vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14       $ gm3 about 400 uS, 6 dB of gain margin
xo3pn von v2p vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14
xo3np vop ibn vss vss sg13_lv_nmos w=56u l=4u ng=14          $ 15.6 uA, vdsat 0.13 V
xo3nn von ibn vss vss sg13_lv_nmos w=56u l=4u ng=14

* output common-mode sense
* the sense taps leave the cell as sop and son and are joined to the outputs one level up,
* so that a bench can open the output common-mode loop at the outputs
xrsp1 sop rsp vss rppd w=0.5u l=1925u                        $ 2 x 1 Mohm per side
xrsp2 rsp ocm vss rppd w=0.5u l=1925u
xrsn1 son rsn vss rppd w=0.5u l=1925u
xrsn2 rsn ocm vss rppd w=0.5u l=1925u
xcsp sop ocm cap_cmim w=11.5u l=11.5u                        $ 0.2 pF across the sense
xcsn son ocm cap_cmim w=11.5u l=11.5u

* output common-mode amplifier
xocs cmd ocm tc vss sg13_lv_nmos w=8u l=2u ng=2              $ 0.5 uA, low vgs for the headroom
xocr cmr vcm tc vss sg13_lv_nmos w=8u l=2u ng=2
xoctail tc ibn vss vss sg13_lv_nmos w=4u l=4u ng=1           $ 1 uA
xocd cmd cmd vdd vdd sg13_lv_pmos w=4u l=2u ng=2             $ 2 um fingers as the stage-2 loads
xocrd cmr cmr vdd vdd sg13_lv_pmos w=4u l=2u ng=2

* nested miller compensation
xcm1p vop z1p cap_cmim w=89.4u l=89.4u                       $ 12 pF
xrz1p z1p v1n vss rppd w=1u l=5u                             $ 1.3 kohm, more trades phase for gain margin
xcm1n von z1n cap_cmim w=89.4u l=89.4u
xrz1n z1n v1p vss rppd w=1u l=5u
xcm2p vop v2n cap_cmim w=36.5u l=36.5u                       $ 2 pF
xcm2n von v2p cap_cmim w=36.5u l=36.5u

* wire loads
xwv1p v1p vss cparasitic c=20f
xwv1n v1n vss cparasitic c=20f
xwv2p v2p vss cparasitic c=10f
xwv2n v2n vss cparasitic c=10f
xwvop vop vss cparasitic c=30f
xwvon von vss cparasitic c=30f
xwsp sp vss cparasitic c=15f
xwsn sn vss cparasitic c=15f
xwcmi cmi1 vss cparasitic c=10f
xwocm ocm vss cparasitic c=10f
.ends necora_ota
