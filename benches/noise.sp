nonquad noise estimate, lnta at 2140 MHz and switch plus tia with one phase held on
.param vgate=0.45
.option method=trap reltol=1e-4

* levels above the drawn blocks
.include ../circuits/lo_core.spice

vdd vdda 0 {vdd}
ven en_set 0 {vdd}
ren en_set en 1k

* lnta from the 50 ohm port, into a mixer-like load
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_port 50
xbalun rf_port rf_p rf_n balun
xbias_rf vdda 0 en ib_lnta ib_spare_i ib_spare_q vcm_spare ib_gate_spare bias
xlnta vdda 0 en ib_lnta rf_p rf_n lna_p lna_n lnta
rload_p lna_p 0 25 noisy=0
rload_n lna_n 0 25 noisy=0

* held-on switch and both tias, rf side ended in the switched network's impedance
xbias vdda 0 en ib_lnta_spare ib_tia_i ib_tia_q vcm_bb ib_gate_tia bias
vlo_ip lo_ip 0 dc 0
vlo_qp lo_qp 0 dc 0
vlo_in lo_in 0 dc 0
vlo_qn lo_qn 0 dc 0
vgate_ip vg_ip 0 dc {vgate}
vgate_qp vg_qp 0 dc {vgate}
vgate_in vg_in 0 dc {vgate}
vgate_qn vg_qn 0 dc {vgate}
xsw sw_rf_p sw_rf_n bb_ip bb_in bb_qp bb_qn lo_ip lo_qp lo_in lo_qn vg_ip vg_qp vg_in vg_qn 0 switch_quad
cterm_p sw_rf_p term_p 1u
cterm_n sw_rf_n term_n 1u
rterm_p term_p 0 1meg noisy=0
rterm_n term_n 0 1meg noisy=0
izbb sw_rf_n sw_rf_p dc 0 ac 0
izt bb_in bb_ip dc 0 ac 0

* running lo_core on a second lnta, with tia-like loads and a baseband injection
* It gives the gate levels and the baseband impedance of the switched network.
vrf_mix mix_emf 0 dc 0
rrf_mix mix_emf mix_port 50
xbalun_mix mix_port mix_rf_p mix_rf_n balun
xbias_mix vdda 0 en ib_mix ib_mix_i ib_mix_q vcm_mix vg bias
xlnta_mix vdda 0 en ib_mix mix_rf_p mix_rf_n lo_rf_p lo_rf_n lnta
vlo_p lo_emf_p 0 dc 0 sin(0 0.3 4.28g)
vlo_n lo_emf_n 0 dc 0 sin(0 -0.3 4.28g)
rlo_p lo_emf_p lo_in_p 50
rlo_n lo_emf_n lo_in_n 50
ven_lo en_lo_set 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren_lo en_lo_set en_lo 1k
vvg vg_set 0 {vgate}
rvg vg_set vg_pin 1k
xgate_bias vg_pin vg 0 gate_bias
xlo vdda 0 en_lo lo_in_p lo_in_n vg lo_rf_p lo_rf_n mix_ip mix_in mix_qp mix_qn lo_core
vmeter_ip port_ip mix_ip 0
vmeter_in port_in mix_in 0
vmeter_qp port_qp mix_qp 0
vmeter_qn port_qn mix_qn 0
vcm_model cm_model 0 0.3
xtl_ip port_ip cm_model 0 tia_load
xtl_in port_in cm_model 0 tia_load
xtl_qp port_qp cm_model 0 tia_load
xtl_qn port_qn cm_model 0 tia_load
vinject_p inject_p cm_model dc 0 sin(0 0.5 {2.14g/54})
vinject_n inject_n cm_model dc 0 sin(0 -0.5 {2.14g/54})
rinject_p inject_p port_ip 10k
rinject_n inject_n port_in 10k

* reference input for the noise runs
vnref nref 0 dc 0 ac 1
rnref nref 0 1k noisy=0
ven_tia en_tia_set 0 {vdd}
ren_tia en_tia_set en_tia 1k
xtia_i vdda 0 en_tia ib_tia_i bb_ip bb_in out_ip out_in vcm_bb tia
xtia_q vdda 0 en_tia ib_tia_q bb_qp bb_qn out_qp out_qn vcm_bb tia
xload_i out_ip out_in 0 bb_load cl=5p rl=20k
xload_q out_qp out_qn 0 bb_load cl=5p rl=20k

