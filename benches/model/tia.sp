i and q tias on the bias block, input impedance and transimpedance against frequency
* Impedances are differential, v(inp, inn) over the loop current (i into inp less i
* into inn, halved). The transimpedance is v(outp, outn) over i into inp less i into
* inn, the convention of the conversion transconductance.

vdd vdda 0 {vdd}
ven en_set 0 {vdd}
ren en_set en 1k
xbias vdda 0 en ib_lnta ib_tia_i ib_tia_q vcm_bb ib_gate bias
xlnta_ref ib_lnta ib_lnta 0 0 sg13_lv_nmos w=9u l=0.13u
vvg vg_set 0 0.45
rvg vg_set vg 1k
xgate_bias vg ib_gate 0 gate_bias

* i tia, driven through the switched network's baseband model
isig_i src_in_i src_ip_i dc 0 ac 1
xsrc_i src_ip_i src_in_i bb_source
vmeter_ip src_ip_i inp_i 0
vmeter_in src_in_i inn_i 0
xtia_i vdda 0 en ib_tia_i inp_i inn_i outp_i outn_i vcm_bb tia
xload_i outp_i outn_i 0 bb_load cl=5p rl=20k

* q tia, the same
isig_q src_in_q src_ip_q dc 0 ac 1
xsrc_q src_ip_q src_in_q bb_source
vmeter_qp src_ip_q inp_q 0
vmeter_qn src_in_q inn_q 0
xtia_q vdda 0 en ib_tia_q inp_q inn_q outp_q outn_q vcm_bb tia
xload_q outp_q outn_q 0 bb_load cl=5p rl=20k

.nodeset v(inp_i)=0.3 v(inn_i)=0.3 v(outp_i)=0.3 v(outn_i)=0.3
+ v(inp_q)=0.3 v(inn_q)=0.3 v(outp_q)=0.3 v(outn_q)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* both tias at the bias block's common mode
op
let vcm = v(vcm_bb)
let cm_i = (v(outp_i) + v(outn_i)) / 2
let cm_q = (v(outp_q) + v(outn_q)) / 2
echo "tia_vcm_bb = $&vcm"
echo "tia_output_cm_i = $&cm_i"
echo "tia_output_cm_q = $&cm_q"
* 50 mV, because mismatch moves the output common mode by about 10 mV
if abs(cm_i - vcm) > 0.05 or abs(cm_q - vcm) > 0.05
  echo "error: a tia output sits more than 50 mV from vcm_bb, the operating point failed"
  quit 1
end

* 0 to 100 MHz, with 2 and 20 MHz on the grid
ac lin 501 0.2meg 100.2meg
let loop_i = (vmeter_ip#branch - vmeter_in#branch) / 2
let loop_q = (vmeter_qp#branch - vmeter_qn#branch) / 2
let zin_i = v(inp_i, inn_i) / loop_i
let zin_q = v(inp_q, inn_q) / loop_q
let zt_i = v(outp_i, outn_i) / (2 * loop_i)
let zt_q = v(outp_q, outn_q) / (2 * loop_q)
let zin_i_re = real(zin_i)
let zin_i_im = imag(zin_i)
let zin_q_re = real(zin_q)
let zin_q_im = imag(zin_q)
let zt_i_re = real(zt_i)
let zt_i_im = imag(zt_i)
let zt_q_re = real(zt_q)
let zt_q_im = imag(zt_q)
let freq = real(frequency)
wrdata tia_record.txt zin_i_re zin_i_im zin_q_re zin_q_im zt_i_re zt_i_im zt_q_re zt_q_im

* the lowest frequency alone, near dc
ac lin 1 1k 1k
let zin_dc = real(v(inp_i, inn_i) / ((vmeter_ip#branch - vmeter_in#branch) / 2))
let zt_dc = real(v(outp_i, outn_i) / (vmeter_ip#branch - vmeter_in#branch))
echo "tia_zin_1khz_ohm = $&zin_dc"
echo "tia_zt_1khz_ohm = $&zt_dc"
rusage time
.endc
.end
