switch gate bias after the lo chain starts, each driver output emulated by its mean
* The drive repeats the mean of what the network bench saw from lo_core: every driver
* output high for the release time, if any, then the mean of its pulses (duty times vdd),
* through the driver's output resistance. The gate bias recovers over tens of ns
* through Rb, Cg and the gate bias node, which only the mean of the pulses reaches;
* driving the pulses themselves costs minutes. The model bench sets release and duty
* from its network run.
.param vgate=0.45 release=6n duty=0.25
.param edge=30p start=10n
.param level={release > 0 ? vdd : duty * vdd} hold={max(release, edge)}
.option method=gear reltol=1e-4

vdd vdd_emf 0 {vdd}
xfeed vdd_emf vdda supply

ven en_set 0 {vdd}
ren en_set en 1k
xbias vdda 0 en ib_lnta ib_tia_i ib_tia_q vcm_bb vg_bias bias
xtia_ref_i ib_tia_i ib_tia_i vdda vdda sg13_lv_pmos w=8u l=1u ng=4
xtia_ref_q ib_tia_q ib_tia_q vdda vdda sg13_lv_pmos w=8u l=1u ng=4
vvg vg_set 0 {vgate}
rvg vg_set vg 1k
xgate_bias vg vg_bias 0 gate_bias

vrf rf_emf 0 0
rrf rf_emf rf_port 50
xbalun rf_port rf_p rf_n balun
xlnta vdda 0 en ib_lnta rf_p rf_n lna_p lna_n lnta

* driver outputs: the release, then the mean of the pulses
vdrv_ip drv_ip 0 pwl(0 0 {start} 0 {start+edge} {level} {start+edge+hold} {level} {start+2*edge+hold} {duty*vdd})
vdrv_qp drv_qp 0 pwl(0 0 {start} 0 {start+edge} {level} {start+edge+hold} {level} {start+2*edge+hold} {duty*vdd})
vdrv_in drv_in 0 pwl(0 0 {start} 0 {start+edge} {level} {start+edge+hold} {level} {start+2*edge+hold} {duty*vdd})
vdrv_qn drv_qn 0 pwl(0 0 {start} 0 {start+edge} {level} {start+edge+hold} {level} {start+2*edge+hold} {duty*vdd})
rdrv_ip drv_ip lo_ip 30
rdrv_qp drv_qp lo_qp 30
rdrv_in drv_in lo_in 30
rdrv_qn drv_qn lo_qn 30
xsw lna_p lna_n bb_ip bb_in bb_qp bb_qn lo_ip lo_qp lo_in lo_qn vg_bias vg_bias vg_bias vg_bias 0 switch_quad

vcm_load cm_load 0 0.3
xload_ip bb_ip cm_load 0 tia_load
xload_in bb_in cm_load 0 tia_load
xload_qp bb_qp cm_load 0 tia_load
xload_qn bb_qn cm_load 0 tia_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let vcm_op = v(vcm_bb)
let gate_bias_op = v(vg_bias)
alter vcm_load dc = $&vcm_op
echo "gate_bias_op = $&gate_bias_op" > gate_kick.txt
echo "start = 10e-9" >> gate_kick.txt
destroy all

save v(vg_bias) v(xsw.g_ip) v(xsw.g_qp) v(xsw.g_in) v(xsw.g_qn)
tran 0.2n 410n 0 0.5n
linearize
let gate_bias = v(vg_bias)
let gate_ip = v(xsw.g_ip)
let gate_qp = v(xsw.g_qp)
let gate_in = v(xsw.g_in)
let gate_qn = v(xsw.g_qn)
wrdata gate_kick_record.txt gate_bias gate_ip gate_qp gate_in gate_qn
rusage time
.endc
.end
