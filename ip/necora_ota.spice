.subckt necora_ota vdd vss vip vin vop von vcm vwin ibn ibp cmo1 cmi1 sop son

* bias diodes
xbn ibn ibn vss vss sg13_lv_nmos w=4u l=4u ng=1              $ 1 uA unit, moderate inversion
xbp ibp ibp vdd vdd sg13_lv_pmos w=24u l=24u ng=6            $ 1 uA, the tail's length and finger

* stage 1, complementary pair on one current
xptail sp ibp vdd vdd sg13_lv_pmos w=288u l=24u ng=72        $ 12 uA, 24 um long, 3.1 Mohm at 10 kHz at tt
xpp1 v1n vip sp sp sg13_lv_pmos w=224u l=4.6u ng=8           $ 1030 um2, flicker; fixed by the vcm replica
xpp2 v1p vin sp sp sg13_lv_pmos w=224u l=4.6u ng=8
xnp1 v1n vip sn vss sg13_lv_nmos w=224u l=4.6u ng=8          $ 1030 um2, flicker; fixed by the vcm replica
xnp2 v1p vin sn vss sg13_lv_nmos w=224u l=4.6u ng=8
xntail sn cmi1 vss vss sg13_lv_nmos w=48u l=8u ng=12         $ 6 times xs1n, 4 um fingers

* stage-1 common-mode loop
* Every mirror in this loop keeps 4 um fingers, because narrower or wider fingers shift the
* threshold and a few percent of ratio error moves v1 by tens of millivolts.
xs1ref s1q ibp vdd vdd sg13_lv_pmos w=24u l=24u ng=6         $ 1 uA, triode sense near 0.1 V, v1 16 mV low at 0.5 uA
xs1cd s1q s1q s1g vss sg13_lv_nmos w=16u l=2u ng=4           $ gate of xs1c, one vgs above s1g
xs1b s1g s1g s1rb vss sg13_lv_nmos w=32u l=8u ng=8           $ weak inversion, high gm against the sense
xs1r1 s1rb vwin vss vss sg13_lv_nmos w=0.61u l=18u ng=1      $ 1.7 % wider than the senses, centres v1
xs1r2 s1rb vwin vss vss sg13_lv_nmos w=0.61u l=18u ng=1
xs1a s1ca s1g s1sa vss sg13_lv_nmos w=32u l=8u ng=8          $ matches xs1b
xs1c s1d s1q s1ca vss sg13_lv_nmos w=16u l=2u ng=4           $ cascode, holds s1ca at s1g
* The sense devices are kept short. Their gate capacitance feeds v1 straight into s1sa against
* the sign of their small triode gm, a right-half-plane zero at gm/Cgs that scales with 1/L^2
* and sat near 300 kHz at l=60u, which cost the loop about 30 degrees.
* They are 0.6 um wide at 1 uA, because the kit's 4 nm width mismatch gives a 0.3 um device
* 1.3 % of current error, which spread v1 over 27 mV in 10 seeds at fast_hot.
* One percent of width between reference and sense moves v1 by about 4 mV, so the references'
* 0.61 um takes v1 from 8 mV below its window centre to 1 mV below at fast_hot.
xs1s1 s1sa v1p vss vss sg13_lv_nmos w=0.6u l=18u ng=1        $ zero near 3 MHz, matches the reference
xs1s2 s1sa v1n vss vss sg13_lv_nmos w=0.6u l=18u ng=1
xs1d s1d s1d vdd vdd sg13_lv_pmos w=16u l=8u ng=4            $ 1 uA, long against the vds mismatch
xs1m s1x s1d vdd vdd sg13_lv_pmos w=32u l=8u ng=8            $ doubles the sense current, 2 uA

