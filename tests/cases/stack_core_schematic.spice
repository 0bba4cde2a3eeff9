* core with the op-amp one level down, as the schematic has it
.subckt core vdd vss vip vin vop von cmi
xota vdd vss vip vin vop von cmi ibp ota
xbp ibp ibp vdd vdd sg13_lv_pmos w=24u l=24u ng=6
.ends core

.subckt ota vdd vss vip vin vop von cmi ibp
xptail sp ibp vdd vdd sg13_lv_pmos w=288u l=24u ng=72   $ tail
xpp1 v1n vip sp sp sg13_lv_pmos w=112u l=2.3u ng=8
xpp2 v1p vin sp sp sg13_lv_pmos w=112u l=2.3u ng=8
xnp1 v1n vip sn vss sg13_lv_nmos w=112u l=2.3u ng=8
xnp2 v1p vin sn vss sg13_lv_nmos w=112u l=2.3u ng=8
xntail sn cmi vss vss sg13_lv_nmos w=48u l=8u ng=12
xrep s1x vcm s1nd vss sg13_lv_nmos w=37.34u l=2.3u ng=2
xs2a vop v1p vss vss sg13_lv_nmos w=16u l=1u ng=4
xs2b von v1n vss vss sg13_lv_nmos w=16u l=1u ng=4
xo3p vop ibp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14
xrz1p z1p v1n vss rppd w=1u l=5u
.ends ota
