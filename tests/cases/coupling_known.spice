* small extraction with known couplings
.subckt cell vdd vss vip vin vop von
X0 von xota_v2p vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X1 vop xota_z1p cap_cmim l=36.5u w=36.5u
C0 vop xota_tc 14.9e-15
C1 von xota_tc 0.07e-15
C2 xota_tc vop 1.0e-15
C3 xota_v1n xota_v2n 5.2f
C4 xota_v1p xota_v2p 0.2f
C5 vip xota_sn 5.7e-15
C6 vin xota_sn 13.5e-15
C7 vop von 3e-15
C8 vop net_80_8_562_635 2e-15
C9 vip vin 0.5e-15
C10 vdd vss 9e-15
.ends
