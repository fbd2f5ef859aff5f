* constant-gm bias
.subckt bias vdda vss en ib_lnta ib_tia_i ib_tia_q vcm_bb ib_gate

* enable inverter
xinv_p enb en vdda vdda sg13_lv_pmos w=1u l=0.13u $ logic only
xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only

* core loop
xp1 n1 pg vdda vdda sg13_lv_pmos w=8u l=1u ng=2 $ long for mirror accuracy
xp2 pg pg vdda vdda sg13_lv_pmos w=8u l=1u ng=2 $ long for mirror accuracy
xm1 n1 n1 k1 vss sg13_lv_nmos w=20u l=1u ng=2 $ weak inversion at 15 ua
xm2 pg n1 r2 vss sg13_lv_nmos w=80u l=1u ng=8 $ 4x xm1
xr1 r2 k2 vss rppd w=0.5u l=7.5u $ 4 kohm, sets the core current
xcut1 k1 en vss vss sg13_lv_nmos w=2u l=0.13u $ equal drop in both branches
xcut2 k2 en vss vss sg13_lv_nmos w=2u l=0.13u $ equal drop in both branches

* off state
xhold_pg pg en vdda vdda sg13_lv_pmos w=0.5u l=0.13u $ logic only
xhold_n1 n1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only

* start-up
xst_pull st enb vdda vdda sg13_lv_pmos w=0.3u l=20u $ weak, well under 1 ua
xst_sense st n1 vss vss sg13_lv_nmos w=4u l=0.5u $ outvotes the pull at slow_cold
xst_hold st enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only
xkick pg st vss vss sg13_lv_nmos w=0.5u l=0.5u $ small, a few ua into pg

* tia outputs
xout_i ib_tia_i n1 ko_i vss sg13_lv_nmos w=20u l=1u ng=2 $ 1:1 with xm1, 20 ua at tt
xcut_i ko_i en vss vss sg13_lv_nmos w=2u l=0.13u $ same drop as xcut1
xout_q ib_tia_q n1 ko_q vss sg13_lv_nmos w=20u l=1u ng=2 $ 1:1 with xm1, 20 ua at tt
xcut_q ko_q en vss vss sg13_lv_nmos w=2u l=0.13u $ same drop as xcut1

* lnta reference loop
* its nmos pair runs at the lnta input device's length and current density, so
* the lnta gm rather than its current stays near constant across corners
xp3 n3 pg3 vdda vdda sg13_lv_pmos w=20u l=0.5u ng=2 $ vsg under 0.7 v at slow_cold
xp4 pg3 pg3 vdda vdda sg13_lv_pmos w=20u l=0.5u ng=2 $ vsg under 0.7 v at slow_cold
xm3 n3 n3 k3 vss sg13_lv_nmos w=5u l=0.13u $ lnta density, 10 ua/um
xm4 pg3 n3 r4 vss sg13_lv_nmos w=20u l=0.13u ng=4 $ 4x xm3
xr4 r4 k4 vss rppd w=0.5u l=3.2u $ 1.7 kohm, 6 ma lnta at tt
xcut3 k3 en vss vss sg13_lv_nmos w=4u l=0.13u $ equal drop in both branches
xcut4 k4 en vss vss sg13_lv_nmos w=4u l=0.13u $ equal drop in both branches
xhold_pg3 pg3 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u $ logic only
xhold_n3 n3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only
* a trickle from the core loop keeps this loop out of its zero-current state
xtrickle n3 pg vdda vdda sg13_lv_pmos w=0.5u l=1u $ about 1 ua
xcut_l kl enb vdda vdda sg13_lv_pmos w=20u l=0.13u ng=4 $ under 10 mv drop
xout_l ib_lnta pg3 kl vdda sg13_lv_pmos w=40u l=0.5u ng=4 $ 2:1 with xp4, 88 ua at tt
xhold_l ib_lnta enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ lnta gates to vss when off

* common-mode reference
xcut_c kc enb vdda vdda sg13_lv_pmos w=2u l=0.13u $ under 10 mv drop
xout_c vcm_bb pg kc vdda sg13_lv_pmos w=2u l=1u $ quarter of xp2
xr_cm vcm_bb vss vss rppd w=0.5u l=141u $ 73 kohm, 0.30 v at tt
xc_cm vcm_bb vss cap_cmim w=10u l=10u $ 150 ff, holds vcm_bb against gate kicks

* switch gate bias
* Eight times xp2 into the 5.6 kohm of gate_bias, so the gate bias follows vcm_bb.
xcut_g kg enb vdda vdda sg13_lv_pmos w=16u l=0.13u ng=2 $ under 10 mv drop
xout_g ib_gate pg kg vdda sg13_lv_pmos w=64u l=1u ng=8 $ eight times xp2, about 110 ua at tt

* wire loads
cwire_pg pg vss 5f $ wire
cwire_n1 n1 vss 5f $ wire
cwire_pg3 pg3 vss 5f $ wire
cwire_n3 n3 vss 5f $ wire
.ends bias
