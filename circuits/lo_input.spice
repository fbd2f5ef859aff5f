* lo input buffer, splits ck and ckb to the rails
* Fingers are separate instances, as the extraction writes them, so that each
* edge averages the kit's per-instance length spread over its fingers.
.subckt lo_input vdda vddl vss hold hold_late lo_p lo_n ck ckb

* input coupling
xcin_p lo_p a_p cap_cmim w=25u l=25u      ; 940 ff, 0.9 of the lo reaches the gate
xcin_n lo_n a_n cap_cmim w=25u l=25u

* lo_p side, self-biased first stage
xm1n_p1 b_p a_p vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u  ; 8 x 3 um, the lo drives it well past threshold at slow_cold
xm1n_p2 b_p a_p vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_p3 b_p a_p vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_p4 b_p a_p vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_p5 b_p a_p vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_p6 b_p a_p vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_p7 b_p a_p vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_p8 b_p a_p vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p1 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u  ; 16 x 3 um
xm1p_p2 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p3 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p4 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p5 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p6 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p7 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p8 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p9 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p10 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p11 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p12 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p13 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p14 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p15 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_p16 b_p a_p vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xrf_p a_p b_p vss rppd w=0.5u l=19u  ; 10 kohm, corner well below the lo

* lo_p side, second stage, held low while disabled
xm2n_p1 c_p b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u  ; 8 x 1 um, light load on the first stage, sets the edge time
xm2n_p2 c_p b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_p3 c_p b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_p4 c_p b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_p5 c_p b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_p6 c_p b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_p7 c_p b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_p8 c_p b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p1 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u  ; 16 x 1 um
xm2p_p2 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p3 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p4 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p5 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p6 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p7 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p8 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p9 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p10 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p11 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p12 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p13 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p14 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p15 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_p16 c_p b_p vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xhold_p c_p hold vss vss sg13_lv_nmos w=0.3u l=0.13u         ; minimum, off in operation

* lo_n side, self-biased first stage
xm1n_n1 b_n a_n vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_n2 b_n a_n vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_n3 b_n a_n vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_n4 b_n a_n vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_n5 b_n a_n vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_n6 b_n a_n vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_n7 b_n a_n vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1n_n8 b_n a_n vss vss sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n1 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n2 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n3 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n4 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n5 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n6 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n7 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n8 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n9 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n10 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n11 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n12 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n13 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n14 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n15 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xm1p_n16 b_n a_n vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xrf_n a_n b_n vss rppd w=0.5u l=19u

* lo_n side, second stage, held low while disabled
xm2n_n1 c_n b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_n2 c_n b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_n3 c_n b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_n4 c_n b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_n5 c_n b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_n6 c_n b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_n7 c_n b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2n_n8 c_n b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n1 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n2 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n3 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n4 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n5 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n6 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n7 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n8 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n9 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n10 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n11 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n12 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n13 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n14 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n15 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xm2p_n16 c_n b_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xhold_n c_n hold_late vss vss sg13_lv_nmos w=0.3u l=0.13u

* output inverters on vdda
* These stay on the unswitched supply so that ck and ckb sit at vdda while disabled.
* Each side has three inversions, so the lo_n side drives ck and ck stays in phase with lo_p.
xm3n_p1 ckb c_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u  ; 5 x 2 um, fanout about two from the second stage
xm3n_p2 ckb c_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3n_p3 ckb c_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3n_p4 ckb c_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3n_p5 ckb c_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_p1 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u  ; 10 x 2 um
xm3p_p2 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_p3 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_p4 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_p5 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_p6 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_p7 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_p8 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_p9 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_p10 ckb c_p vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3n_n1 ck c_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3n_n2 ck c_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3n_n3 ck c_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3n_n4 ck c_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3n_n5 ck c_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n1 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n2 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n3 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n4 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n5 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n6 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n7 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n8 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n9 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xm3p_n10 ck c_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u

.ends lo_input
