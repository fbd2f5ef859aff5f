* four equal switch-gate driver chains
.subckt lo_driver vdd vss in_ip in_qp in_in in_qn out_ip out_qp out_in out_qn

* i+
xa_ip_n s1_ip in_ip vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1    ; nmos-heavy, passes the pulse at slow_cold
xa_ip_p s1_ip in_ip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb_ip_n s2_ip s1_ip vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; fanout 2, wide pmos
xb_ip_p s2_ip s1_ip vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xc_ip_n s3_ip s2_ip vss vss sg13_lv_nmos w=5u l=0.13u ng=2      ; fanout 2.5
xc_ip_p s3_ip s2_ip vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6
xd_ip_n out_ip s3_ip vss vss sg13_lv_nmos w=12u l=0.13u ng=5    ; two switch gates through cg
xd_ip_p out_ip s3_ip vdd vdd sg13_lv_pmos w=36u l=0.13u ng=14

* q+
xa_qp_n s1_qp in_qp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa_qp_p s1_qp in_qp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb_qp_n s2_qp s1_qp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb_qp_p s2_qp s1_qp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xc_qp_n s3_qp s2_qp vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xc_qp_p s3_qp s2_qp vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6
xd_qp_n out_qp s3_qp vss vss sg13_lv_nmos w=12u l=0.13u ng=5
xd_qp_p out_qp s3_qp vdd vdd sg13_lv_pmos w=36u l=0.13u ng=14

* i-
xa_in_n s1_in in_in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa_in_p s1_in in_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb_in_n s2_in s1_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb_in_p s2_in s1_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xc_in_n s3_in s2_in vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xc_in_p s3_in s2_in vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6
xd_in_n out_in s3_in vss vss sg13_lv_nmos w=12u l=0.13u ng=5
xd_in_p out_in s3_in vdd vdd sg13_lv_pmos w=36u l=0.13u ng=14

* q-
xa_qn_n s1_qn in_qn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa_qn_p s1_qn in_qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb_qn_n s2_qn s1_qn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb_qn_p s2_qn s1_qn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xc_qn_n s3_qn s2_qn vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xc_qn_p s3_qn s2_qn vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6
xd_qn_n out_qn s3_qn vss vss sg13_lv_nmos w=12u l=0.13u ng=5
xd_qn_p out_qn s3_qn vdd vdd sg13_lv_pmos w=36u l=0.13u ng=14

.ends lo_driver
