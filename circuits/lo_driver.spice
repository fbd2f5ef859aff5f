* four equal switch-gate driver chains
.subckt lo_driver vdd vss in_ip in_qp in_in in_qn out_ip out_qp out_in out_qn

* i+
xa_ip_n s1_ip in_ip vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1   ; balanced, passes the divider pulse as it is
xa_ip_p s1_ip in_ip vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xb_ip_n s2_ip s1_ip vss vss sg13_lv_nmos w=3.25u l=0.13u ng=2   ; nmos-leaning, trims the pulse toward 25%
xb_ip_p s2_ip s1_ip vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=2
xc_ip_n s3_ip s2_ip vss vss sg13_lv_nmos w=6u l=0.13u ng=3      ; fanout 4
xc_ip_p s3_ip s2_ip vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=6
xd_ip_n out_ip s3_ip vss vss sg13_lv_nmos w=24u l=0.13u ng=10   ; two switch gates through cg, nmos-leaning to end the pulse early
xd_ip_p out_ip s3_ip vdd vdd sg13_lv_pmos w=36u l=0.13u ng=14

* q+
xa_qp_n s1_qp in_qp vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xa_qp_p s1_qp in_qp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xb_qp_n s2_qp s1_qp vss vss sg13_lv_nmos w=3.25u l=0.13u ng=2
xb_qp_p s2_qp s1_qp vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=2
xc_qp_n s3_qp s2_qp vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xc_qp_p s3_qp s2_qp vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=6
xd_qp_n out_qp s3_qp vss vss sg13_lv_nmos w=24u l=0.13u ng=10
xd_qp_p out_qp s3_qp vdd vdd sg13_lv_pmos w=36u l=0.13u ng=14

* i-
xa_in_n s1_in in_in vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xa_in_p s1_in in_in vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xb_in_n s2_in s1_in vss vss sg13_lv_nmos w=3.25u l=0.13u ng=2
xb_in_p s2_in s1_in vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=2
xc_in_n s3_in s2_in vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xc_in_p s3_in s2_in vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=6
xd_in_n out_in s3_in vss vss sg13_lv_nmos w=24u l=0.13u ng=10
xd_in_p out_in s3_in vdd vdd sg13_lv_pmos w=36u l=0.13u ng=14

* q-
xa_qn_n s1_qn in_qn vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xa_qn_p s1_qn in_qn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xb_qn_n s2_qn s1_qn vss vss sg13_lv_nmos w=3.25u l=0.13u ng=2
xb_qn_p s2_qn s1_qn vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=2
xc_qn_n s3_qn s2_qn vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xc_qn_p s3_qn s2_qn vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=6
xd_qn_n out_qn s3_qn vss vss sg13_lv_nmos w=24u l=0.13u ng=10
xd_qn_p out_qn s3_qn vdd vdd sg13_lv_pmos w=36u l=0.13u ng=14

.ends lo_driver
