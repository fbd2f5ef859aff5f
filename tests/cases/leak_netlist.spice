* two levels of hierarchy, kit devices and a continuation line
.subckt inner a b vss
xn1 a b vss vss sg13_lv_nmos w=1u l=0.13u ; pull-down
xr1 a b vss rppd w=0.5u l=2u
xp1 a b
+ b b sg13_lv_pmos w=2u l=0.13u
.ends inner

.subckt nonquad vdda vss in out
xc1 in out cap_cmim w=5u l=5u
xfirst in out vss inner
xm9 out in vss vss sg13_lv_nmos w=1u l=0.13u
xsecond out in vss inner
.ends nonquad
