.subckt nonquad vdda vss in out
xfirst in out vss missing_block
.ends nonquad
