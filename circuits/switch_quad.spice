* passive mixer switches with ac-coupled gates
.subckt switch_quad rf_p rf_n bb_ip bb_in bb_qp bb_qn lo_ip lo_qp lo_in lo_qn
+ vg_ip vg_qp vg_in vg_qn vss

* gate coupling and bias return
xcg_ip lo_ip g_ip cap_cmim w=32u l=32u        ; 1.5 pf, k about 0.9
xcg_qp lo_qp g_qp cap_cmim w=32u l=32u
xcg_in lo_in g_in cap_cmim w=32u l=32u
xcg_qn lo_qn g_qn cap_cmim w=32u l=32u
xrb_ip g_ip vg_ip vss rppd w=1u l=12.5u       ; 3.3 kohm, rb cg about 5 ns
xrb_qp g_qp vg_qp vss rppd w=1u l=12.5u
xrb_in g_in vg_in vss rppd w=1u l=12.5u
xrb_qn g_qn vg_qn vss rppd w=1u l=12.5u

* i+ and i-
xsw_ip_p rf_p g_ip bb_ip vss sg13_lv_nmos w=40u l=0.13u ng=8   ; about 20 ohm on
xsw_ip_n rf_n g_ip bb_in vss sg13_lv_nmos w=40u l=0.13u ng=8
xsw_in_p rf_p g_in bb_in vss sg13_lv_nmos w=40u l=0.13u ng=8
xsw_in_n rf_n g_in bb_ip vss sg13_lv_nmos w=40u l=0.13u ng=8

* q+ and q-
xsw_qp_p rf_p g_qp bb_qp vss sg13_lv_nmos w=40u l=0.13u ng=8
xsw_qp_n rf_n g_qp bb_qn vss sg13_lv_nmos w=40u l=0.13u ng=8
xsw_qn_p rf_p g_qn bb_qn vss sg13_lv_nmos w=40u l=0.13u ng=8
xsw_qn_n rf_n g_qn bb_qp vss sg13_lv_nmos w=40u l=0.13u ng=8

.ends switch_quad
