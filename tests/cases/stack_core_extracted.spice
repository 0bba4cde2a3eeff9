* core, extracted and merged: flat, source and drain in either order, dummies on sp and sn
.subckt core vdd vss vip vin vop von cmi
Xm0 vdd ibp xota_sp vdd sg13_lv_pmos w=288u l=24u ng=72 ad=6.552e-11 as=5.472e-11
+ pd=0.00039276 ps=0.00031536 pre_layout=0
Xm1 xota_sp vin xota_v1p xota_sp sg13_lv_pmos w=112u l=2.3u ng=8 ad=3.808e-11 as=2.128e-11 pre_layout=0
Xm2 xota_sn xota_sn xota_sn vss sg13_lv_nmos w=28u l=2.3u ng=2 pre_layout=0
Xm3 xota_sp xota_sp xota_sp xota_sp sg13_lv_pmos w=28u l=2.3u ng=2 pre_layout=0
Xm4 xota_sn vin xota_v1p vss sg13_lv_nmos w=112u l=2.3u ng=8 pre_layout=0
Xm5 xota_v1n vip xota_sn vss sg13_lv_nmos w=112u l=2.3u ng=8 pre_layout=0
Xm6 xota_sp vip xota_v1n xota_sp sg13_lv_pmos w=112u l=2.3u ng=8 pre_layout=0
Xm7 vss cmi xota_sn vss sg13_lv_nmos w=48u l=8u ng=12 pre_layout=0
Xm8 ibp ibp vdd vdd sg13_lv_pmos w=24u l=24u ng=6 pre_layout=0
Xm9 vdd ibp vop vdd sg13_lv_pmos w=140u l=0.5u ng=14 pre_layout=0
Xm10 vop xota_v1p vss vss sg13_lv_nmos w=16u l=1u ng=4 pre_layout=0
X11 xota_v1n xota_z1p vss rppd l=5u w=1u b=0
Cw0 xota_sp vdd 1.2e-13
.ends core
