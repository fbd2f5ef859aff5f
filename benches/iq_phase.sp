lo_core switch gate edges into the tia inputs
.param fin=4.28g vgate=0.45
.option method=trap reltol=1e-4

* levels above the drawn blocks and the bench parts
.include ../circuits/lo_core.spice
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

ven en_set 0 {vdd}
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

* Start levels of each transient. A start from the enable leaves the gate bias
* settling for over 100 ns, because all four gates pulse while ck and ckb are both
* low, so the first run starts the divider one-hot with q+ high instead. Each later
* run takes up the chain where the one before stopped, at the same lo phase, with
* every gate's coupling charge set so that its mean sits at the settled gate bias.
.param ic_ck={vdd} ic_ckb=0 ic_div_ip=0 ic_div_qp={vdd} ic_div_in=0 ic_div_qn=0
.param ic_s1_ip={vdd} ic_s1_qp=0 ic_s1_in={vdd} ic_s1_qn={vdd} ic_s2_ip=0 ic_s2_qp={vdd}
+ ic_s2_in=0 ic_s2_qn=0
.param ic_s3_ip={vdd} ic_s3_qp=0 ic_s3_in={vdd} ic_s3_qn={vdd} ic_drv_ip=0 ic_drv_qp={vdd}
+ ic_drv_in=0 ic_drv_qn=0
.param ic_a_p=0.5 ic_a_n=0.5 ic_b_p=0.5 ic_b_n=0.5 ic_c_p={vdd} ic_c_n=0 ic_vddl={vdd} ic_lo_p=0 ic_lo_n=0
.param ic_g_ip={vgate} ic_g_qp={vgate} ic_g_in={vgate} ic_g_qn={vgate} ic_vg={vgate}
+ ic_vdda={vdd}
.csparam lo_period={1/fin}
.ic v(xdut.ck)={ic_ck} v(xdut.ckb)={ic_ckb} v(xdut.div_ip)={ic_div_ip}
+ v(xdut.div_qp)={ic_div_qp} v(xdut.div_in)={ic_div_in} v(xdut.div_qn)={ic_div_qn}
.ic v(xdut.xdriver.s1_ip)={ic_s1_ip} v(xdut.xdriver.s1_qp)={ic_s1_qp}
+ v(xdut.xdriver.s1_in)={ic_s1_in} v(xdut.xdriver.s1_qn)={ic_s1_qn}
+ v(xdut.xdriver.s2_ip)={ic_s2_ip} v(xdut.xdriver.s2_qp)={ic_s2_qp}
+ v(xdut.xdriver.s2_in)={ic_s2_in} v(xdut.xdriver.s2_qn)={ic_s2_qn}
.ic v(xdut.xdriver.s3_ip)={ic_s3_ip} v(xdut.xdriver.s3_qp)={ic_s3_qp}
+ v(xdut.xdriver.s3_in)={ic_s3_in} v(xdut.xdriver.s3_qn)={ic_s3_qn}
+ v(xdut.drv_ip)={ic_drv_ip} v(xdut.drv_qp)={ic_drv_qp} v(xdut.drv_in)={ic_drv_in}
+ v(xdut.drv_qn)={ic_drv_qn}
.ic v(xdut.xinput.a_p)={ic_a_p} v(xdut.xinput.a_n)={ic_a_n} v(xdut.xinput.b_p)={ic_b_p}
+ v(xdut.xinput.b_n)={ic_b_n} v(xdut.xinput.c_p)={ic_c_p} v(xdut.xinput.c_n)={ic_c_n}
+ v(xdut.vddl)={ic_vddl} v(lo_p)={ic_lo_p} v(lo_n)={ic_lo_n}
.ic v(xdut.xswitch.g_ip)={ic_g_ip} v(xdut.xswitch.g_qp)={ic_g_qp}
+ v(xdut.xswitch.g_in)={ic_g_in} v(xdut.xswitch.g_qn)={ic_g_qn} v(vg)={ic_vg}
+ v(vdda)={ic_vdda}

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
set vcm_op = "$&vcm_op"

