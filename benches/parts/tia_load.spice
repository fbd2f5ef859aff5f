* tia input seen from the mixer: input capacitance and the op-amp virtual ground
.subckt tia_load in vcm vss
cin in vss 10p
rground in vcm 50
.ends tia_load
