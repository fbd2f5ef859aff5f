.subckt bb_load p n vss cl=5p rl=20k
cp p vss {cl}
cn n vss {cl}
rd p n {rl}
.ends bb_load
