nonquad whole front end, tone at lo + 2 mhz, two baseband periods after settling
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
vrf rf_emf 0 dc 0 sin(0 4m 2.142g)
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
save v(rf_p) v(rf_n) v(vdda) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.vcm_bb) v(xdut.vg_bias)
* the gate bias settles with a time constant of up to 60 ns and the biquad's envelope
* in about 200 ns, so two 2 mhz periods are read from 300 ns
tran 2p 1.302u 290n 100p
let vdda = v(vdda)
let vcm = v(xdut.vcm_bb)
let vg_bias = v(xdut.vg_bias)
wrdata lo_plus_2mhz.txt v(rf_p) v(rf_n) vdda v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) vcm vg_bias
rusage time
.endc
.end
