switched network at the lo frequency, lnta through the balun as its rf source, tia-like loads
.param vgate=0.45
.option method=trap reltol=1e-4

* levels above the drawn blocks
.include ../../circuits/lo_core.spice

* supply through the package feed
vdd vdd_emf 0 {vdd}
xfeed vdd_emf vdda supply

* bias, with the tia bias diodes as its load
ven en_set 0 {vdd}
ren en_set en 1k
xbias vdda 0 en ib_lnta ib_tia_i ib_tia_q vcm_bb vg_bias bias
xtia_ref_i ib_tia_i ib_tia_i vdda vdda sg13_lv_pmos w=8u l=1u ng=4
xtia_ref_q ib_tia_q ib_tia_q vdda vdda sg13_lv_pmos w=8u l=1u ng=4
vvg vg_set 0 {vgate}
rvg vg_set vg 1k
xgate_bias vg vg_bias 0 gate_bias

* tone at the lo frequency from the 50 ohm port, through the balun and the lnta
vrf rf_emf 0 dc 0 sin(0 4m 2.14g)
rrf rf_emf rf_port 50
xbalun rf_port rf_p rf_n balun
xlnta vdda 0 en ib_lnta rf_p rf_n lna_p lna_n lnta
cwire_lna_p lna_p 0 30f
cwire_lna_n lna_n 0 30f
vmeter_rf_p lna_p net_p 0
vmeter_rf_n lna_n net_n 0

* lo, 1.2 V peak-to-peak differential through 50 ohm a side, en_lo at 1 ns
vlo_p lo_emf_p 0 dc 0 sin(0 0.3 4.28g)
vlo_n lo_emf_n 0 dc 0 sin(0 -0.3 4.28g)
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50
ven_lo en_lo_set 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren_lo en_lo_set en_lo 1k
xlo vdda 0 en_lo lo_p lo_n vg_bias net_p net_n mix_ip mix_in mix_qp mix_qn lo_core
cwire_mix_ip mix_ip 0 20f
cwire_mix_in mix_in 0 20f
cwire_mix_qp mix_qp 0 20f
cwire_mix_qn mix_qn 0 20f

* tia-like loads on the baseband ports, returned to vcm_bb from the operating point
vmeter_ip mix_ip port_ip 0
vmeter_in mix_in port_in 0
vmeter_qp mix_qp port_qp 0
vmeter_qn mix_qn port_qn 0
vcm_load cm_load 0 0.3
xload_ip port_ip cm_load 0 tia_load
xload_in port_in cm_load 0 tia_load
xload_qp port_qp cm_load 0 tia_load
xload_qn port_qn cm_load 0 tia_load

* differential current of 50 uA a side into the i ports from 25.5 ns, for the baseband impedance
vinject_p inject_p cm_load dc 0 pwl(0 0 25.5n 0 25.7n 0.5)
vinject_n inject_n cm_load dc 0 pwl(0 0 25.5n 0 25.7n -0.5)
rinject_p inject_p port_ip 10k
rinject_n inject_n port_in 10k

