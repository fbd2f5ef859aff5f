* The cells of bench model
* divider, extracted by Magic
.subckt divider a b
r1 a b 1k
.ends divider
* tia
.subckt tia a b
r1 a b 1k
.ends tia