* Every tia node starts near the baseband common mode and every op-amp first stage near
* its drivers' gate level, because the op-amps have a second state with the inputs high.
.nodeset v(bb_ip)=0.3 v(bb_in)=0.3 v(bb_qp)=0.3 v(bb_qn)=0.3
+ v(out_ip)=0.3 v(out_in)=0.3 v(out_qp)=0.3 v(out_qn)=0.3
+ v(xtia_i.o1p)=0.3 v(xtia_i.o1n)=0.3 v(xtia_i.i2p)=0.3 v(xtia_i.i2n)=0.3
+ v(xtia_q.o1p)=0.3 v(xtia_q.o1n)=0.3 v(xtia_q.i2p)=0.3 v(xtia_q.i2n)=0.3
+ v(xtia_i.xamp1.xcore.x)=0.5 v(xtia_i.xamp1.xcore.y)=0.5 v(xtia_i.xamp1.xcore.d1)=0.5 v(xtia_i.xamp1.xcore.d2)=0.5
+ v(xtia_i.xamp2.xcore.x)=0.5 v(xtia_i.xamp2.xcore.y)=0.5 v(xtia_i.xamp2.xcore.d1)=0.5 v(xtia_i.xamp2.xcore.d2)=0.5
+ v(xtia_q.xamp1.xcore.x)=0.5 v(xtia_q.xamp1.xcore.y)=0.5 v(xtia_q.xamp1.xcore.d1)=0.5 v(xtia_q.xamp1.xcore.d2)=0.5
+ v(xtia_q.xamp2.xcore.x)=0.5 v(xtia_q.xamp2.xcore.y)=0.5 v(xtia_q.xamp2.xcore.d1)=0.5 v(xtia_q.xamp2.xcore.d2)=0.5

.control
set num_threads=1

* operating point of the tias
op
let vcm = v(vcm_bb)
let supply = v(vdda)
set supply = "$&supply"
set vcm = "$&vcm"
let threshold = vcm + 0.45
set threshold = "$&threshold"
alter vcm_model dc = $vcm
destroy all

* running lo_core, one period of the injection, 54 lo periods, from 70 ns
* At slow_cold the gate bias then still sits about 3 mV above its settled level, which
* moves the noise figure by under 0.01 dB by the vg sweep's slope.
* The held-on tias stay disabled in this transient, which otherwise crawls at fs_cold.
alter ven_tia dc = 0
save v(xlo.xswitch.g_ip) v(xlo.xswitch.g_in) v(port_ip) v(port_in)
+ vmeter_ip#branch vmeter_in#branch vmeter_qp#branch vmeter_qn#branch
* the step is left to the truncation error under a 20 ps ceiling; against gear with a
* forced 2 ps step the noise figure moved by 0.001 dB and zbb by 0.1% at tt
tran 2p 95.24n 70n 20p
linearize
* gt and not >, which on a control line sends the output to a file
let gate = v(xlo.xswitch.g_ip)
let above = gate gt $threshold
let gate_on = mean(gate * above) / mean(above)
let gate_low = mean(gate * (1 - above)) / mean(1 - above)
let on_share = mean(above)
let gate_peak = vecmax(gate)
let gate_in = v(xlo.xswitch.g_in)
let above_in = gate_in gt $threshold
let gate_on_in = mean(gate_in * above_in) / mean(above_in)

