nonquad whole front end, tone at the LO frequency
.param vgate=0.45
* trapezoidal steps under a tight relative tolerance, because gear with the default
* error let gc drift by 0.4 dB at slow_cold; against a forced 2 ps step this reads
* gc within 0.002 dB and power within 0.1% at slow_cold, in 42% of the time
.option method=trap reltol=1e-4 klu

* levels above the drawn blocks
.include ../circuits/nonquad.spice
.include ../circuits/lo_core.spice

* supply through its bond wire and package trace
vdd vdd_emf 0 {vdd}
xsupply vdd_emf vdda supply

* rf port, 50 ohm through the balun
vrf rf_emf 0 dc 0 sin(0 4m 2.14g)
rrf rf_emf rf_port 50
xbalun rf_port rf_p rf_n balun

* lo, 1.2 V peak-to-peak differential through 50 ohm a side
vlo_p lo_emf_p 0 dc 0 sin(0 0.3 4.28g)
vlo_n lo_emf_n 0 dc 0 sin(0 -0.3 4.28g)
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

* switch gate bias
vvg vg_set 0 {vgate}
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rf_p) v(rf_n) v(vdda) v(vg) v(xdut.vcm_bb) i(vdd)
+ v.xdut.vmeter_ip#branch v.xdut.vmeter_in#branch v.xdut.vmeter_qp#branch v.xdut.vmeter_qn#branch
+ v.xdut.vmeter_bias#branch v.xdut.vmeter_lnta#branch v.xdut.vmeter_lo#branch
+ v.xdut.vmeter_tia_i#branch v.xdut.vmeter_tia_q#branch
+ v(xdut.xlo.div_ip) v(xdut.xlo.div_qp) v(xdut.xlo.div_in) v(xdut.xlo.div_qn)
+ v(xdut.xlo.xswitch.g_ip) v(xdut.xlo.xswitch.g_qp) v(xdut.xlo.xswitch.g_in) v(xdut.xlo.xswitch.g_qn)
* the step is left to the truncation error, the record is kept on a 2 ps grid
tran 2p 195n 150n 100p
linearize
let vdda = v(vdda)
let vcm = v(xdut.vcm_bb)
let vg = v(vg)
let i_vdda = -i(vdd)
let i_ip = v.xdut.vmeter_ip#branch
let i_in = v.xdut.vmeter_in#branch
let i_qp = v.xdut.vmeter_qp#branch
let i_qn = v.xdut.vmeter_qn#branch
let i_bias = v.xdut.vmeter_bias#branch
let i_lnta = v.xdut.vmeter_lnta#branch
let i_lo = v.xdut.vmeter_lo#branch
let i_tia_i = v.xdut.vmeter_tia_i#branch
let i_tia_q = v.xdut.vmeter_tia_q#branch
let div_ip = v(xdut.xlo.div_ip)
let div_qp = v(xdut.xlo.div_qp)
let div_in = v(xdut.xlo.div_in)
let div_qn = v(xdut.xlo.div_qn)
let gate_ip = v(xdut.xlo.xswitch.g_ip)
let gate_qp = v(xdut.xlo.xswitch.g_qp)
let gate_in = v(xdut.xlo.xswitch.g_in)
let gate_qn = v(xdut.xlo.xswitch.g_qn)
wrdata frontend.txt v(rf_p) v(rf_n) vdda vcm vg i_vdda i_ip i_in i_qp i_qn
+ i_bias i_lnta i_lo i_tia_i i_tia_q div_ip div_qp div_in div_qn gate_ip gate_qp gate_in gate_qn
rusage time
.endc
.end