* tail diode at the tail's drain voltage
* The kit's nMOS copies about 5 % more current at the tail's 0.43 V than at a diode's 0.25 V
* (fast_hot), and the sign of that difference turns at slow_cold. xs1n is therefore no diode.
* Its drain sits at sn through xs1rep, a pair finger gated by vcm, and the follower xs1f
* closes the loop from s1x to the tail gate.
xs1rep s1x vcm s1nd vss sg13_lv_nmos w=74.68u l=4.6u ng=4    $ pair length and current density
xs1n s1nd cmo1 vss vss sg13_lv_nmos w=8u l=8u ng=2           $ 2 uA, a sixth of the tail
xs1f vdd s1x cmo1 vss sg13_lv_nmos w=2u l=2u ng=1            $ vgs keeps xs1rep saturated at fast_hot
xs1fb cmo1 ibn vss vss sg13_lv_nmos w=8u l=4u ng=2           $ 2 uA, drives the tail gate
xcs1x s1x vss cap_cmim w=41u l=41u                           $ 2.5 pF, 53 to 59 deg in the local loop

* Cm1 is also the load that sets the stage-1 common-mode loop's crossing, so the smaller Cm1
* left that loop at 30 deg at slow_hot. xcffp and xcffn feed v1 straight into s1x with the sign
* of the sense path, a zero that steps past the sense, s1d and tail-mirror poles. For the
* differential signal the two currents cancel at s1x.
xcffp v1n s1x cap_cmim w=25.8u l=25.8u                       $ 1 pF, 67 deg at slow_hot extracted
xcffn v1p s1x cap_cmim w=25.8u l=25.8u

* stage 2, crossed for a non-inverting path
* xs2kp and xs2kn let the output loop pull v2 down while v1 sits low and the pair is off, so
* no dip can leave both outputs held high or low.
xs2a v2n v1p t2 vss sg13_lv_nmos w=16u l=1u ng=4             $ 1.5 uA, weak inversion
xs2b v2p v1n t2 vss sg13_lv_nmos w=16u l=1u ng=4
xs2tail t2 ibn vss vss sg13_lv_nmos w=12u l=4u ng=3          $ 3 uA
xs2lp v2p cmd vdd vdd sg13_lv_pmos w=16u l=2u ng=8           $ 4 times xocd, 2 uA
xs2ln v2n cmd vdd vdd sg13_lv_pmos w=16u l=2u ng=8
xs2kp v2p ibn vss vss sg13_lv_nmos w=4u l=8u ng=1            $ 0.5 uA
xs2kn v2n ibn vss vss sg13_lv_nmos w=4u l=8u ng=1

* stage 3, class AB
* Near the pole pair of stages 2 and 3 the nested Miller zeros lift the loop gain to about
* beta gm1 / gm3, whatever Cm1 and Cm2 are, so gm3 sets the differential gain margin.
* The sinks take v2 through a coupling capacitor above about 50 kHz and their bias through
* rhigh below it (a quasi-floating gate), so gm3 is the sum of both devices where the margin
* is decided while the idle current stays that of a plain mirror.
xo3pp vop v2n vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6         $ weak inversion, the sinks' current
xo3pn von v2p vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
* The sinks' drains sit 0.2 V to 0.4 V above xo3b's, so they carry more than eight times its
* current: 4.1 uA a side at slow_cold, 5.4 uA at tt and slow_hot, 7.7 uA at fast_hot.
xo3np vop g3p vss vss sg13_lv_nmos w=32u l=1u ng=8           $ eight times xo3b
xo3nn von g3n vss vss sg13_lv_nmos w=32u l=1u ng=8
xo3ref g3b ibp vdd vdd sg13_lv_pmos w=12u l=24u ng=3         $ 0.5 uA
xo3b g3b g3b vss vss sg13_lv_nmos w=4u l=1u ng=1             $ the sinks' length
xro3p g3b g3p vss rhigh w=0.5u l=63.655u b=13                $ 2.66 Mohm, 46 kHz with the gate
xro3n g3b g3n vss rhigh w=0.5u l=63.655u b=13
xcc3p v2n g3p cap_cmim w=25.8u l=25.8u                       $ 1 pF, four times the sink's gate
xcc3n v2p g3n cap_cmim w=25.8u l=25.8u

