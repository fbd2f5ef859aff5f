lnta norton source at 2138, 2140 and 2142 mhz: pin gm into shorted outputs, output impedance
* The pin Gm is the difference of the currents out of the two Cc outputs into a
* short over v(rf_p, rf_n). The output impedance is v(out_p, out_n) over a loop
* current into out_p and out of out_n, with the source through the balun.

vdd vdda 0 {vdd}
ven en_set 0 {vdd}
ren en_set en 1k
vvg vg_set 0 0.45
rvg vg_set vg 1k

* outputs shorted to the baseband common mode
vport port 0 dc 0 ac 1
rport port se 50
xbalun se rf_p rf_n balun
xbias vdda 0 en ib_lnta ib_tia_i ib_tia_q vcm_bb vg_bias bias
xtia_ref_i ib_tia_i ib_tia_i vdda vdda sg13_lv_pmos w=8u l=1u ng=4
xtia_ref_q ib_tia_q ib_tia_q vdda vdda sg13_lv_pmos w=8u l=1u ng=4
xgate_bias vg vg_bias 0 gate_bias
xlnta vdda 0 en ib_lnta rf_p rf_n out_p out_n lnta
cwire_out_p out_p 0 30f
cwire_out_n out_n 0 30f
vground ground 0 0.3
vshort_p out_p ground 0
vshort_n out_n ground 0

* outputs open, a test current between them, source quiet
vport_z port_z 0 dc 0 ac 0
rport_z port_z se_z 50
xbalun_z se_z rf_z_p rf_z_n balun
xbias_z vdda 0 en ib_lnta_z ib_tia_z_i ib_tia_z_q vcm_bb_z vg_bias_z bias
xtia_ref_z_i ib_tia_z_i ib_tia_z_i vdda vdda sg13_lv_pmos w=8u l=1u ng=4
xtia_ref_z_q ib_tia_z_q ib_tia_z_q vdda vdda sg13_lv_pmos w=8u l=1u ng=4
xgate_bias_z vg vg_bias_z 0 gate_bias
xlnta_z vdda 0 en ib_lnta_z rf_z_p rf_z_n out_z_p out_z_n lnta
cwire_out_z_p out_z_p 0 30f
cwire_out_z_n out_z_n 0 30f
rdc_p out_z_p ground 1g
rdc_n out_z_n ground 1g
itest out_z_n out_z_p dc 0 ac 1

.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3 / 2
echo "lnta_idd_ma = $&idd_ma"
if idd_ma < 1
  echo "error: the lnta draws $&idd_ma mA, the operating point failed"
  quit 1
end

ac lin 3 2.138g 2.142g
let gm = (i(vshort_p) - i(vshort_n)) / (v(rf_p) - v(rf_n))
let zout = v(out_z_p) - v(out_z_n)
let gm_re = real(gm)
let gm_im = imag(gm)
let zout_re = real(zout)
let zout_im = imag(zout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lnta_record.txt gm_re gm_im zout_re zout_im
rusage time
.endc
.end
