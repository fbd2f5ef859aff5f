.subckt bb_biquad vdda vss en ib vcm a1p a1n n1p n1n a2p a2n n2p n2n cl=5p rl=20k
* biquad with each op-amp output (a) apart from the network and cm sense side (n), for a loop break
xsrc inp inn bb_source
xnet inp inn n1p n1n i2p i2n n2p n2n vss tia_network
xamp1 vdda vss en ib inp inn a1p a1n n1p n1n vcm opamp_core
xamp2 vdda vss en ib i2p i2n a2p a2n n2p n2n vcm opamp_core
xload n2p n2n vss bb_load cl={cl} rl={rl}
.ends bb_biquad
