lo_core bench: one-hot pulses at the switch gates from a 4.28 ghz lo

.param fin=4.28g
.option method=gear reltol=1e-4

* levels above the drawn blocks
.include ../circuits/lo_core.spice

* supplies
vdd vdda 0 {vdd}
vcm vcm 0 0.3
* gate bias near its tt level (about 0.54 v), which the bias block sets in the macro
vvg vg_source 0 0.5
rvg vg_source vg 1k

* enable edge
ven en_source 0 pulse(0 {vdd} 3n 80p 80p 1u 2u)
ren en_source en 100

* lo source
vlo_p lo_p_source 0 sin(0 0.3 {fin})
vlo_n lo_n_source 0 sin(0 -0.3 {fin})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50

* lnta coupling caps to ac ground
ccc_p rf_p 0 2p
ccc_n rf_n 0 2p

* tia inputs
xload_ip bb_ip vcm 0 tia_load
xload_in bb_in vcm 0 tia_load
xload_qp bb_qp vcm 0 tia_load
xload_qn bb_qn vcm 0 tia_load

xdut vdda 0 en lo_p lo_n vg rf_p rf_n bb_ip bb_in bb_qp bb_qn lo_core

.control
set num_threads=1
save i(vdd) v(xdut.div_ip) v(xdut.div_qp) v(xdut.div_in) v(xdut.div_qn) v(xdut.xswitch.g_ip) v(xdut.xswitch.g_qp) v(xdut.xswitch.g_in) v(xdut.xswitch.g_qn) v(xdut.ck) v(xdut.ckb)
tran 2p 40n 0 2p
* parameters are not visible here, so keep this in step with .param fin
let fin = 4.28e9

* last 16 periods at the switches
let tstop = time[length(time)-1]
let tstart = tstop - 32/fin
meas tran idd_avg avg i(vdd) from=$&tstart to=$&tstop
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"

* gate levels
foreach phase ip qp in qn
  meas tran high_{$phase} max v(xdut.xswitch.g_{$phase}) from=$&tstart to=$&tstop
  meas tran low_{$phase} min v(xdut.xswitch.g_{$phase}) from=$&tstart to=$&tstop
end
let gate_high = (high_ip+high_qp+high_in+high_qn)/4
let gate_low = (low_ip+low_qp+low_in+low_qn)/4
let mid = (gate_high+gate_low)/2
echo "gate_high_v = $&gate_high"
echo "gate_low_v = $&gate_low"

* highest gate at every instant, its lowest value is the hand-over level
let gi = v(xdut.xswitch.g_ip)
let gq = v(xdut.xswitch.g_qp)
let gmax1 = (gi+gq+abs(gi-gq))/2
let gi = v(xdut.xswitch.g_in)
let gq = v(xdut.xswitch.g_qn)
let gmax2 = (gi+gq+abs(gi-gq))/2
let gmax = (gmax1+gmax2+abs(gmax1-gmax2))/2
meas tran handover_v min gmax from=$&tstart to=$&tstop
echo "handover_v = $&handover_v"

* widths and spacing at mid-level
foreach phase ip qp in qn
  meas tran rise_{$phase} when v(xdut.xswitch.g_{$phase})=$&mid rise=1 td=$&tstart
end
let tref = rise_ip
meas tran fall_ip when v(xdut.xswitch.g_ip)=$&mid fall=1 td=$&tref
meas tran rise_qp2 when v(xdut.xswitch.g_qp)=$&mid rise=1 td=$&tref
let tref = rise_qp2
meas tran fall_qp when v(xdut.xswitch.g_qp)=$&mid fall=1 td=$&tref
meas tran rise_in2 when v(xdut.xswitch.g_in)=$&mid rise=1 td=$&tref
let tref = rise_in2
meas tran fall_in when v(xdut.xswitch.g_in)=$&mid fall=1 td=$&tref
meas tran rise_qn2 when v(xdut.xswitch.g_qn)=$&mid rise=1 td=$&tref
let tref = rise_qn2
meas tran fall_qn when v(xdut.xswitch.g_qn)=$&mid fall=1 td=$&tref
meas tran rise_ip2 when v(xdut.xswitch.g_ip)=$&mid rise=1 td=$&tref
let width_ip_ps = (fall_ip-rise_ip)*1e12
let width_qp_ps = (fall_qp-rise_qp2)*1e12
let width_in_ps = (fall_in-rise_in2)*1e12
let width_qn_ps = (fall_qn-rise_qn2)*1e12
let space_ip_qp_ps = (rise_qp2-rise_ip)*1e12
let space_qp_in_ps = (rise_in2-rise_qp2)*1e12
let space_in_qn_ps = (rise_qn2-rise_in2)*1e12
let space_qn_ip_ps = (rise_ip2-rise_qn2)*1e12
echo "width_ip_ps = $&width_ip_ps"
echo "width_qp_ps = $&width_qp_ps"
echo "width_in_ps = $&width_in_ps"
echo "width_qn_ps = $&width_qn_ps"
echo "space_ip_qp_ps = $&space_ip_qp_ps"
echo "space_qp_in_ps = $&space_qp_in_ps"
echo "space_in_qn_ps = $&space_in_qn_ps"
echo "space_qn_ip_ps = $&space_qn_ip_ps"

* waveforms for edge-phase work
wrdata lo_core.txt v(xdut.div_ip) v(xdut.div_qp) v(xdut.div_in) v(xdut.div_qn) v(xdut.xswitch.g_ip) v(xdut.xswitch.g_qp) v(xdut.xswitch.g_in) v(xdut.xswitch.g_qn) v(xdut.ck) v(xdut.ckb)
.endc
.end
