nonquad baseband impedance, current injected into the i tia inputs of the running circuit
.option method=gear reltol=1e-4

* levels above the drawn blocks
.include ../circuits/nonquad.spice
.include ../circuits/lo_core.spice

* supply through its bond wire and package trace
vdd vdd_emf 0 {vdd}
xsupply vdd_emf vdda supply

* rf port, 50 ohm through the balun, no tone
vrf rf_emf 0 dc 0
rrf rf_emf rf_port 50
xbalun rf_port rf_p rf_n balun

* lo, 1.2 V peak-to-peak differential through 50 ohm a side
vlo_p lo_emf_p 0 dc 0 sin(0 0.3 4.28g)
vlo_n lo_emf_n 0 dc 0 sin(0 -0.3 4.28g)
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

* switch gate bias
vvg vg_set 0 0.45
rvg vg_set vg 1k

* enables: bias, tia and lnta on from the start, lo raised at 3 ns
ven en_on 0 {vdd}
ren_bias en_on en_bias 1k
ren_tia en_on en_tia 1k
ren_lnta en_on en_lnta 1k
ven_lo en_lo_set 0 pulse(0 {vdd} 3n 100p 100p 1 2)
ren_lo en_lo_set en_lo 1k

* baseband load, the heavy end
xload_i bb_ip bb_in 0 bb_load cl=5p rl=20k
xload_q bb_qp bb_qn 0 bb_load cl=5p rl=20k

xdut vdda 0 rf_p rf_n lo_p lo_n vg bb_ip bb_in bb_qp bb_qn en_bias en_tia en_lnta en_lo nonquad

* block supply currents and the tia inputs
.probe i(xdut.xbias,1)
.probe i(xdut.xlnta,1)
.probe i(xdut.xlo,1)
.probe i(xdut.xtia_i,1)
.probe i(xdut.xtia_q,1)
.probe i(xdut.xtia_i,5)
.probe i(xdut.xtia_i,6)
.probe i(xdut.xtia_q,5)
.probe i(xdut.xtia_q,6)

* 20 MHz differential current of 50 uA a side through 10 kohm, about vcm_bb
* The source's reference is set to vcm_bb before the run, so that no dc flows. It meets
* the tia inputs on the tia side of their probes, so the probes read the mixer's current.
vreference reference 0 0.3
vinject_p inject_p reference dc 0 sin(0 0.5 20meg)
vinject_n inject_n reference dc 0 sin(0 -0.5 20meg)
rinject_p inject_p xdut.mix_ip__probe_xtia_i_5 10k
rinject_n inject_n xdut.mix_in__probe_xtia_i_6 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let vcm = v(xdut.vcm_bb)
set vcm = "$&vcm"
alter vreference dc = $vcm
destroy all

save v(xdut.mix_ip__probe_xtia_i_5) v(xdut.mix_in__probe_xtia_i_6) v(xdut.vcm_bb) v(vdda) i(vdd)
+ v.xdut.vprobe_xbias_1#branch v.xdut.vprobe_xlnta_1#branch v.xdut.vprobe_xlo_1#branch
+ v.xdut.vprobe_xtia_i_1#branch v.xdut.vprobe_xtia_q_1#branch
+ v.xdut.vprobe_xtia_i_5#branch v.xdut.vprobe_xtia_i_6#branch v.xdut.vprobe_xtia_q_5#branch v.xdut.vprobe_xtia_q_6#branch
+ v(xdut.xlo.xswitch.g_ip) v(xdut.xlo.xswitch.g_in)
tran 2p 203n 100n
linearize
let v_ip = v(xdut.mix_ip__probe_xtia_i_5)
let v_in = v(xdut.mix_in__probe_xtia_i_6)
let vcm = v(xdut.vcm_bb)
let i_ip = v.xdut.vprobe_xtia_i_5#branch
let i_in = v.xdut.vprobe_xtia_i_6#branch
let i_qp = v.xdut.vprobe_xtia_q_5#branch
let i_qn = v.xdut.vprobe_xtia_q_6#branch
let gate_ip = v(xdut.xlo.xswitch.g_ip)
let gate_in = v(xdut.xlo.xswitch.g_in)
let vdda = v(vdda)
let i_vdda = -i(vdd)
let i_bias = v.xdut.vprobe_xbias_1#branch
let i_lnta = v.xdut.vprobe_xlnta_1#branch
let i_lo = v.xdut.vprobe_xlo_1#branch
let i_tia_i = v.xdut.vprobe_xtia_i_1#branch
let i_tia_q = v.xdut.vprobe_xtia_q_1#branch
wrdata injection.txt v_ip v_in vcm i_ip i_in i_qp i_qn gate_ip gate_in
+ vdda i_vdda i_bias i_lnta i_lo i_tia_i i_tia_q
rusage time
.endc
.end
