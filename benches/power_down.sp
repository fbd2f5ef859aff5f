nonquad power-down current with the LO input driven
.option method=gear reltol=1e-4

* levels above the drawn blocks
.include ../circuits/nonquad.spice
.include ../circuits/lo_core.spice

vdd vdda 0 {vdd}

vrf rf_emf 0 dc 0
rrf rf_emf rf_port 50
xbalun rf_port rf_p rf_n balun

vlo_p lo_emf_p 0 dc 0 sin(0 0.3 4.28g)
vlo_n lo_emf_n 0 dc 0 sin(0 -0.3 4.28g)
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

vvg vg_set 0 0.45
rvg vg_set vg 1k

* every enable low
ren_bias en_bias 0 1k
ren_tia en_tia 0 1k
ren_lnta en_lnta 0 1k
ren_lo en_lo 0 1k

xload_i bb_ip bb_in 0 bb_load cl=5p rl=20k
xload_q bb_qp bb_qn 0 bb_load cl=5p rl=20k

xdut vdda 0 rf_p rf_n lo_p lo_n vg bb_ip bb_in bb_qp bb_qn en_bias en_tia en_lnta en_lo nonquad

* block supply currents
.probe i(xdut.xbias,1)
.probe i(xdut.xlnta,1)
.probe i(xdut.xlo,1)
.probe i(xdut.xtia_i,1)
.probe i(xdut.xtia_q,1)

.control
set num_threads=1
save i(vdd) v.xdut.vprobe_xbias_1#branch v.xdut.vprobe_xlnta_1#branch v.xdut.vprobe_xlo_1#branch
+ v.xdut.vprobe_xtia_i_1#branch v.xdut.vprobe_xtia_q_1#branch
tran 5p 20n
meas tran idd avg i(vdd) from=10n to=20n
meas tran bias avg v.xdut.vprobe_xbias_1#branch from=10n to=20n
meas tran lnta avg v.xdut.vprobe_xlnta_1#branch from=10n to=20n
meas tran lo avg v.xdut.vprobe_xlo_1#branch from=10n to=20n
meas tran tia_i avg v.xdut.vprobe_xtia_i_1#branch from=10n to=20n
meas tran tia_q avg v.xdut.vprobe_xtia_q_1#branch from=10n to=20n
let idd_ua = -idd * 1e6
let bias_ua = bias * 1e6
let lnta_ua = lnta * 1e6
let lo_core_ua = lo * 1e6
let tia_ua = (tia_i + tia_q) * 1e6
echo "idd_ua = $&idd_ua"
echo "bias_ua = $&bias_ua"
echo "lnta_ua = $&lnta_ua"
echo "lo_core_ua = $&lo_core_ua"
echo "tia_ua = $&tia_ua"
rusage time
.endc
.end
