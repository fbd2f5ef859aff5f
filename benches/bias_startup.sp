bias start-up from enable and from a slow supply ramp
vsupply vdda 0 {vdd}
venable en_src 0 pwl(0 0 100n 0 100.1n {vdd})
renable en_src en 1k

* bias from enable
xbias vdda 0 en ib_lnta ib_tia_i ib_tia_q vcm_bb ib_gate bias
vmeter ib_tia_i load_i 0
xload_i load_i load_i vdda vdda sg13_lv_pmos w=4u l=0.5u
xload_q ib_tia_q ib_tia_q vdda vdda sg13_lv_pmos w=4u l=0.5u
vmeter_l ib_lnta load_l 0
xload_l load_l load_l 0 0 sg13_lv_nmos w=9u l=0.13u
cload_cm vcm_bb 0 50f

* bias from a supply ramp, enable tied to the supply
vramp vdda_ramp 0 pwl(0 0 10u {vdd})
renable_ramp vdda_ramp en_ramp 1k
xbias_ramp vdda_ramp 0 en_ramp ib_lnta_ramp ib_tia_i_ramp ib_tia_q_ramp vcm_bb_ramp ib_gate_ramp bias
vmeter_ramp ib_tia_i_ramp load_i_ramp 0
xload_i_ramp load_i_ramp load_i_ramp vdda_ramp vdda_ramp sg13_lv_pmos w=4u l=0.5u
xload_q_ramp ib_tia_q_ramp ib_tia_q_ramp vdda_ramp vdda_ramp sg13_lv_pmos w=4u l=0.5u
vmeter_l_ramp ib_lnta_ramp load_l_ramp 0
xload_l_ramp load_l_ramp load_l_ramp 0 0 sg13_lv_nmos w=9u l=0.13u
cload_cm_ramp vcm_bb_ramp 0 50f

.control
set num_threads=1
option method=gear reltol=1e-4
save vmeter#branch vmeter_ramp#branch vmeter_l#branch vmeter_l_ramp#branch vcm_bb
tran 0.5n 12u 0 5n
let itia = -i(vmeter)
let itia_ramp = -i(vmeter_ramp)
let ilnta = i(vmeter_l)
let ilnta_ramp = i(vmeter_l_ramp)

meas tran itia_final avg itia from=11.5u to=12u
meas tran itia_ramp_final avg itia_ramp from=11.5u to=12u
meas tran itia_off avg itia from=50n to=100n
meas tran ilnta_final avg ilnta from=11.5u to=12u
meas tran ilnta_ramp_final avg ilnta_ramp from=11.5u to=12u
meas tran vcm_final avg v(vcm_bb) from=11.5u to=12u
* a failed operating point would start the enable case from zero, so check the off state
if itia_off > 1e-6
  echo "operating point failed"
  quit 1
end
let level = 0.95*itia_final
let level_ramp = 0.95*itia_ramp_final
meas tran t_enable when itia=$&level rise=last
let level_lnta = 0.95*ilnta_final
meas tran t_lnta when ilnta=$&level_lnta rise=last
meas tran t_ramp when itia_ramp=$&level_ramp rise=last

let settle_enable_ns = (t_enable - 100n)*1e9
let settle_ramp_ns = (t_ramp - 10u)*1e9
let settle_lnta_ns = (t_lnta - 100n)*1e9
let settle_ns = settle_enable_ns
if settle_ramp_ns > settle_ns
  let settle_ns = settle_ramp_ns
end
let itia_ua = itia_final*1e6
let itia_ramp_ua = itia_ramp_final*1e6
let itia_off_ua = itia_off*1e6
let ilnta_ua = ilnta_final*1e6
let ilnta_ramp_ua = ilnta_ramp_final*1e6
echo "itia_ua = $&itia_ua"
echo "itia_ramp_ua = $&itia_ramp_ua"
echo "itia_off_ua = $&itia_off_ua"
echo "ilnta_ua = $&ilnta_ua"
echo "ilnta_ramp_ua = $&ilnta_ramp_ua"
echo "vcm_bb_v = $&vcm_final"
echo "settle_enable_ns = $&settle_enable_ns"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "settle_lnta_ns = $&settle_lnta_ns"
echo "settle_ns = $&settle_ns"
rusage time
.endc
.end
