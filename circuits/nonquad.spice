* nonquad receive front end, analog top
* en_bias, en_tia, en_lnta and en_lo are pins until the sequencer drives them
.subckt nonquad vdda vss rf_p rf_n lo_p lo_n vg bb_ip bb_in bb_qp bb_qn
+ en_bias en_tia en_lnta en_lo

* zero-volt current meters, wires in silicon
* they give the block currents and the TIA input currents of the Gc definition
vmeter_bias vdda vdda_bias 0
vmeter_lnta vdda vdda_lnta 0
vmeter_lo vdda vdda_lo 0
vmeter_tia_i vdda vdda_tia_i 0
vmeter_tia_q vdda vdda_tia_q 0
vmeter_ip mix_ip tia_ip 0
vmeter_in mix_in tia_in 0
vmeter_qp mix_qp tia_qp 0
vmeter_qn mix_qn tia_qn 0

xbias vdda_bias vss en_bias ib_lnta ib_tia_i ib_tia_q vcm_bb vg_bias bias
xgate_bias vg vg_bias vss gate_bias
xlnta vdda_lnta vss en_lnta ib_lnta rf_p rf_n lna_p lna_n lnta
xlo vdda_lo vss en_lo lo_p lo_n vg_bias lna_p lna_n mix_ip mix_in mix_qp mix_qn lo_core
xtia_i vdda_tia_i vss en_tia ib_tia_i tia_ip tia_in bb_ip bb_in vcm_bb tia
xtia_q vdda_tia_q vss en_tia ib_tia_q tia_qp tia_qn bb_qp bb_qn vcm_bb tia

* wire
cwire_lna_p lna_p vss 30f
cwire_lna_n lna_n vss 30f
cwire_mix_ip mix_ip vss 20f
cwire_mix_in mix_in vss 20f
cwire_mix_qp mix_qp vss 20f
cwire_mix_qn mix_qn vss 20f
cwire_vcm vcm_bb vss 20f

.ends nonquad
