start-up of the bias, lnta, tias and switch gate bias, each from its own enable
.param vgate=0.45
.option method=gear reltol=1e-4

vdd vdd_emf 0 {vdd}
xfeed vdd_emf vdda supply

* bias from en_bias at 10 ns, with every block that it feeds
* The lnta is enabled with the bias, so that its current shows its gate bias and dc
* blocks charging; the lo inputs of the switch quad are held low through the
* driver's output resistance, as lo_core holds them while disabled.
ven_bias en_bias_set 0 pwl(0 0 10n 0 10.1n {vdd})
ren_bias en_bias_set en_bias 1k
xbias vdda 0 en_bias ib_lnta ib_tia_i ib_tia_q vcm_bb vg_bias bias
vvg vg_set 0 {vgate}
rvg vg_set vg 1k
xgate_bias vg vg_bias 0 gate_bias

vrf rf_emf 0 0
rrf rf_emf rf_port 50
xbalun rf_port rf_p rf_n balun
vmeter_lnta vdda vdda_lnta 0
xlnta vdda_lnta 0 en_bias ib_lnta rf_p rf_n lna_p lna_n lnta
rdrv_ip lo_ip 0 30
rdrv_qp lo_qp 0 30
rdrv_in lo_in 0 30
rdrv_qn lo_qn 0 30
xsw lna_p lna_n bb_ip bb_in bb_qp bb_qn lo_ip lo_qp lo_in lo_qn vg_bias vg_bias vg_bias vg_bias 0 switch_quad

* both tias from en_tia at 610 ns, with the bias up, outputs held low until then
ven_tia en_tia_set 0 pwl(0 0 610n 0 610.1n {vdd})
ren_tia en_tia_set en_tia 1k
vmeter_tia ib_tia_i ib_tia_meter 0
xtia_i vdda 0 en_tia ib_tia_meter bb_ip bb_in out_ip out_in vcm_bb tia
xtia_q vdda 0 en_tia ib_tia_q bb_qp bb_qn out_qp out_qn vcm_bb tia
xload_i out_ip out_in 0 bb_load cl=5p rl=20k
xload_q out_qp out_qn 0 bb_load cl=5p rl=20k

* lnta from en_lnta at 50 ns, its bias on from the start and so its dc blocks charged
ven_on on_set 0 {vdd}
ren_on on_set on 1k
xbias_on vdda 0 on ib_lnta_on ib_spare_i ib_spare_q vcm_on vg_bias_on bias
xspare_i ib_spare_i ib_spare_i vdda vdda sg13_lv_pmos w=8u l=1u ng=4
xspare_q ib_spare_q ib_spare_q vdda vdda sg13_lv_pmos w=8u l=1u ng=4
xgate_bias_on vg vg_bias_on 0 gate_bias
ven_lnta en_lnta_set 0 pwl(0 0 50n 0 50.1n {vdd})
ren_lnta en_lnta_set en_lnta 1k
vrf_on rf_on_emf 0 0
rrf_on rf_on_emf rf_on_port 50
xbalun_on rf_on_port rf_on_p rf_on_n balun
vmeter_lnta_on vdda vdda_lnta_on 0
xlnta_on vdda_lnta_on 0 en_lnta ib_lnta_on rf_on_p rf_on_n lna_on_p lna_on_n lnta
xsw_on lna_on_p lna_on_n bb_on_ip bb_on_in bb_on_qp bb_on_qn 0 0 0 0 vg_bias_on vg_bias_on vg_bias_on
+ vg_bias_on 0 switch_quad
xload_on_ip bb_on_ip vcm_on 0 tia_load
xload_on_in bb_on_in vcm_on 0 tia_load
xload_on_qp bb_on_qp vcm_on 0 tia_load
xload_on_qn bb_on_qn vcm_on 0 tia_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* everything off at the operating point but the second lnta's bias
op
let off_ua = abs(vmeter_tia#branch) * 1e6
if off_ua > 1
  echo "error: the tia bias current is $&off_ua uA before en_bias, the operating point failed"
  quit 1
end
echo "en_bias = 10.05e-9" > startup.txt
echo "en_tia = 610.05e-9" >> startup.txt
echo "en_lnta = 50.05e-9" >> startup.txt
destroy all

save vmeter_tia#branch vmeter_lnta#branch vmeter_lnta_on#branch v(vcm_bb) v(vg_bias)
+ v(xsw.g_ip) v(xsw.g_qp) v(xsw.g_in) v(xsw.g_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
tran 0.5n 1.6u 0 1n
linearize
let i_tia_bias = -vmeter_tia#branch
let i_lnta = vmeter_lnta#branch
let i_lnta_on = vmeter_lnta_on#branch
let vcm = v(vcm_bb)
let gate_bias = v(vg_bias)
let gate_ip = v(xsw.g_ip)
let gate_qp = v(xsw.g_qp)
let gate_in = v(xsw.g_in)
let gate_qn = v(xsw.g_qn)
let cm_i = (v(out_ip) + v(out_in)) / 2
let cm_q = (v(out_qp) + v(out_qn)) / 2
wrdata startup_record.txt i_tia_bias i_lnta i_lnta_on vcm gate_bias gate_ip gate_qp gate_in gate_qn cm_i cm_q
rusage time
.endc
.end
