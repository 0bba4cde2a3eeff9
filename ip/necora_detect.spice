.subckt necora_detect vdd vss vop von vcm vref clk clear pd over under zc ready

* power-down
xpdinv pd pdb vdd vss necora_detect_inv

* bias current from vref
xr0 vref r0 vss rhigh w=0.5u l=66.9u b=19                    $ 4 Mohm at tt
xr0sw r0 pdb n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ opens the branch in power-down
xn0 n0 n0 vss vss sg13_lv_nmos w=1u l=10u ng=1
xn0off n0 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* vref copied onto r1 by a loop
* The loop's own device draws its current through the threshold ladder, so the ladder carries
* exactly vref over r1. A twin on a copy of r1 feeds the unit mirror.
xotatail otas n0 vss vss sg13_lv_nmos w=1u l=10u ng=1
xotaref otam vref otas vss sg13_lv_nmos w=2u l=4u ng=1        $ 8 um2, 1.5 mV against 0.5 V
xotafb otao fset otas vss sg13_lv_nmos w=2u l=4u ng=1
xotaload1 otam otam vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xotaload2 otao otam vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xotacomp otao vss cap_cmim w=18.3u l=18.3u                   $ 0.5 pF, dominant pole
xotaoff otao pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xvi lover otao fset vss sg13_lv_nmos w=2u l=2u ng=1
xvicopy pm otao fsetcopy vss sg13_lv_nmos w=2u l=2u ng=1
* r1 is 25 units of 135 um (w = 0.5 um, one bend each) drawn as one piece of equal length
xr1 fset vss vss rhigh w=0.5u l=66.87u b=49                  $ 10 Mohm, 50 nA at tt
xr1copy fsetcopy vss vss rhigh w=0.5u l=66.87u b=49

* unit current mirror
xpm pm pm vdd vdd sg13_lv_pmos w=1u l=10u ng=1               $ long, 1.7 % between copies
xpmoff pm pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpfp fp pm vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xpfn fn pm vdd vdd sg13_lv_pmos w=1u l=10u ng=1
* eight more units on each follower for the first half of a clear
* The hold then lands on its follower in that half, and in the second half the follower returns
* to its own current with the hold still joined to it. Ending the boost with the clear left each
* hold 58 mV above its follower, and the loop overshot by 10 to 15 mV bringing it down.
xboostgate clear clk boostb vdd vss necora_detect_nand
xpboostp boostp pm vdd vdd sg13_lv_pmos w=8u l=10u ng=8
xpboostpsw fp boostb boostp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpboostn boostn pm vdd vdd sg13_lv_pmos w=8u l=10u ng=8
xpboostnsw fn boostb boostn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpfcm1 fcm pm vdd vdd sg13_lv_pmos w=1u l=10u ng=1           $ two units: one for the follower, one for the ladder
xpfcm2 fcm pm vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xpsink nsink pm vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xnsink nsink nsink vss vss sg13_lv_nmos w=1u l=10u ng=1
xnsinkoff nsink pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* source followers
* Each pMOS sits in a well of its own tied to its source, so the three gate-source voltages
* match at any level.
xfp vss vop fp fp sg13_lv_pmos w=4u l=2u ng=1               $ 8 um2
xfn vss von fn fn sg13_lv_pmos w=4u l=2u ng=1
xfcm vss vcm fcm fcm sg13_lv_pmos w=4u l=2u ng=1
xcfp fp vss cap_cmim w=14.1u l=14.1u                         $ 0.3 pF
xcfn fn vss cap_cmim w=14.1u l=14.1u
xcfcm fcm vss cap_cmim w=25.8u l=25.8u

* threshold ladder below the vcm follower
* Four and eight units of r1 would give 0.16 and 0.32 of vref, the thresholds of under and over
* per side. Each part is one piece, 0.34 dB (under) and 0.38 dB (over) shorter than those units,
* which centres the comparators' late trip and the holds' lag over the corners: with whole units
* the thresholds read +0.02 to +0.66 dB (under) and +0.19 to +0.57 dB (over).
xrl1 fcm lunder vss rhigh w=0.5u l=64.353u b=7
xrl2 lunder lover vss rhigh w=0.5u l=63.757u b=7
xclunder lunder vss cap_cmim w=11.55u l=11.55u               $ 0.2 pF
xclover lover vss cap_cmim w=11.55u l=11.55u

* trough holds
xholdp vdd vss nsink foot fp hp clear clearb pdb lowerp necora_detect_trough
xholdn vdd vss nsink foot fn hn clear clearb pdb lowern necora_detect_trough
xclearinv clear clearb vdd vss necora_detect_inv
xpfoot foot pm vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xnfoot foot foot vss vss sg13_lv_nmos w=0.3u l=10u ng=1          $ about 0.25 V at one unit

