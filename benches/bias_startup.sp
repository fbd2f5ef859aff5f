bias start-up from enable and from a slow supply ramp
.param vgate=0.45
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
vvg vg_set 0 {vgate}
rvg vg_set vg_pin 1k
xgate_bias vg_pin ib_gate 0 gate_bias

* vcm_bb drives the cm reference gates of the four tia op-amps, two 32/0.4 um devices
* each. They are held here with source, drain and bulk at vdda, which puts a little
* more gate capacitance on vcm_bb than the saturated devices in the op-amps do.
xcm_i1 vdda vcm_bb vdda vdda sg13_lv_pmos w=64u l=0.4u ng=16
xcm_i2 vdda vcm_bb vdda vdda sg13_lv_pmos w=64u l=0.4u ng=16
xcm_q1 vdda vcm_bb vdda vdda sg13_lv_pmos w=64u l=0.4u ng=16
xcm_q2 vdda vcm_bb vdda vdda sg13_lv_pmos w=64u l=0.4u ng=16
cwire_cm vcm_bb 0 20f

* bias from a supply ramp, enable tied to the supply
vramp vdda_ramp 0 pwl(0 0 10u {vdd})
renable_ramp vdda_ramp en_ramp 1k
xbias_ramp vdda_ramp 0 en_ramp ib_lnta_ramp ib_tia_i_ramp ib_tia_q_ramp vcm_bb_ramp ib_gate_ramp bias
vmeter_ramp ib_tia_i_ramp load_i_ramp 0
xload_i_ramp load_i_ramp load_i_ramp vdda_ramp vdda_ramp sg13_lv_pmos w=4u l=0.5u
xload_q_ramp ib_tia_q_ramp ib_tia_q_ramp vdda_ramp vdda_ramp sg13_lv_pmos w=4u l=0.5u
vmeter_l_ramp ib_lnta_ramp load_l_ramp 0
xload_l_ramp load_l_ramp load_l_ramp 0 0 sg13_lv_nmos w=9u l=0.13u
vvg_ramp vg_set_ramp 0 {vgate}
rvg_ramp vg_set_ramp vg_pin_ramp 1k
xgate_bias_ramp vg_pin_ramp ib_gate_ramp 0 gate_bias
xcm_i1_ramp vdda_ramp vcm_bb_ramp vdda_ramp vdda_ramp sg13_lv_pmos w=64u l=0.4u ng=16
xcm_i2_ramp vdda_ramp vcm_bb_ramp vdda_ramp vdda_ramp sg13_lv_pmos w=64u l=0.4u ng=16
xcm_q1_ramp vdda_ramp vcm_bb_ramp vdda_ramp vdda_ramp sg13_lv_pmos w=64u l=0.4u ng=16
xcm_q2_ramp vdda_ramp vcm_bb_ramp vdda_ramp vdda_ramp sg13_lv_pmos w=64u l=0.4u ng=16
cwire_cm_ramp vcm_bb_ramp 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4
save vmeter#branch vmeter_ramp#branch vmeter_l#branch vmeter_l_ramp#branch vcm_bb vcm_bb_ramp vdda

* the ramp case's levels at the lowest supply, 1.08 v, held
dc vramp 1.08 1.08 1
let level = -vmeter_ramp#branch
set itia_low = "$&level"
let level = v(vcm_bb_ramp)
set vcm_low = "$&level"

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
meas tran vcm_ramp_final avg v(vcm_bb_ramp) from=11.5u to=12u
let itia_low = $itia_low
let vcm_low = $vcm_low
* a failed operating point would start the enable case from zero, so check the off state
if itia_off > 1e-6
  echo "operating point failed"
  quit 1
end
* a held supply that left the bias off would make every level below reachable at once
if itia_low < 0.5 * itia_ramp_final | vcm_low < 0.5 * vcm_ramp_final
  echo "error: the bias is off at 1.08 v supply"
  quit 1
end

* last rise through 95% of the settled level; a crossing that is not found keeps -1
let t_enable = -1
let t_lnta = -1
let t_vcm = -1
let t_ramp = -1
let t_ramp_final = -1
let t_vcm_ramp = -1
let level = 0.95 * itia_final
meas tran t_enable when itia=$&level rise=last
let level = 0.95 * ilnta_final
meas tran t_lnta when ilnta=$&level rise=last
let level = 0.95 * vcm_final
meas tran t_vcm when v(vcm_bb)=$&level rise=last
let level = 0.95 * itia_low
meas tran t_ramp when itia_ramp=$&level rise=last
let level = 0.95 * itia_ramp_final
meas tran t_ramp_final when itia_ramp=$&level rise=last
let level = 0.95 * vcm_low
meas tran t_vcm_ramp when v(vcm_bb_ramp)=$&level rise=last
if t_enable < 0 | t_lnta < 0 | t_vcm < 0 | t_ramp < 0 | t_ramp_final < 0 | t_vcm_ramp < 0
  echo "error: a current or vcm_bb never rises through 95% of its settled level"
  quit 1
end

* The ramp case counts from the instant the ramp reaches 1.08 v, against the levels
* that the bias settles to at that supply, and a bias already up by then reads 0.
* Against the end of the ramp it would count the rest of the ramp, because the tia
* current rises by about 11% from 1.08 to 1.2 v.
let supply = v(vdda)[0]
let t_valid = 10u * 1.08 / supply
if t_valid > 10u
  let t_valid = 10u
end
let ramp_lead_ns = (t_valid - t_ramp) * 1e9
let settle_ramp_ns = (t_ramp - t_valid) * 1e9
if settle_ramp_ns < 0
  let settle_ramp_ns = 0
end
let ramp_to_final_ns = (t_ramp_final - t_valid) * 1e9
let settle_vcm_ramp_ns = (t_vcm_ramp - t_valid) * 1e9
if settle_vcm_ramp_ns < 0
  let settle_vcm_ramp_ns = 0
end
let settle_enable_ns = (t_enable - 100n) * 1e9
let settle_lnta_ns = (t_lnta - 100n) * 1e9
let settle_vcm_enable_ns = (t_vcm - 100n) * 1e9
let settle_ns = settle_enable_ns
if settle_ramp_ns > settle_ns
  let settle_ns = settle_ramp_ns
end
let itia_ua = itia_final*1e6
let itia_ramp_ua = itia_ramp_final*1e6
let itia_low_ua = itia_low*1e6
let itia_off_ua = itia_off*1e6
let ilnta_ua = ilnta_final*1e6
let ilnta_ramp_ua = ilnta_ramp_final*1e6
let t_valid_us = t_valid*1e6
echo "itia_ua = $&itia_ua"
echo "itia_ramp_ua = $&itia_ramp_ua"
echo "itia_low_supply_ua = $&itia_low_ua"
echo "itia_off_ua = $&itia_off_ua"
echo "ilnta_ua = $&ilnta_ua"
echo "ilnta_ramp_ua = $&ilnta_ramp_ua"
echo "vcm_bb_v = $&vcm_final"
echo "vcm_bb_low_supply_v = $&vcm_low"
echo "supply_valid_us = $&t_valid_us"
echo "settle_enable_ns = $&settle_enable_ns"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "ramp_lead_ns = $&ramp_lead_ns"
echo "ramp_to_final_ns = $&ramp_to_final_ns"
echo "settle_lnta_ns = $&settle_lnta_ns"
echo "settle_vcm_enable_ns = $&settle_vcm_enable_ns"
echo "settle_vcm_ramp_ns = $&settle_vcm_ramp_ns"
echo "settle_ns = $&settle_ns"
rusage time
.endc
.end