* output common-mode sense
* the sense taps leave the cell as sop and son and are joined to the outputs one level up,
* so that a bench can open the output common-mode loop at the outputs
* Each 1925 um resistor is drawn as 25 series segments of 77 um. They are listed one by one
* so that the heads of every segment are simulated, as in the extracted layout.
xrsp1_1 sop rsp1_1 vss rppd w=0.5u l=77u                     $ 2 x 1 Mohm per side
xrsp1_2 rsp1_1 rsp1_2 vss rppd w=0.5u l=77u
xrsp1_3 rsp1_2 rsp1_3 vss rppd w=0.5u l=77u
xrsp1_4 rsp1_3 rsp1_4 vss rppd w=0.5u l=77u
xrsp1_5 rsp1_4 rsp1_5 vss rppd w=0.5u l=77u
xrsp1_6 rsp1_5 rsp1_6 vss rppd w=0.5u l=77u
xrsp1_7 rsp1_6 rsp1_7 vss rppd w=0.5u l=77u
xrsp1_8 rsp1_7 rsp1_8 vss rppd w=0.5u l=77u
xrsp1_9 rsp1_8 rsp1_9 vss rppd w=0.5u l=77u
xrsp1_10 rsp1_9 rsp1_10 vss rppd w=0.5u l=77u
xrsp1_11 rsp1_10 rsp1_11 vss rppd w=0.5u l=77u
xrsp1_12 rsp1_11 rsp1_12 vss rppd w=0.5u l=77u
xrsp1_13 rsp1_12 rsp1_13 vss rppd w=0.5u l=77u
xrsp1_14 rsp1_13 rsp1_14 vss rppd w=0.5u l=77u
xrsp1_15 rsp1_14 rsp1_15 vss rppd w=0.5u l=77u
xrsp1_16 rsp1_15 rsp1_16 vss rppd w=0.5u l=77u
xrsp1_17 rsp1_16 rsp1_17 vss rppd w=0.5u l=77u
xrsp1_18 rsp1_17 rsp1_18 vss rppd w=0.5u l=77u
xrsp1_19 rsp1_18 rsp1_19 vss rppd w=0.5u l=77u
xrsp1_20 rsp1_19 rsp1_20 vss rppd w=0.5u l=77u
xrsp1_21 rsp1_20 rsp1_21 vss rppd w=0.5u l=77u
xrsp1_22 rsp1_21 rsp1_22 vss rppd w=0.5u l=77u
xrsp1_23 rsp1_22 rsp1_23 vss rppd w=0.5u l=77u
xrsp1_24 rsp1_23 rsp1_24 vss rppd w=0.5u l=77u
xrsp1_25 rsp1_24 rsp vss rppd w=0.5u l=77u
xrsp2_1 rsp rsp2_1 vss rppd w=0.5u l=77u
xrsp2_2 rsp2_1 rsp2_2 vss rppd w=0.5u l=77u
xrsp2_3 rsp2_2 rsp2_3 vss rppd w=0.5u l=77u
xrsp2_4 rsp2_3 rsp2_4 vss rppd w=0.5u l=77u
xrsp2_5 rsp2_4 rsp2_5 vss rppd w=0.5u l=77u
xrsp2_6 rsp2_5 rsp2_6 vss rppd w=0.5u l=77u
xrsp2_7 rsp2_6 rsp2_7 vss rppd w=0.5u l=77u
xrsp2_8 rsp2_7 rsp2_8 vss rppd w=0.5u l=77u
xrsp2_9 rsp2_8 rsp2_9 vss rppd w=0.5u l=77u
xrsp2_10 rsp2_9 rsp2_10 vss rppd w=0.5u l=77u
xrsp2_11 rsp2_10 rsp2_11 vss rppd w=0.5u l=77u
xrsp2_12 rsp2_11 rsp2_12 vss rppd w=0.5u l=77u
xrsp2_13 rsp2_12 rsp2_13 vss rppd w=0.5u l=77u
xrsp2_14 rsp2_13 rsp2_14 vss rppd w=0.5u l=77u
xrsp2_15 rsp2_14 rsp2_15 vss rppd w=0.5u l=77u
xrsp2_16 rsp2_15 rsp2_16 vss rppd w=0.5u l=77u
xrsp2_17 rsp2_16 rsp2_17 vss rppd w=0.5u l=77u
xrsp2_18 rsp2_17 rsp2_18 vss rppd w=0.5u l=77u
xrsp2_19 rsp2_18 rsp2_19 vss rppd w=0.5u l=77u
xrsp2_20 rsp2_19 rsp2_20 vss rppd w=0.5u l=77u
xrsp2_21 rsp2_20 rsp2_21 vss rppd w=0.5u l=77u
xrsp2_22 rsp2_21 rsp2_22 vss rppd w=0.5u l=77u
xrsp2_23 rsp2_22 rsp2_23 vss rppd w=0.5u l=77u
xrsp2_24 rsp2_23 rsp2_24 vss rppd w=0.5u l=77u
xrsp2_25 rsp2_24 ocm vss rppd w=0.5u l=77u
xrsn1_1 son rsn1_1 vss rppd w=0.5u l=77u
xrsn1_2 rsn1_1 rsn1_2 vss rppd w=0.5u l=77u
xrsn1_3 rsn1_2 rsn1_3 vss rppd w=0.5u l=77u
xrsn1_4 rsn1_3 rsn1_4 vss rppd w=0.5u l=77u
xrsn1_5 rsn1_4 rsn1_5 vss rppd w=0.5u l=77u
xrsn1_6 rsn1_5 rsn1_6 vss rppd w=0.5u l=77u
xrsn1_7 rsn1_6 rsn1_7 vss rppd w=0.5u l=77u
xrsn1_8 rsn1_7 rsn1_8 vss rppd w=0.5u l=77u
xrsn1_9 rsn1_8 rsn1_9 vss rppd w=0.5u l=77u
xrsn1_10 rsn1_9 rsn1_10 vss rppd w=0.5u l=77u
xrsn1_11 rsn1_10 rsn1_11 vss rppd w=0.5u l=77u
xrsn1_12 rsn1_11 rsn1_12 vss rppd w=0.5u l=77u
xrsn1_13 rsn1_12 rsn1_13 vss rppd w=0.5u l=77u
xrsn1_14 rsn1_13 rsn1_14 vss rppd w=0.5u l=77u
xrsn1_15 rsn1_14 rsn1_15 vss rppd w=0.5u l=77u
xrsn1_16 rsn1_15 rsn1_16 vss rppd w=0.5u l=77u
xrsn1_17 rsn1_16 rsn1_17 vss rppd w=0.5u l=77u
xrsn1_18 rsn1_17 rsn1_18 vss rppd w=0.5u l=77u
xrsn1_19 rsn1_18 rsn1_19 vss rppd w=0.5u l=77u
xrsn1_20 rsn1_19 rsn1_20 vss rppd w=0.5u l=77u
xrsn1_21 rsn1_20 rsn1_21 vss rppd w=0.5u l=77u
xrsn1_22 rsn1_21 rsn1_22 vss rppd w=0.5u l=77u
xrsn1_23 rsn1_22 rsn1_23 vss rppd w=0.5u l=77u
xrsn1_24 rsn1_23 rsn1_24 vss rppd w=0.5u l=77u
xrsn1_25 rsn1_24 rsn vss rppd w=0.5u l=77u
xrsn2_1 rsn rsn2_1 vss rppd w=0.5u l=77u
xrsn2_2 rsn2_1 rsn2_2 vss rppd w=0.5u l=77u
xrsn2_3 rsn2_2 rsn2_3 vss rppd w=0.5u l=77u
xrsn2_4 rsn2_3 rsn2_4 vss rppd w=0.5u l=77u
xrsn2_5 rsn2_4 rsn2_5 vss rppd w=0.5u l=77u
xrsn2_6 rsn2_5 rsn2_6 vss rppd w=0.5u l=77u
xrsn2_7 rsn2_6 rsn2_7 vss rppd w=0.5u l=77u
xrsn2_8 rsn2_7 rsn2_8 vss rppd w=0.5u l=77u
xrsn2_9 rsn2_8 rsn2_9 vss rppd w=0.5u l=77u
xrsn2_10 rsn2_9 rsn2_10 vss rppd w=0.5u l=77u
xrsn2_11 rsn2_10 rsn2_11 vss rppd w=0.5u l=77u
xrsn2_12 rsn2_11 rsn2_12 vss rppd w=0.5u l=77u
xrsn2_13 rsn2_12 rsn2_13 vss rppd w=0.5u l=77u
xrsn2_14 rsn2_13 rsn2_14 vss rppd w=0.5u l=77u
xrsn2_15 rsn2_14 rsn2_15 vss rppd w=0.5u l=77u
xrsn2_16 rsn2_15 rsn2_16 vss rppd w=0.5u l=77u
xrsn2_17 rsn2_16 rsn2_17 vss rppd w=0.5u l=77u
xrsn2_18 rsn2_17 rsn2_18 vss rppd w=0.5u l=77u
xrsn2_19 rsn2_18 rsn2_19 vss rppd w=0.5u l=77u
xrsn2_20 rsn2_19 rsn2_20 vss rppd w=0.5u l=77u
xrsn2_21 rsn2_20 rsn2_21 vss rppd w=0.5u l=77u
xrsn2_22 rsn2_21 rsn2_22 vss rppd w=0.5u l=77u
xrsn2_23 rsn2_22 rsn2_23 vss rppd w=0.5u l=77u
xrsn2_24 rsn2_23 rsn2_24 vss rppd w=0.5u l=77u
xrsn2_25 rsn2_24 ocm vss rppd w=0.5u l=77u
xcsp sop ocm cap_cmim w=11.5u l=11.5u                        $ 0.2 pF across the sense
xcsn son ocm cap_cmim w=11.5u l=11.5u

