* lo input buffer, splits ck and ckb to the rails
.subckt lo_input vdda vddl vss run hold hold_late lo_p lo_n ck ckb

* input coupling
xcin_p lo_p a_p cap_cmim w=25u l=25u      ; 940 ff, 0.9 of the lo reaches the gate
xcin_n lo_n a_n cap_cmim w=25u l=25u

* self-biased inverters, held low while disabled
xm1n_p b_p a_p vss vss sg13_lv_nmos w=24u l=0.13u ng=8        ; fast ck edges for the divider at slow_cold
xm1p_p b_p a_p vddl vddl sg13_lv_pmos w=48u l=0.13u ng=16
xrf_p a_p b_p vss rppd w=0.5u l=19u                          ; 10 kohm, corner well below the lo
xm1n_n b_n a_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
xm1p_n b_n a_n vddl vddl sg13_lv_pmos w=48u l=0.13u ng=16
xrf_n a_n b_n vss rppd w=0.5u l=19u
xhold_p b_p hold vss vss sg13_lv_nmos w=0.3u l=0.13u         ; minimum, off in operation
xhold_n b_n hold_late vss vss sg13_lv_nmos w=0.3u l=0.13u

* output inverters on vdda
* These stay on the unswitched supply so that ck and ckb sit at vdda while disabled.
xm2n_p ck b_p vss vss sg13_lv_nmos w=24u l=0.13u ng=8         ; two pull-up gates, the pair and wire
xm2p_p ck b_p vdda vdda sg13_lv_pmos w=48u l=0.13u ng=16
xm2n_n ckb b_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
xm2p_n ckb b_n vdda vdda sg13_lv_pmos w=48u l=0.13u ng=16

* cross-coupled pair
xmxn_p ck ckb foot vss sg13_lv_nmos w=3u l=0.13u ng=2           ; splits ck and ckb with no lo, weak against the lo
xmxp_p ck ckb vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2
xmxn_n ckb ck foot vss sg13_lv_nmos w=3u l=0.13u ng=2
xmxp_n ckb ck vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2
xfoot foot run vss vss sg13_lv_nmos w=6u l=0.13u ng=2       ; cuts the pair while ck and ckb are held high

.ends lo_input
