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

* 20 MHz differential current of 50 uA a side through 10 kohm, about vcm_bb
* The source's reference is set to vcm_bb before the run, so that no dc flows.
vreference reference 0 0.3
vinject_p inject_p reference dc 0 sin(0 0.5 20meg)
vinject_n inject_n reference dc 0 sin(0 -0.5 20meg)
rinject_p inject_p xdut.tia_ip 10k
rinject_n inject_n xdut.tia_in 10k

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

save v(xdut.tia_ip) v(xdut.tia_in) v(xdut.vcm_bb) v(vdda) i(vdd)
+ v.xdut.vmeter_bias#branch v.xdut.vmeter_lnta#branch v.xdut.vmeter_lo#branch
+ v.xdut.vmeter_tia_i#branch v.xdut.vmeter_tia_q#branch
+ v.xdut.vmeter_ip#branch v.xdut.vmeter_in#branch v.xdut.vmeter_qp#branch v.xdut.vmeter_qn#branch
+ v(xdut.xlo.xswitch.g_ip) v(xdut.xlo.xswitch.g_in)
tran 2p 203n 100n
linearize
let v_ip = v(xdut.tia_ip)
let v_in = v(xdut.tia_in)
let vcm = v(xdut.vcm_bb)
let i_ip = v.xdut.vmeter_ip#branch
let i_in = v.xdut.vmeter_in#branch
let i_qp = v.xdut.vmeter_qp#branch
let i_qn = v.xdut.vmeter_qn#branch
let gate_ip = v(xdut.xlo.xswitch.g_ip)
let gate_in = v(xdut.xlo.xswitch.g_in)
let vdda = v(vdda)
let i_vdda = -i(vdd)
let i_bias = v.xdut.vmeter_bias#branch
let i_lnta = v.xdut.vmeter_lnta#branch
let i_lo = v.xdut.vmeter_lo#branch
let i_tia_i = v.xdut.vmeter_tia_i#branch
let i_tia_q = v.xdut.vmeter_tia_q#branch
wrdata injection.txt v_ip v_in vcm i_ip i_in i_qp i_qn gate_ip gate_in
+ vdda i_vdda i_bias i_lnta i_lo i_tia_i i_tia_q
rusage time
.endc
.end