* baseband impedance, differential, and the share of its current that leaves by q
let phase = 2 * pi * 2.14e9 / 54 * (time - time[0])
let cosine = cos(phase)
let sine = sin(phase)
let vdiff = v(port_ip) - v(port_in)
let idiff = (vmeter_ip#branch - vmeter_in#branch) / 2
let qdiff = (vmeter_qp#branch - vmeter_qn#branch) / 2
let v_re = mean(vdiff * cosine)
let v_im = -mean(vdiff * sine)
let i_re = mean(idiff * cosine)
let i_im = -mean(idiff * sine)
let q_re = mean(qdiff * cosine)
let q_im = -mean(qdiff * sine)
let i_mag2 = i_re * i_re + i_im * i_im
let zbb = (v_re * i_re + v_im * i_im) / i_mag2
let zbb_im = (v_im * i_re - v_re * i_im) / i_mag2
let q_share = sqrt((q_re * q_re + q_im * q_im) / i_mag2)
let i_network = 2 * sqrt(i_mag2)
set gate_on = "$&gate_on"
set gate_on_in = "$&gate_on_in"
set gate_low = "$&gate_low"
set gate_peak = "$&gate_peak"
set on_share = "$&on_share"
set zbb = "$&zbb"
set zbb_im = "$&zbb_im"
set q_share = "$&q_share"
set i_network = "$&i_network"
destroy all
delete all
save all
alter ven_tia dc = $supply

* switch pair resistance at the on level of the gate
alter vgate_ip dc = $gate_on
alter vgate_qp dc = $gate_low
alter vgate_in dc = $gate_low
alter vgate_qn dc = $gate_low
alter @izbb[acmag] = 1
ac lin 1 2meg 2meg
let rsw_pair = real(v(sw_rf_p, sw_rf_n) - v(bb_ip, bb_in))
let rterm = ($zbb - rsw_pair) / 2
set rsw_pair = "$&rsw_pair"
set rterm = "$&rterm"
if rterm < 1
  echo "error: baseband impedance $zbb ohm is below the switch pair's $rsw_pair ohm"
  quit 1
end
alter rterm_p = $rterm
alter rterm_n = $rterm

* i+ held on
* The lnta's converted current enters beside the network, so zt is taken at the tia inputs.
alter @izbb[acmag] = 0
alter @izt[acmag] = 1
ac lin 1 2meg 2meg
let zt = abs(v(out_ip, out_in))
set zt_ip = "$&zt"
alter @izt[acmag] = 0
op
let vcm_bb_ip = v(vcm_bb)
set vcm_bb_ip = "$&vcm_bb_ip"
let out_ip_ip = v(out_ip)
set out_ip_ip = "$&out_ip_ip"
let out_in_ip = v(out_in)
set out_in_ip = "$&out_in_ip"
let out_qp_ip = v(out_qp)
set out_qp_ip = "$&out_qp_ip"
let out_qn_ip = v(out_qn)
set out_qn_ip = "$&out_qn_ip"
noise v(out_ip, out_in) vnref lin 1 2meg 2meg 1
print all > noise_ip.txt

* i- held on, at the level read on the running i+ gate, which the post compares with
* the running i- gate's own
alter vgate_ip dc = $gate_low
alter vgate_in dc = $gate_on
alter @izt[acmag] = 1
ac lin 1 2meg 2meg
let zt = abs(v(out_ip, out_in))
set zt_in = "$&zt"
alter @izt[acmag] = 0
op
let vcm_bb_in = v(vcm_bb)
set vcm_bb_in = "$&vcm_bb_in"
let out_ip_in = v(out_ip)
set out_ip_in = "$&out_ip_in"
let out_in_in = v(out_in)
set out_in_in = "$&out_in_in"
let out_qp_in = v(out_qp)
set out_qp_in = "$&out_qp_in"
let out_qn_in = v(out_qn)
set out_qn_in = "$&out_qn_in"
noise v(out_ip, out_in) vnref lin 1 2meg 2meg 1
print all > noise_in.txt

* lnta carrier noise into the mixer-like load
noise v(lna_p, lna_n) vrf lin 1 2.14g 2.14g 1
print all > noise_lnta.txt

echo "rload = 25" > held.txt
echo "supply = $supply" >> held.txt
echo "vcm = $vcm" >> held.txt
echo "f_inject = 39.63e6" >> held.txt
echo "zbb = $zbb" >> held.txt
echo "zbb_im = $zbb_im" >> held.txt
echo "q_share = $q_share" >> held.txt
echo "i_network = $i_network" >> held.txt
echo "rsw_pair = $rsw_pair" >> held.txt
echo "gate_on = $gate_on" >> held.txt
echo "gate_on_in = $gate_on_in" >> held.txt
echo "gate_low = $gate_low" >> held.txt
echo "gate_peak = $gate_peak" >> held.txt
echo "on_share = $on_share" >> held.txt
echo "vcm_bb_ip = $vcm_bb_ip" >> held.txt
echo "out_ip_ip = $out_ip_ip" >> held.txt
echo "out_in_ip = $out_in_ip" >> held.txt
echo "out_qp_ip = $out_qp_ip" >> held.txt
echo "out_qn_ip = $out_qn_ip" >> held.txt
echo "vcm_bb_in = $vcm_bb_in" >> held.txt
echo "out_ip_in = $out_ip_in" >> held.txt
echo "out_in_in = $out_in_in" >> held.txt
echo "out_qp_in = $out_qp_in" >> held.txt
echo "out_qn_in = $out_qn_in" >> held.txt
echo "zt_ip = $zt_ip" >> held.txt
echo "zt_in = $zt_in" >> held.txt
rusage time
.endc
.end
