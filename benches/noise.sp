nonquad noise estimate, lnta at 2140 MHz and switch plus tia with one phase held on
.option method=gear reltol=1e-4

vdd vdda 0 {vdd}
ven en_set 0 {vdd}
ren en_set en 1k

* lnta from the 50 ohm port, into a mixer-like load
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_port 50
xbalun rf_port rf_p rf_n balun
xbias_rf vdda 0 en ib_lnta ib_spare_i ib_spare_q vcm_spare bias
xlnta vdda 0 en ib_lnta rf_p rf_n lna_p lna_n lnta
rload_p lna_p 0 25 noisy=0
rload_n lna_n 0 25 noisy=0
izrf lna_n lna_p dc 0 ac 0

* held-on switch and both tias, rf side ended in the switched network's impedance
xbias vdda 0 en ib_lnta_spare ib_tia_i ib_tia_q vcm_bb bias
vlo_ip lo_ip 0 dc 0
vlo_qp lo_qp 0 dc 0
vlo_in lo_in 0 dc 0
vlo_qn lo_qn 0 dc 0
vgate_ip vg_ip 0 dc 0.6
vgate_qp vg_qp 0 dc 0.6
vgate_in vg_in 0 dc 0.6
vgate_qn vg_qn 0 dc 0.6
xsw sw_rf_p sw_rf_n bb_ip bb_in bb_qp bb_qn lo_ip lo_qp lo_in lo_qn vg_ip vg_qp vg_in vg_qn 0 switch_quad
cterm_p sw_rf_p term_p 1u
cterm_n sw_rf_n term_n 1u
rterm_p term_p 0 1meg noisy=0
rterm_n term_n 0 1meg noisy=0
izbb sw_rf_n sw_rf_p dc 0 ac 0

* lo_core, for the gate levels of the transient
vlo_p lo_emf_p 0 dc 0 sin(0 0.3 4.28g)
vlo_n lo_emf_n 0 dc 0 sin(0 -0.3 4.28g)
rlo_p lo_emf_p lo_in_p 50
rlo_n lo_emf_n lo_in_n 50
ven_lo en_lo_set 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren_lo en_lo_set en_lo 1k
vvg vg_set 0 0.6
rvg vg_set vg 1k
vcm_model cm_model 0 0.3
xlo vdda 0 en_lo lo_in_p lo_in_n vg lo_rf_p lo_rf_n lo_bb_ip lo_bb_in lo_bb_qp lo_bb_qn lo_core
ccc_p lo_rf_p 0 2p
ccc_n lo_rf_n 0 2p
xtl_ip lo_bb_ip cm_model 0 tia_load
xtl_in lo_bb_in cm_model 0 tia_load
xtl_qp lo_bb_qp cm_model 0 tia_load
xtl_qn lo_bb_qn cm_model 0 tia_load

* reference input for the noise runs
vnref nref 0 dc 0 ac 1
rnref nref 0 1k noisy=0
ven_tia en_tia_set 0 {vdd}
ren_tia en_tia_set en_tia 1k
xtia_i vdda 0 en_tia ib_tia_i bb_ip bb_in out_ip out_in vcm_bb tia
xtia_q vdda 0 en_tia ib_tia_q bb_qp bb_qn out_qp out_qn vcm_bb tia
xload_i out_ip out_in 0 bb_load cl=5p rl=20k
xload_q out_qp out_qn 0 bb_load cl=5p rl=20k

.control
set num_threads=1

* gate levels of the running lo_core
* The held-on tias stay disabled in this transient, which otherwise crawls at fs_cold.
alter ven_tia dc = 0
save v(vdda) v(xlo.xswitch.g_ip)
tran 2p 20n 12n
meas tran gate_high max v(xlo.xswitch.g_ip) from=15n to=20n
meas tran gate_low min v(xlo.xswitch.g_ip) from=15n to=20n
let supply = v(vdda)[0]
set supply = "$&supply"
set gate_high = "$&gate_high"
set gate_low = "$&gate_low"
destroy all
delete all
save all
alter ven_tia dc = $supply

* lnta output impedance at the lo harmonics
alter @vrf[acmag] = 0
alter @izrf[acmag] = 1
ac lin 31 2.14g 66.34g
let zrf = 1 / (1 / v(lna_p, lna_n) - 1 / 50)
let harmonic = real(frequency) / 2.14e9
let weight = (1 - cos(pi * harmonic)) / 2 * 4 / (harmonic * harmonic * pi * pi)
let zrf1_re = real(zrf[0])
let zrf1_im = imag(zrf[0])
set zrf1_re = "$&zrf1_re"
set zrf1_im = "$&zrf1_im"
set harmonics = "$curplot"
alter @izrf[acmag] = 0
alter @vrf[acmag] = 1

* switch pair resistance with i+ held on, then the baseband impedance
alter vgate_ip dc = 1.4
alter @izbb[acmag] = 1
ac lin 1 2meg 2meg
let rsw_pair = real(v(sw_rf_p, sw_rf_n) - v(bb_ip, bb_in))
let admittance = {$harmonics}.weight / ({$harmonics}.zrf + rsw_pair)
let zbb = real(1 / (mean(admittance) * length(admittance)))
let rterm = (zbb - rsw_pair) / 2
set rsw_pair = "$&rsw_pair"
set zbb = "$&zbb"
set rterm = "$&rterm"
alter @izbb[acmag] = 0
alter rterm_p = $rterm
alter rterm_n = $rterm

* i+ held on
alter vgate_ip dc = $gate_high
alter vgate_qp dc = $gate_low
alter vgate_in dc = $gate_low
alter vgate_qn dc = $gate_low
alter @izbb[acmag] = 1
ac lin 1 2meg 2meg
let zt = abs(v(out_ip, out_in))
set zt_ip = "$&zt"
alter @izbb[acmag] = 0
op
let gate_op = v(xsw.g_ip)
set gate_op_ip = "$&gate_op"
noise v(out_ip, out_in) vnref lin 1 2meg 2meg 1
print all > noise_ip.txt

* i- held on
alter vgate_ip dc = $gate_low
alter vgate_in dc = $gate_high
alter @izbb[acmag] = 1
ac lin 1 2meg 2meg
let zt = abs(v(out_ip, out_in))
set zt_in = "$&zt"
alter @izbb[acmag] = 0
op
let gate_op = v(xsw.g_in)
set gate_op_in = "$&gate_op"
noise v(out_ip, out_in) vnref lin 1 2meg 2meg 1
print all > noise_in.txt

* lnta carrier noise into the mixer-like load
noise v(lna_p, lna_n) vrf lin 1 2.14g 2.14g 1
print all > noise_lnta.txt

echo "rload = 25" > held.txt
echo "supply = $supply" >> held.txt
echo "zrf1_re = $zrf1_re" >> held.txt
echo "zrf1_im = $zrf1_im" >> held.txt
echo "rsw_pair = $rsw_pair" >> held.txt
echo "zbb = $zbb" >> held.txt
echo "gate_low = $gate_low" >> held.txt
echo "gate_high = $gate_high" >> held.txt
echo "gate_op_ip = $gate_op_ip" >> held.txt
echo "gate_op_in = $gate_op_in" >> held.txt
echo "zt_ip = $zt_ip" >> held.txt
echo "zt_in = $zt_in" >> held.txt
rusage time
.endc
.end
