* differential cascode lnta with inductive degeneration and lc load
.subckt lnta vdda vss en ib rf_p rf_n out_p out_n

* enable buffer
xinv1_p enb en vdda vdda sg13_lv_pmos w=1u l=0.13u $ logic only
xinv1_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only
xinv2_p vcas enb vdda vdda sg13_lv_pmos w=4u l=0.13u $ holds cascode gate at vdda
xinv2_n vcas enb vss vss sg13_lv_nmos w=1u l=0.13u $ logic only
xc_cas vcas vss cap_cmim w=30u l=30u $ 1.35 pf, rf ground for cascode gates

* gate bias replica
* the replica runs whenever the bias block does, so the dc blocks are charged
* before en rises and only the cascode gates wait for en
xrep ib ib vss vss sg13_lv_nmos w=9u l=0.13u $ 1:33 of input device, low 1/gm
xr_filt ib nbias vss rppd w=0.5u l=1u $ 0.5 kohm, keeps settling fast
xc_filt nbias vss cap_cmim w=37u l=37u $ 2 pf, common-mode rf ground
xrb_p nbias pin_p vss rppd w=0.5u l=2u $ 1 kohm, settling against cdc
xrb_n nbias pin_n vss rppd w=0.5u l=2u $ 1 kohm, settling against cdc

* input, p side
xcdc_p rf_p pin_p cap_cmim w=80u l=80u $ 9.6 pf, small part of the match
xlg_p pin_p g_p coil l=6.7n $ resonance with cgs and cadd
xcadd_p g_p s_p cap_cmim w=17u l=17u $ input resonance at 2140 mhz
xm1_p x_p g_p s_p vss sg13_lv_nmos w=300u l=0.13u ng=30 $ gm/id 13 at 3 ma
xls_p s_p vss coil l=0.8n $ real part of the match
xm2_p d_p vcas x_p vss sg13_lv_nmos w=200u l=0.13u ng=20 $ about 0.5 v drop at 3 ma
xld_p vdda d_p coil l=3.3n $ tank, 440 ohm at resonance
xct_p d_p vdda cap_cmim w=31u l=31u $ tank at 2140 mhz with drain parasitics
xcc_p d_p out_p cap_cmim w=50u l=50u $ 3.75 pf, 20 ohm against the switches

* input, n side
xcdc_n rf_n pin_n cap_cmim w=80u l=80u $ 9.6 pf, small part of the match
xlg_n pin_n g_n coil l=6.7n $ resonance with cgs and cadd
xcadd_n g_n s_n cap_cmim w=17u l=17u $ input resonance at 2140 mhz
xm1_n x_n g_n s_n vss sg13_lv_nmos w=300u l=0.13u ng=30 $ gm/id 13 at 3 ma
xls_n s_n vss coil l=0.8n $ real part of the match
xm2_n d_n vcas x_n vss sg13_lv_nmos w=200u l=0.13u ng=20 $ about 0.5 v drop at 3 ma
xld_n vdda d_n coil l=3.3n $ tank, 440 ohm at resonance
xct_n d_n vdda cap_cmim w=31u l=31u $ tank at 2140 mhz with drain parasitics
xcc_n d_n out_n cap_cmim w=50u l=50u $ 3.75 pf, 20 ohm against the switches

* wire loads
cwire_g_p g_p vss 10f $ wire
cwire_g_n g_n vss 10f $ wire
cwire_d_p d_p vss 20f $ wire
cwire_d_n d_n vss 20f $ wire
cwire_out_p out_p vss 20f $ wire to the switch quad
cwire_out_n out_n vss 20f $ wire to the switch quad
.ends lnta
