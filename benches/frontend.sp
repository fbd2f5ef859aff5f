nonquad whole front end, tone at the LO frequency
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
vrf rf_emf 0 dc 0 sin(0 4m 2.14g)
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

* block currents: supplies, the mixer's rf inputs and the tia inputs
.probe i(xdut.xbias,1)
.probe i(xdut.xlnta,1)
.probe i(xdut.xlo,1)
.probe i(xdut.xtia_i,1)
.probe i(xdut.xtia_q,1)
.probe i(xdut.xlo,7)
.probe i(xdut.xlo,8)
.probe i(xdut.xtia_i,5)
.probe i(xdut.xtia_i,6)
.probe i(xdut.xtia_q,5)
.probe i(xdut.xtia_q,6)

* lnta copy on its own supply, for its norton equivalent at the cc outputs
* The first ac run reads the current into a short across its outputs, because the lnta
* is not unilateral and the mixer is close to a short; the second opens the short and
* reads the impedance with a test current, the rf source still in place.
vdd_norton vdda_norton 0 {vdd}
ren_norton vdda_norton en_norton 1k
vnorton_rf norton_emf 0 dc 0 ac 1
rnorton_rf norton_emf norton_port 50
xnorton_balun norton_port norton_rf_p norton_rf_n balun
xnorton_bias vdda_norton 0 en_norton ib_norton ib_norton_i ib_norton_q vcm_norton ib_norton_gate bias
xnorton_load_i ib_norton_i ib_norton_i vdda_norton vdda_norton sg13_lv_pmos w=4u l=0.5u
xnorton_load_q ib_norton_q ib_norton_q vdda_norton vdda_norton sg13_lv_pmos w=4u l=0.5u
xnorton vdda_norton 0 en_norton ib_norton norton_rf_p norton_rf_n norton_out_p norton_out_n lnta
rnorton_p norton_out_p vcm_norton 1meg
rnorton_n norton_out_n vcm_norton 1meg
cnorton_wire_p norton_out_p 0 30f
cnorton_wire_n norton_out_n 0 30f
rnorton_short norton_out_p norton_out_n 1m
inorton_test norton_out_n norton_out_p dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rf_p) v(rf_n) v(vdda) v(vg) v(xdut.vcm_bb) i(vdd) v(xdut.lna_p) v(xdut.lna_n)
+ v.xdut.vprobe_xtia_i_5#branch v.xdut.vprobe_xtia_i_6#branch
+ v.xdut.vprobe_xtia_q_5#branch v.xdut.vprobe_xtia_q_6#branch
+ v.xdut.vprobe_xbias_1#branch v.xdut.vprobe_xlnta_1#branch v.xdut.vprobe_xlo_1#branch
+ v.xdut.vprobe_xtia_i_1#branch v.xdut.vprobe_xtia_q_1#branch
+ v.xdut.vprobe_xlo_7#branch v.xdut.vprobe_xlo_8#branch
+ v(xdut.xlo.div_ip) v(xdut.xlo.div_qp) v(xdut.xlo.div_in) v(xdut.xlo.div_qn)
+ v(xdut.xlo.xswitch.g_ip) v(xdut.xlo.xswitch.g_qp) v(xdut.xlo.xswitch.g_in) v(xdut.xlo.xswitch.g_qn)
+ v(norton_rf_p) v(norton_rf_n) v(norton_out_p) v(norton_out_n)
* the step is left to the truncation error, the record is kept on a 2 ps grid
tran 2p 195n 150n 100p
linearize
let vdda = v(vdda)
let vcm = v(xdut.vcm_bb)
let vg = v(vg)
let i_vdda = -i(vdd)
let i_ip = v.xdut.vprobe_xtia_i_5#branch
let i_in = v.xdut.vprobe_xtia_i_6#branch
let i_qp = v.xdut.vprobe_xtia_q_5#branch
let i_qn = v.xdut.vprobe_xtia_q_6#branch
let i_bias = v.xdut.vprobe_xbias_1#branch
let i_lnta = v.xdut.vprobe_xlnta_1#branch
let i_lo = v.xdut.vprobe_xlo_1#branch
let i_tia_i = v.xdut.vprobe_xtia_i_1#branch
let i_tia_q = v.xdut.vprobe_xtia_q_1#branch
let v_mix_p = v(xdut.lna_p)
let v_mix_n = v(xdut.lna_n)
let i_mix_p = v.xdut.vprobe_xlo_7#branch
let i_mix_n = v.xdut.vprobe_xlo_8#branch
let div_ip = v(xdut.xlo.div_ip)
let div_qp = v(xdut.xlo.div_qp)
let div_in = v(xdut.xlo.div_in)
let div_qn = v(xdut.xlo.div_qn)
let gate_ip = v(xdut.xlo.xswitch.g_ip)
let gate_qp = v(xdut.xlo.xswitch.g_qp)
let gate_in = v(xdut.xlo.xswitch.g_in)
let gate_qn = v(xdut.xlo.xswitch.g_qn)
wrdata frontend.txt v(rf_p) v(rf_n) vdda vcm vg i_vdda i_ip i_in i_qp i_qn
+ i_bias i_lnta i_lo i_tia_i i_tia_q v_mix_p v_mix_n i_mix_p i_mix_n div_ip div_qp div_in div_qn gate_ip gate_qp gate_in gate_qn

* norton equivalent of the lnta copy at 2140 mhz
ac lin 1 2.14g 2.14g
let short_gm = (v(norton_out_p) - v(norton_out_n)) / 1m / (v(norton_rf_p) - v(norton_rf_n))
let short_re = real(short_gm)
let short_im = imag(short_gm)
echo "short_gm_re = $&short_re" > norton.txt
echo "short_gm_im = $&short_im" >> norton.txt
alter rnorton_short = 1g
alter @vnorton_rf[acmag] = 0
alter @inorton_test[acmag] = 1
ac lin 1 2.14g 2.14g
let zout = v(norton_out_p) - v(norton_out_n)
let zout_re = real(zout)
let zout_im = imag(zout)
echo "zout_re_ohm = $&zout_re" >> norton.txt
echo "zout_im_ohm = $&zout_im" >> norton.txt
rusage time
.endc
.end
