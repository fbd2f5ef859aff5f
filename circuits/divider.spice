* divide-by-2 with one-hot 25% quadrature outputs, after "Analysis and design of a
* high-linearity receiver RF front-end with an improved 25%-duty-cycle LO generator
* for WCDMA/GSM applications", section 3.4
.subckt divider vdd vss hold hold_late ck ckb out_ip out_qp out_in out_qn

* i latch, active while ck is low
xpu_ip out_ip ck vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4          ; charges the extracted output wire at slow_cold
xpu_in out_in ck vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4
xsense_ip out_ip out_qp vss vss sg13_lv_nmos w=10u l=0.13u ng=2  ; discharges the stored output
xsense_in out_in out_qn vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xregen_ip out_ip out_in vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 0.57 of the pull-up holds the low side at fast_hot
xregen_in out_in out_ip vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* q latch, active while ckb is low
xpu_qp out_qp ckb vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4
xpu_qn out_qn ckb vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4
xsense_qp out_qp out_in vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xsense_qn out_qn out_ip vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xregen_qp out_qp out_qn vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xregen_qn out_qn out_qp vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* hold low while disabled
* The minus outputs are released later than the plus outputs, so the first active latch
* always resolves to its plus output instead of sitting at its balanced point.
xhold_ip out_ip hold vss vss sg13_lv_nmos w=0.3u l=0.13u       ; minimum, off in operation
xhold_qp out_qp hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xhold_in out_in hold_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xhold_qn out_qn hold_late vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends divider