* output common-mode amplifier
xocs cmd ocm tc vss sg13_lv_nmos w=8u l=2u ng=2              $ 0.5 uA, low vgs for the headroom
xocr cmr vcm tc vss sg13_lv_nmos w=8u l=2u ng=2
xoctail tc ibn vss vss sg13_lv_nmos w=4u l=4u ng=1           $ 1 uA
xocd cmd cmd vdd vdd sg13_lv_pmos w=4u l=2u ng=2             $ 2 um fingers as the stage-2 loads
xocrd cmr cmr vdd vdd sg13_lv_pmos w=4u l=2u ng=2

* nested miller compensation
* Cm1 and Cm2 are equal 1 pF units. Cm1 at 7 pF sets the gain-bandwidth that the droop at 10 kHz
* and code 82 needs, and Cm2 at 1 pF keeps the phase margin at that crossing.
xcm1p_1 vop z1p cap_cmim w=25.8u l=25.8u                     $ 7 pF, gm1/Cm1 sets the droop at 10 kHz
xcm1p_2 vop z1p cap_cmim w=25.8u l=25.8u
xcm1p_3 vop z1p cap_cmim w=25.8u l=25.8u
xcm1p_4 vop z1p cap_cmim w=25.8u l=25.8u
xcm1p_5 vop z1p cap_cmim w=25.8u l=25.8u
xcm1p_6 vop z1p cap_cmim w=25.8u l=25.8u
xcm1p_7 vop z1p cap_cmim w=25.8u l=25.8u
xrz1p z1p v1n vss rppd w=1u l=5u                             $ 1.3 kohm, 2.6 kohm cost 0.3 dB of gain margin
xcm1n_1 von z1n cap_cmim w=25.8u l=25.8u
xcm1n_2 von z1n cap_cmim w=25.8u l=25.8u
xcm1n_3 von z1n cap_cmim w=25.8u l=25.8u
xcm1n_4 von z1n cap_cmim w=25.8u l=25.8u
xcm1n_5 von z1n cap_cmim w=25.8u l=25.8u
xcm1n_6 von z1n cap_cmim w=25.8u l=25.8u
xcm1n_7 von z1n cap_cmim w=25.8u l=25.8u
xrz1n z1n v1p vss rppd w=1u l=5u
xcm2p vop v2n cap_cmim w=25.8u l=25.8u                       $ 1 pF, 2 pF lost 9 deg at slow_hot
xcm2n von v2p cap_cmim w=25.8u l=25.8u

* The cell is drawn, so it carries no estimated wire loads; extraction gives them.
.ends necora_ota
