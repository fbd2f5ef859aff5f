lo_core release of en_lo with the lo running
.param fin=4.28g
.option method=gear reltol=1e-4

* levels above the drawn blocks
.include ../circuits/lo_core.spice

vdd vdd_emf 0 {vdd}
xsupply vdd_emf vdda supply
vcm vcm 0 0.3
* gate bias near its tt level (about 0.54 v), which the bias block sets in the macro
vvg vg_set 0 0.5
rvg vg_set vg 1k

ven en_set 0 pulse(0 {vdd} 3n 80p 80p 1u 2u)
ren en_set en 100

vlo_p lo_emf_p 0 dc 0 sin(0 0.3 {fin})
vlo_n lo_emf_n 0 dc 0 sin(0 -0.3 {fin})
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

* lnta coupling caps and tia inputs
ccc_p rf_p 0 3.75p
ccc_n rf_n 0 3.75p
xload_ip bb_ip vcm 0 tia_load
xload_in bb_in vcm 0 tia_load
xload_qp bb_qp vcm 0 tia_load
xload_qn bb_qn vcm 0 tia_load

xdut vdda 0 en lo_p lo_n vg rf_p rf_n bb_ip bb_in bb_qp bb_qn lo_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdda) v(xdut.ck) v(xdut.ckb)
tran 1p 30n 0 2p
linearize
let vdda = v(vdda)
let ck = v(xdut.ck)
let ckb = v(xdut.ckb)
wrdata lo_release.txt vdda ck ckb
rusage time
.endc
.end