* An input buffer that holds every driver output high for some ns after the release of
* en_lo kicks the gate bias, and the kick takes 30 to 60 ns to decay. The gate bias node is therefore
* held at the operating point's gate bias through 300 ohm until 16 ns, and each gate
* likewise until 11 ns, so that the coupling capacitors take their settled charge.
* A hold that strong flattens the gate pulses, and its release would shift their mean
* by 10 to 25 mV, so from 11 to 16 ns each gate is held only through its mean (a 1 ns
* average) with 1 mS, which leaves the pulses alone. Neither hold acts at the
* operating point. The averaging resistor stays on each gate, 100 kohm against Rb.
vhold hold 0 0.5
vhard hard 0 dc 0 pwl(0 1 11n 1 11.5n 0)
vsoft soft 0 dc 0 pwl(0 0 10.5n 0 11n 1 15n 1 16n 0)
vbias_hold bias_hold 0 dc 0 pwl(0 1 15n 1 16n 0)
bhold_bias vg_bias 0 i = v(bias_hold) * (v(vg_bias) - v(hold)) / 300
ravg_ip xlo.xswitch.g_ip mean_ip 100k
cavg_ip mean_ip 0 10f
bhold_ip xlo.xswitch.g_ip 0 i = v(hard) * (v(xlo.xswitch.g_ip) - v(hold)) / 300 + v(soft) * (v(mean_ip) - v(hold)) * 1m
ravg_qp xlo.xswitch.g_qp mean_qp 100k
cavg_qp mean_qp 0 10f
bhold_qp xlo.xswitch.g_qp 0 i = v(hard) * (v(xlo.xswitch.g_qp) - v(hold)) / 300 + v(soft) * (v(mean_qp) - v(hold)) * 1m
ravg_in xlo.xswitch.g_in mean_in 100k
cavg_in mean_in 0 10f
bhold_in xlo.xswitch.g_in 0 i = v(hard) * (v(xlo.xswitch.g_in) - v(hold)) / 300 + v(soft) * (v(mean_in) - v(hold)) * 1m
ravg_qn xlo.xswitch.g_qn mean_qn 100k
cavg_qn mean_qn 0 10f
bhold_qn xlo.xswitch.g_qn 0 i = v(hard) * (v(xlo.xswitch.g_qn) - v(hold)) / 300 + v(soft) * (v(mean_qn) - v(hold)) * 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* loads at the bias block's own common mode, hold at its gate bias
op
let vcm_op = v(vcm_bb)
let gate_bias_op = v(vg_bias)
if vcm_op < 0.05
  echo "error: vcm_bb is $&vcm_op V at the operating point, the bias did not start"
  quit 1
end
alter vcm_load dc = $&vcm_op
alter vhold dc = $&gate_bias_op
echo "vcm_op = $&vcm_op" > network.txt
echo "gate_bias_op = $&gate_bias_op" >> network.txt
echo "en_lo = 1.05e-9" >> network.txt
echo "release = 16e-9" >> network.txt
echo "first_begin = 19.5e-9" >> network.txt
echo "inject = 25.7e-9" >> network.txt
echo "second_begin = 30e-9" >> network.txt
echo "periods = 12" >> network.txt
destroy all

save v(rf_p) v(rf_n) v(net_p) v(net_n) vmeter_rf_p#branch vmeter_rf_n#branch v(vg_bias)
+ v(port_ip) v(port_in) v(port_qp) v(port_qn) vmeter_ip#branch vmeter_in#branch vmeter_qp#branch vmeter_qn#branch
+ v(xlo.xswitch.g_ip) v(xlo.xswitch.g_qp) v(xlo.xswitch.g_in) v(xlo.xswitch.g_qn)
+ v(xlo.drv_ip) v(xlo.drv_qp) v(xlo.drv_in) v(xlo.drv_qn)
tran 2p 35.8n 0 20p
linearize
let v_pin = v(rf_p) - v(rf_n)
let v_net = v(net_p) - v(net_n)
let i_net_p = vmeter_rf_p#branch
let i_net_n = vmeter_rf_n#branch
let gate_bias = v(vg_bias)
let v_ip = v(port_ip)
let v_in = v(port_in)
let v_qp = v(port_qp)
let v_qn = v(port_qn)
let i_ip = vmeter_ip#branch
let i_in = vmeter_in#branch
let i_qp = vmeter_qp#branch
let i_qn = vmeter_qn#branch
let gate_ip = v(xlo.xswitch.g_ip)
let gate_qp = v(xlo.xswitch.g_qp)
let gate_in = v(xlo.xswitch.g_in)
let gate_qn = v(xlo.xswitch.g_qn)
let drv_ip = v(xlo.drv_ip)
let drv_qp = v(xlo.drv_qp)
let drv_in = v(xlo.drv_in)
let drv_qn = v(xlo.drv_qn)
wrdata network_record.txt v_pin v_net i_net_p i_net_n gate_bias v_ip v_in v_qp v_qn i_ip i_in i_qp i_qn
+ gate_ip gate_qp gate_in gate_qn drv_ip drv_qp drv_in drv_qn
rusage time
.endc
.end
