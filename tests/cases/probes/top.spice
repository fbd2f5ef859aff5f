* two-level test netlist for nested probes
.subckt pair a b
r1 a b 1k
.ends pair
.subckt top vdd out en
xfirst vdd mid pair
xsecond mid out
+ pair
cload out 0 1p
.ends top
