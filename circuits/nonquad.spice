* nonquad receive front end, analog top
* the enables come from the sequencer in the macro, and from the benches here
.subckt nonquad vdda vss rf_p rf_n lo_p lo_n vg bb_ip bb_in bb_qp bb_qn
+ en_bias en_tia en_lnta en_lo

xbias vdda vss en_bias ib_lnta ib_tia_i ib_tia_q vcm_bb vg_bias bias
xgate_bias vg vg_bias vss gate_bias
xlnta vdda vss en_lnta ib_lnta rf_p rf_n lna_p lna_n lnta
xlo vdda vss en_lo lo_p lo_n vg_bias lna_p lna_n mix_ip mix_in mix_qp mix_qn lo_core
xtia_i vdda vss en_tia ib_tia_i mix_ip mix_in bb_ip bb_in vcm_bb tia
xtia_q vdda vss en_tia ib_tia_q mix_qp mix_qn bb_qp bb_qn vcm_bb tia

* wire
cwire_lna_p lna_p vss 30f
cwire_lna_n lna_n vss 30f
cwire_mix_ip mix_ip vss 20f
cwire_mix_in mix_in vss 20f
cwire_mix_qp mix_qp vss 20f
cwire_mix_qn mix_qn vss 20f
cwire_vcm vcm_bb vss 20f

.ends nonquad
