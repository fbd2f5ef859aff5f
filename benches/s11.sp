lnta input reflection across band i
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
rswitch_p out_p tia_p 25
rswitch_n out_n tia_n 25
ctia_p tia_p 0 10p
ctia_n tia_n 0 10p
vground_p tia_p 0 0.3
vground_n tia_n 0 0.3

.control
set num_threads=1
save se port vsupply_rf#branch
op
let idd_ma = -i(vsupply_rf)*1e3
if idd_ma < 1
  echo "operating point failed"
  quit 1
end

ac lin 25 2.11g 2.17g
let gamma = 2*v(se)/v(port) - 1
let s11 = 20*log10(mag(gamma))
let s11_db = vecmax(s11)
let s11_low = s11[0]
let s11_mid = s11[12]
let s11_high = s11[24]
echo "s11_db = $&s11_db"
echo "s11_2110_db = $&s11_low"
echo "s11_2140_db = $&s11_mid"
echo "s11_2170_db = $&s11_high"
rusage time
.endc
.end
