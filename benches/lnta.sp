lnta pin transconductance, supply current and noise at 2140 mhz
vsupply vdda 0 {vdd}
vsupply_rf vdda_rf 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* bias with tia loads
xbias vdda 0 en ib_lnta ib_tia_i ib_tia_q vcm_bb ib_gate bias
xload_i ib_tia_i ib_tia_i vdda vdda sg13_lv_pmos w=4u l=0.5u
xload_q ib_tia_q ib_tia_q vdda vdda sg13_lv_pmos w=4u l=0.5u

* 50 ohm port and balun
vport port 0 dc 0 ac 1
rport port se 50
xbalun se rf_p rf_n balun

xdut vdda_rf 0 en ib_lnta rf_p rf_n out_p out_n lnta

* mixer rf input
* the switch resistors are noiseless so that the noise figure is the lnta's own
vmeter_p out_p sw_p 0
vmeter_n out_n sw_n 0
rswitch_p sw_p tia_p 25 noisy=0
rswitch_n sw_n tia_n 25 noisy=0
ctia_p tia_p 0 10p
ctia_n tia_n 0 10p
vground_p tia_p 0 0.3
vground_n tia_n 0 0.3

* thermal reference for the noise factor
vthermal thermal_src 0 dc 0 ac 0
rthermal thermal_src thermal 1k

.control
set num_threads=1
save vsupply#branch vsupply_rf#branch vmeter_p#branch vmeter_n#branch se rf_p rf_n
save xdut.g_p xdut.s_p xdut.x_p xdut.d_p xdut.d_n out_p out_n thermal
op
let idd_ma = -i(vsupply_rf)*1e3
if idd_ma < 1
  echo "operating point failed"
  quit 1
end
let bias_ua = -i(vsupply)*1e6
let vgs_input = v(xdut.g_p) - v(xdut.s_p)
let vds_input = v(xdut.x_p) - v(xdut.s_p)
echo "idd_ma = $&idd_ma"
echo "bias_ua = $&bias_ua"
echo "vgs_input = $&vgs_input"
echo "vds_input = $&vds_input"

ac lin 1 2.14g 2.14g
let vin = v(rf_p) - v(rf_n)
let iout = i(vmeter_p) - i(vmeter_n)
let gm_ms = mag(iout/vin)*1e3
let tank_gain_db = 20*log10(mag((v(xdut.d_p) - v(xdut.d_n))/vin))
let zin = 50*v(se)/(1 - v(se))
let zin_re = real(zin)
let zin_im = imag(zin)
echo "gm_ms = $&gm_ms"
echo "tank_gain_db = $&tank_gain_db"
echo "zin_re = $&zin_re"
echo "zin_im = $&zin_im"

save onoise_spectrum inoise_spectrum
noise v(thermal) vthermal lin 1 2.14g 2.14g
let four_kt = onoise_spectrum^2/1e3
set four_kt_value = $&four_kt
noise v(out_p, out_n) vport lin 1 2.14g 2.14g
* noise factor against a 290 k source, the source's own noise taken at the bench temperature
let added = inoise_spectrum^2 - $four_kt_value*50
let nf_lnta_db = 10*log10(1 + added/(4*1.380649e-23*290*50))
echo "nf_lnta_db = $&nf_lnta_db"
rusage time
.endc
.end
