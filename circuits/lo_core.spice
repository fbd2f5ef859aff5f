* lo chain and mixer switches, the input stage behind a supply switch
.subckt lo_core vdda vss en lo_p lo_n vg rf_p rf_n bb_ip bb_in bb_qp bb_qn

* enable
xen_n hold en vss vss sg13_lv_nmos w=2u l=0.13u          ; supply switch gate
xen_p hold en vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2

* late release
xdelay_r hold late_rc vss rppd w=0.5u l=38u          ; 20 kohm with 50 ff, about 1 ns
xdelay_c late_rc vss cap_cmim w=6u l=6u
xlate1_n late_b late_rc vss vss sg13_lv_nmos w=0.5u l=0.13u   ; static, slow edge is fine
xlate1_p late_b late_rc vdda vdda sg13_lv_pmos w=1u l=0.13u
xlate2_n hold_late late_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlate2_p hold_late late_b vdda vdda sg13_lv_pmos w=1u l=0.13u

* supply switch
* Only the self-biased input stage draws current while disabled, so it alone sits
* behind a switch. The divider and the drivers run from vdda, because the switch drop
* cost the divider its swing at slow_cold.
xsupply vddl hold vdda vdda sg13_lv_pmos w=320u l=0.13u ng=32  ; input stage rail, 6 mv drop at slow_cold
xdecap vddl vss cap_cmim w=50u l=50u                           ; 3.8 pf against switching peaks
xdecap_lo vdda vss cap_cmim w=50u l=50u                        ; divider and driver edges
xdecap_drv vdda vss cap_cmim w=50u l=50u

* vdda decoupling
* Each branch has a series resistor so that the bank damps the feed inductance
* instead of ringing with it near the LO.
xdamp_1 vdda damp_1 vss rppd w=20u l=1u                       ; 16 ohm a branch, 4 ohm for four
xdecap_vdda_1 damp_1 vss cap_cmim w=80u l=80u                 ; 9.6 pf, 38 pf for four
xdamp_2 vdda damp_2 vss rppd w=20u l=1u
xdecap_vdda_2 damp_2 vss cap_cmim w=80u l=80u
xdamp_3 vdda damp_3 vss rppd w=20u l=1u
xdecap_vdda_3 damp_3 vss cap_cmim w=80u l=80u
xdamp_4 vdda damp_4 vss rppd w=20u l=1u
xdecap_vdda_4 damp_4 vss cap_cmim w=80u l=80u

* chain
xinput vdda vddl vss hold hold_late lo_p lo_n ck ckb lo_input
xdivider vdda vss hold hold_late ck ckb div_ip div_qp div_in div_qn divider
xdriver vdda vss div_ip div_qp div_in div_qn drv_ip drv_qp drv_in drv_qn lo_driver
xswitch rf_p rf_n bb_ip bb_in bb_qp bb_qn drv_ip drv_qp drv_in drv_qn vg vg vg vg vss switch_quad

* wire
cwire_vddl vddl vss 20f

.ends lo_core