* first run: settled gate bias, input stage self-bias and supply from the
* operating point, and the gates at the bias less their share of a mean drive of
* about 35% through a coupling ratio of about 0.9
let vg_op = v(vg)
set vg_op = "$&vg_op"
alterparam ic_vg = $vg_op
let level = v(vdda)
alterparam ic_vdda = $&level
let level = v(xdut.vddl)
alterparam ic_vddl = $&level
foreach node a_p a_n b_p b_n
  let level = v(xdut.xinput.$node)
  alterparam ic_$node = $&level
end
let drive = 0.9 * v(vdda)
let level = vg_op + 0.65 * drive
alterparam ic_g_qp = $&level
let level = vg_op - 0.35 * drive
foreach phase ip in qn
  alterparam ic_g_$phase = $&level
end
destroy all

* three short runs, 34, 13 and 13 lo periods, each stopped at a rising lo zero crossing
foreach periods 34 13 13
  reset
  alter vcm dc = $vcm_op
  save v(xdut.ck) v(xdut.ckb) v(xdut.div_ip) v(xdut.div_qp) v(xdut.div_in) v(xdut.div_qn)
+ v(xdut.xdriver.s1_ip) v(xdut.xdriver.s1_qp) v(xdut.xdriver.s1_in) v(xdut.xdriver.s1_qn)
+ v(xdut.xdriver.s2_ip) v(xdut.xdriver.s2_qp) v(xdut.xdriver.s2_in) v(xdut.xdriver.s2_qn)
+ v(xdut.xdriver.s3_ip) v(xdut.xdriver.s3_qp) v(xdut.xdriver.s3_in) v(xdut.xdriver.s3_qn)
+ v(xdut.drv_ip) v(xdut.drv_qp) v(xdut.drv_in) v(xdut.drv_qn) v(xdut.xinput.a_p)
+ v(xdut.xinput.a_n) v(xdut.xinput.b_p) v(xdut.xinput.b_n) v(xdut.xinput.c_p) v(xdut.xinput.c_n)
+ v(xdut.vddl) v(lo_p) v(lo_n)
+ v(xdut.xswitch.g_ip) v(xdut.xswitch.g_qp) v(xdut.xswitch.g_in) v(xdut.xswitch.g_qn) v(vg)
+ v(vdda)
  * 234 points a lo period, so that a mean over whole periods is exact
  let step = lo_period / 234
  let stop = $periods * lo_period + 10p
  tran $&step $&stop 0 2p
  linearize
  let stop = $periods * 234
  let late = stop - 468
  let early = stop - 936
  foreach node ck ckb div_ip div_qp div_in div_qn drv_ip drv_qp drv_in drv_qn vddl
    let level = v(xdut.$node)[stop]
    alterparam ic_$node = $&level
  end
  foreach node s1_ip s1_qp s1_in s1_qn s2_ip s2_qp s2_in s2_qn s3_ip s3_qp s3_in s3_qn
    let level = v(xdut.xdriver.$node)[stop]
    alterparam ic_$node = $&level
  end
  foreach node a_p a_n b_p b_n c_p c_n
    let level = v(xdut.xinput.$node)[stop]
    alterparam ic_$node = $&level
  end
  foreach node lo_p lo_n
    let level = v($node)[stop]
    alterparam ic_$node = $&level
  end
  * the supply's mean, so that the feed inductor starts with the mean current
  let level = mean(v(vdda)[late,stop - 1])
  alterparam ic_vdda = $&level
  * each gate's mean over the last two lo periods, carried on to the stop
  foreach phase ip qp in qn
    let gate = v(xdut.xswitch.g_$phase)
    let before = mean(gate[early,late - 1])
    let last = mean(gate[late,stop - 1])
    let level = gate[stop] - (1.5 * last - 0.5 * before - $vg_op)
    alterparam ic_g_$phase = $&level
  end
  destroy all
end
reset
alter vcm dc = $vcm_op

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
tran 1p 10n 1.5n 2p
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
