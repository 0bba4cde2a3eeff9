.subckt necora_bias vdd vss ibn_ota ibp_ota ibn_vcm ibp_vcm

* beta multiplier, 0.25 uA a branch
xmp1 a1 pb vdd vdd sg13_lv_pmos w=8u l=8u ng=2 $ pmos unit, long for matching
xmq1 nbc pcas a1 vdd sg13_lv_pmos w=8u l=4u ng=2 $ cascode, holds vsd of xmp1
xmp2 a2 pb vdd vdd sg13_lv_pmos w=8u l=8u ng=2 $ pmos unit
xmq2 pb pcas a2 vdd sg13_lv_pmos w=8u l=4u ng=2 $ cascode
xmc1 nbc nbc nb vss sg13_lv_nmos w=1u l=4u ng=1 $ quarter width lifts d2 and the output drains 70 mV above nb
xmn1 nb nb vss vss sg13_lv_nmos w=4u l=8u ng=1 $ nmos unit, moderate inversion
xmc2 pb nbc d2 vss sg13_lv_nmos w=4u l=4u ng=1 $ cascode
xmn2 d2 nb rs vss sg13_lv_nmos w=16u l=8u ng=4 $ k = 4 units
* Each 97 um unit is drawn bent into six stripes. The stripe length is set so that the kit's
* effective length, six stripes plus five bends, stays at 97 um.
xr1 rs r1 vss rppd w=0.5u l=15.56u b=5 $ 190 kohm total trims 1 uA at tt
xr2 r1 r2 vss rppd w=0.5u l=15.56u b=5
xr3 r2 r3 vss rppd w=0.5u l=15.56u b=5
xr4 r3 vss vss rppd w=0.5u l=15.56u b=5

* pmos cascode bias
xmcb pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 $ narrow, leaves 0.2 V to 0.3 V across the pmos units
xmnb pcas nb vss vss sg13_lv_nmos w=2u l=8u ng=1 $ half unit, 0.12 uA

* start-up
* The pull-up never turns off, so it is two long devices in series that draw about 15 nA.
* Without xms1 and xms4 the core stays dead at ss, 0 C, although it self-starts from leakage at tt and hot.
xms1 pb start nbc vss sg13_lv_nmos w=1u l=1u ng=1 $ pulls pb into the nmos diodes
xms4 pcas start nbc vss sg13_lv_nmos w=1u l=1u ng=1 $ opens the pmos cascodes
xms2 start nb vss vss sg13_lv_nmos w=8u l=8u ng=2 $ two units, outruns the pull-up at ff
xms3 start vss s3 vdd sg13_lv_pmos w=0.15u l=100u ng=1 $ weak pull-up
xms5 s3 vss vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 $ weak pull-up

* ota outputs, 1 uA each
xmo1 ao1 pb vdd vdd sg13_lv_pmos w=32u l=8u ng=8 $ 4 pmos units
xmk1 ibn_ota pcas ao1 vdd sg13_lv_pmos w=32u l=4u ng=8 $ cascode for supply rejection
xmo2 do2 nb vss vss sg13_lv_nmos w=16u l=8u ng=4 $ 4 nmos units
xmk2 ibp_ota nbc do2 vss sg13_lv_nmos w=16u l=4u ng=4 $ cascode, nmos rout is low in this kit

* vcm replica outputs, 0.5 uA each
xmo3 ao3 pb vdd vdd sg13_lv_pmos w=16u l=8u ng=4 $ 2 pmos units
xmk3 ibn_vcm pcas ao3 vdd sg13_lv_pmos w=16u l=4u ng=4 $ cascode
xmo4 do4 nb vss vss sg13_lv_nmos w=8u l=8u ng=2 $ 2 nmos units
xmk4 ibp_vcm nbc do4 vss sg13_lv_nmos w=8u l=4u ng=2 $ cascode

.ends necora_bias
