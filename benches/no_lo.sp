lo_core enabled with no lo at its input
.option method=gear reltol=1e-4

* levels above the drawn blocks
.include ../circuits/lo_core.spice

vdd vdd_emf 0 {vdd}
xsupply vdd_emf vdda supply
vcm vcm 0 0.3
* gate bias near its tt level (about 0.54 v), which the bias block sets in the macro
vvg vg_set 0 0.5
rvg vg_set vg 1k

ven en_set 0 pulse(0 {vdd} 3n 80p 80p 1u 2u)
ren en_set en 100

* lo source off, its 50 ohm still there
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* lnta coupling caps and tia inputs
ccc_p rf_p 0 3.75p
ccc_n rf_n 0 3.75p
xload_ip bb_ip vcm 0 tia_load
xload_in bb_in vcm 0 tia_load
xload_qp bb_qp vcm 0 tia_load
xload_qn bb_qn vcm 0 tia_load

xdut vdda 0 en lo_p lo_n vg rf_p rf_n bb_ip bb_in bb_qp bb_qn lo_core

.control
set num_threads=1
save v(vdda) i(vdd) v(xdut.ck) v(xdut.ckb)
+ v(xdut.div_ip) v(xdut.div_qp) v(xdut.div_in) v(xdut.div_qn)
tran 10p 60n 0 50p

* last 20 ns
meas tran supply avg v(vdda) from=40n to=60n
meas tran idd avg i(vdd) from=40n to=60n
meas tran ck avg v(xdut.ck) from=40n to=60n
meas tran ckb avg v(xdut.ckb) from=40n to=60n
let ck_gap = (ck + supply - ck - abs(ck - (supply - ck))) / 2
let ckb_gap = (ckb + supply - ckb - abs(ckb - (supply - ckb))) / 2
let rail_gap_mv = 1e3 * (ck_gap + ckb_gap + abs(ck_gap - ckb_gap)) / 2
echo "ck_v = $&ck"
echo "ckb_v = $&ckb"
echo "rail_gap_mv = $&rail_gap_mv"

* divider outputs must stand still
let swing = 0
foreach phase ip qp in qn
  meas tran high_{$phase} max v(xdut.div_{$phase}) from=40n to=60n
  meas tran low_{$phase} min v(xdut.div_{$phase}) from=40n to=60n
  let this = high_{$phase} - low_{$phase}
  let swing = (swing + this + abs(swing - this)) / 2
end
let divider_swing_mv = 1e3 * swing
let idd_ma = -idd * 1e3
echo "divider_swing_mv = $&divider_swing_mv"
echo "idd_ma = $&idd_ma"
rusage time
.endc
.end