* level and zero-crossing decisions
xcmpover vdd vss nsink pd lover lover hp hn overd overdb necora_detect_compare
xcmpunder vdd vss nsink pd hp hn lunder lunder underd underdb necora_detect_compare
* each side's distance from its own trough against the other's
xcmpzc vdd vss nsink pd fp hn hp fn zcd zcdb necora_detect_sign

* bias detector
xprdy rdy pm vdd vdd sg13_lv_pmos w=1u l=10u ng=1             $ one unit against about a third of n0
xnrdy1 rdy n0 rdy1 vss sg13_lv_nmos w=1u l=10u ng=1
xnrdy2 rdy1 n0 rdy2 vss sg13_lv_nmos w=1u l=10u ng=1
xnrdy3 rdy2 n0 vss vss sg13_lv_nmos w=1u l=10u ng=1
xrdyoff rdy pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xrdyinv1 rdy rdyb vdd vss necora_detect_inv
xrdyinv2 rdyb biasup vdd vss necora_detect_inv

* decisions taken on the rising edge
xflopover overd overdb clk pd over vdd vss necora_detect_flop
xflopunder underd underdb clk pd under vdd vss necora_detect_flop
xflopzc zcd zcdb clk pd zc vdd vss necora_detect_flop
xflopready biasup rdyb clk pd ready vdd vss necora_detect_flop

* wire loads
xcwfp fp vss cparasitic c=10f
xcwfn fn vss cparasitic c=10f
xcwfcm fcm vss cparasitic c=5f
xcwhp hp vss cparasitic c=8f
xcwhn hn vss cparasitic c=8f
xcwlover lover vss cparasitic c=5f
xcwlunder lunder vss cparasitic c=5f
xcwpm pm vss cparasitic c=10f
xcwnsink nsink vss cparasitic c=10f
xcwvop vop vss cparasitic c=3f
xcwvon von vss cparasitic c=3f
.ends necora_detect

* trough hold in continuous time
* A pair compares the hold with its follower. The pair's excess current over one unit, and only
* that, reaches the diode at lower, whose mirror discharges the hold, so the hold moves down with
* the follower and stays where it was when the follower rises. clear joins the hold to its
* follower, whose boosted current lifts it.
* The diode and the sink return to foot, about 0.25 V above vss, so that the sink sees a
* negative gate-source voltage while lower rests at vss: at zero volts an 0.6/2 um sink leaked
* 0.11 nA out of the hold at tt, 0.6 mV/us.
.subckt necora_detect_trough vdd vss bias foot follow hold clear clearb pdb lower
xtail1 tail bias vss vss sg13_lv_nmos w=1u l=10u ng=1          $ two units
xtail2 tail bias vss vss sg13_lv_nmos w=1u l=10u ng=1
* The pair is small because its gate-source capacitance carries the hold up when the follower
* rises and takes the tail with it: 8 um2 devices moved the hold by 4 % of the follower's rise.
xin1 d1 hold tail vss sg13_lv_nmos w=1u l=2u ng=1
xin2 d2 follow tail vss sg13_lv_nmos w=1u l=2u ng=1
xload1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xload2 d2 d2 vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xcopy lower d1 vdd vdd sg13_lv_pmos w=1u l=10u ng=1
* The reference at lower is a copy of the follower side's current rather than a bias unit, so
* that the two copies see like drain voltages: against a unit, the copy's drain-voltage error
* held the hold 10 mV below its follower at fast_hot.
xcopy2 dref d2 vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xrefdiode dref dref vss vss sg13_lv_nmos w=1u l=10u ng=1
xref lower dref vss vss sg13_lv_nmos w=1u l=10u ng=1
xdiode lower lower foot vss sg13_lv_nmos w=0.3u l=1u ng=1
xsink hold lower foot vss sg13_lv_nmos w=0.3u l=1u ng=1
xclear follow hold clear clearb vdd vss necora_detect_switch
* power-down parks the hold at vdd, so that the loop brings it onto the follower at release
xpark hold pdb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xchold hold vss cap_cmim w=14.1u l=14.1u                       $ 0.3 pF
xcwlower lower vss cparasitic c=2f
.ends necora_detect_trough

