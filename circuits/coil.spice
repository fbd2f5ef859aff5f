* lumped coil, q of 10 at 2140 mhz
.subckt coil a b l=6.7n
l1 a mid {l}
r1 mid b {2*3.14159265*2.14e9*l/10}
.ends coil
