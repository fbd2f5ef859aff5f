* The cells of bench frontend
* divider, extracted by Magic
.subckt divider a b
r1 a b 1k
.ends divider
* switch_quad, extracted by Magic
.subckt switch_quad a b
r1 a b 1k
.ends switch_quad
* lnta
.subckt lnta a b
r1 a b 1k
.ends lnta
* tia
.subckt tia a b
r1 a b 1k
.ends tia
