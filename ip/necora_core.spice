.subckt necora_core vdd vss vip vin vop von vcm cmo1 cmi1 sop son
xota vdd vss vip vin vop von vcm vwin ibn_ota ibp_ota cmo1 cmi1 sop son necora_ota
xbias vdd vss ibn_ota ibp_ota ibn_vcm ibp_vcm necora_bias
xvcm vdd vss ibn_vcm ibp_vcm vcm vwin necora_vcm
.ends necora_core
