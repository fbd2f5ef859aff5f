lo_core switch gate edges into the tia inputs
.param fin=4.28g vgate=0.45
.option method=trap reltol=1e-4

* levels above the drawn blocks and the bench parts
.include ../circuits/lo_core.spice
.include ../circuits/lo_input.spice
.include ../circuits/lo_driver.spice
.include ../circuits/bias.spice
.include ../circuits/gate_bias.spice
.include parts/supply.spice
.include parts/tia_load.spice

* supply through the package feed
vdd vdd_emf 0 {vdd}
xfeed vdd_emf vdda supply
vmeter_lo vdda vdda_lo 0

* the bias block of the macro sets vcm_bb at each corner
ven_bias en_bias_set 0 {vdd}
ren_bias en_bias_set en_bias 1k
xbias vdda 0 en_bias ib_lnta ib_tia_i ib_tia_q vcm_bb vg bias
xlnta_ref ib_lnta ib_lnta 0 0 sg13_lv_nmos w=9u l=0.13u
xtia_ref_i ib_tia_i ib_tia_i vdda vdda sg13_lv_pmos w=8u l=1u ng=4
xtia_ref_q ib_tia_q ib_tia_q vdda vdda sg13_lv_pmos w=8u l=1u ng=4

* tia virtual ground, set to vcm_bb from the operating point below
vcm vcm 0 0.3

vvg vg_set 0 {vgate}
rvg vg_set vg_pin 1k
xgate_bias vg_pin vg 0 gate_bias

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

xdut vdda_lo 0 en lo_p lo_n vg rf_p rf_n bb_ip bb_in bb_qp bb_qn lo_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* tia inputs at the bias block's own common mode
op
let vcm_op = v(vcm_bb)
if vcm_op < 0.05
  echo "error: vcm_bb is $&vcm_op v at the operating point, the bias did not start"
  quit 1
end
alter vcm dc = $&vcm_op
destroy all

save v(vdda) v(vcm_bb) v(vg) vmeter_lo#branch v(xdut.ck) v(xdut.ckb)
+ v(xdut.div_ip) v(xdut.div_qp) v(xdut.div_in) v(xdut.div_qn)
+ v(xdut.xdriver.s1_ip) v(xdut.xdriver.s1_qp) v(xdut.xdriver.s1_in) v(xdut.xdriver.s1_qn)
+ v(xdut.xdriver.s2_ip) v(xdut.xdriver.s2_qp) v(xdut.xdriver.s2_in) v(xdut.xdriver.s2_qn)
+ v(xdut.xdriver.s3_ip) v(xdut.xdriver.s3_qp) v(xdut.xdriver.s3_in) v(xdut.xdriver.s3_qn)
+ v(xdut.drv_ip) v(xdut.drv_qp) v(xdut.drv_in) v(xdut.drv_qn)
+ v(xdut.xswitch.g_ip) v(xdut.xswitch.g_qp) v(xdut.xswitch.g_in) v(xdut.xswitch.g_qn)
* trapezoidal steps held at 2 ps: against gear at 1 ps (0.5 ps at slow_cold) they move a
* sample's error by under 0.03 deg. Under a 5 ps ceiling the truncation error never
* shortened the step, which sat at the ceiling, and the error moved by 0.4 deg at slow_cold.
tran 1p 28n 18n 2p
linearize
let vdda = v(vdda)
let vcm = v(vcm_bb)
let vg = v(vg)
let i_lo = vmeter_lo#branch
let ck = v(xdut.ck)
let ckb = v(xdut.ckb)
let div_ip = v(xdut.div_ip)
let div_qp = v(xdut.div_qp)
let div_in = v(xdut.div_in)
let div_qn = v(xdut.div_qn)
let s1_ip = v(xdut.xdriver.s1_ip)
let s1_qp = v(xdut.xdriver.s1_qp)
let s1_in = v(xdut.xdriver.s1_in)
let s1_qn = v(xdut.xdriver.s1_qn)
let s2_ip = v(xdut.xdriver.s2_ip)
let s2_qp = v(xdut.xdriver.s2_qp)
let s2_in = v(xdut.xdriver.s2_in)
let s2_qn = v(xdut.xdriver.s2_qn)
let s3_ip = v(xdut.xdriver.s3_ip)
let s3_qp = v(xdut.xdriver.s3_qp)
let s3_in = v(xdut.xdriver.s3_in)
let s3_qn = v(xdut.xdriver.s3_qn)
let out_ip = v(xdut.drv_ip)
let out_qp = v(xdut.drv_qp)
let out_in = v(xdut.drv_in)
let out_qn = v(xdut.drv_qn)
let gate_ip = v(xdut.xswitch.g_ip)
let gate_qp = v(xdut.xswitch.g_qp)
let gate_in = v(xdut.xswitch.g_in)
let gate_qn = v(xdut.xswitch.g_qn)
wrdata iq_phase.txt vdda vcm vg i_lo ck ckb div_ip div_qp div_in div_qn
+ s1_ip s1_qp s1_in s1_qn s2_ip s2_qp s2_in s2_qn s3_ip s3_qp s3_in s3_qn
+ out_ip out_qp out_in out_qn gate_ip gate_qp gate_in gate_qn
rusage time
.endc
.end
