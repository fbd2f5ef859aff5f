* nonquad hard macro: the analog top and its power-up sequencer
* The sequencer is the routed netlist of its flow on the kit's standard cells, supplied
* from vddd; the enables are internal nets between the two.
.subckt nonquad_macro vdda vddd vss rf_p rf_n lo_p lo_n vg bb_ip bb_in bb_qp bb_qn pd clk ready

xsequencer clk en_bias en_lnta en_lo en_tia pd ready vddd vss sequencer
xanalog vdda vss rf_p rf_n lo_p lo_n vg bb_ip bb_in bb_qp bb_qn en_bias en_tia en_lnta en_lo nonquad

.ends nonquad_macro