* comparator in continuous time, two input pairs summed
* y is high when plusa + plusb is above minusa + minusb. Each pair has a tail of its own, so the
* summed currents cancel even when each pair sees 0.1 V of output dc. The long devices keep the
* pairs in moderate inversion, where the body effect moves the balance least.
.subckt necora_detect_compare vdd vss bias pd plusa plusb minusa minusb y yb
xtaila taila bias vss vss sg13_lv_nmos w=1u l=10u ng=1        $ one unit each
xtailb tailb bias vss vss sg13_lv_nmos w=1u l=10u ng=1
xpa d1 plusa taila vss sg13_lv_nmos w=0.3u l=20u ng=1
xma d2 minusa taila vss sg13_lv_nmos w=0.3u l=20u ng=1
xpb d1 plusb tailb vss sg13_lv_nmos w=0.3u l=20u ng=1
xmb d2 minusb tailb vss sg13_lv_nmos w=0.3u l=20u ng=1
xload1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xload2 d2 d1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1
* the second stage copies a load against one unit, so it trips where the pairs balance
xgain g d2 vdd vdd sg13_lv_pmos w=0.3u l=1.2u ng=1            $ the loads' W/L on little gate
xgainload g bias vss vss sg13_lv_nmos w=1u l=10u ng=1
xgainoff g pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xout g y vdd vss necora_detect_inv
xoutb y yb vdd vss necora_detect_inv
xcwd2 d2 vss cparasitic c=3f
xcwg g vss cparasitic c=3f
xcwy y vss cparasitic c=2f
xcwyb yb vss cparasitic c=2f
.ends necora_detect_compare

* sign comparator, as above with short pairs
* Its hold inputs see pairs whose tails follow the followers, so the pairs are kept small to
* couple little into the holds. Its balance needs no precision.
.subckt necora_detect_sign vdd vss bias pd plusa plusb minusa minusb y yb
xtaila taila bias vss vss sg13_lv_nmos w=1u l=10u ng=1        $ one unit each
xtailb tailb bias vss vss sg13_lv_nmos w=1u l=10u ng=1
xpa d1 plusa taila vss sg13_lv_nmos w=0.3u l=2u ng=1
xma d2 minusa taila vss sg13_lv_nmos w=0.3u l=2u ng=1
xpb d1 plusb tailb vss sg13_lv_nmos w=0.3u l=2u ng=1
xmb d2 minusb tailb vss sg13_lv_nmos w=0.3u l=2u ng=1
xload1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xload2 d2 d1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1
* the second stage copies a load against one unit, so it trips where the pairs balance
xgain g d2 vdd vdd sg13_lv_pmos w=0.3u l=1.2u ng=1            $ the loads' W/L on little gate
xgainload g bias vss vss sg13_lv_nmos w=1u l=10u ng=1
xgainoff g pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xout g y vdd vss necora_detect_inv
xoutb y yb vdd vss necora_detect_inv
xcwd2 d2 vss cparasitic c=3f
xcwg g vss cparasitic c=3f
xcwy y vss cparasitic c=2f
xcwyb yb vss cparasitic c=2f
.ends necora_detect_sign

* transmission gate, closed while on is high
* Long devices join a hold to its follower over about 100 ns: a short gate dropped the follower
* by half the step in nanoseconds, and its gate capacitance carried 0.9 mV onto the output.
.subckt necora_detect_switch a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=0.15u l=4u ng=1
xp a onb b vdd sg13_lv_pmos w=0.15u l=4u ng=1
.ends necora_detect_switch

* rising-edge flip-flop on the clock alone, its output held low while reset is high
* Each latch is written from both sides, through pMOS passes while clk is low and nMOS passes
* while it is high, so each pass only has to pull its own strong level. A buffer in front would
* switch on every edge, and each switching node cost about 35 time points a clock period in the
* amplifier's bench.
.subckt necora_detect_flop d db clk reset q vdd vss
xina d clk m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xinb db clk mb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmaster1 m mb vdd vss necora_detect_latch
xmaster2 mb m vdd vss necora_detect_latch
xpassa m clk s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpassb mb clk sb vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xslave1 s sb vdd vss necora_detect_keeper
xslave2 sb s vdd vss necora_detect_keeper
xout sb reset q vdd vss necora_detect_nor
* the master's nodes carry more charge than the slave's, so that a slave in the other state
* cannot flip the master when the nMOS passes open
xcwm m vss cparasitic c=10f
xcwmb mb vss cparasitic c=10f
.ends necora_detect_flop

* master inverter, stronger than the slave's keeper and weaker than a pass device
.subckt necora_detect_latch a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xn y a vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends necora_detect_latch

* weak inverter, overridden by a pass device
.subckt necora_detect_keeper a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xn y a vss vss sg13_lv_nmos w=0.15u l=1u ng=1
.ends necora_detect_keeper

.subckt necora_detect_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends necora_detect_inv

* clk on the lower nMOS, so the stack's middle node stays at vss while clear is low
.subckt necora_detect_nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends necora_detect_nand

.subckt necora_detect_nor a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpb y b mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends necora_detect_nor
