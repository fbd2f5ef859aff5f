nonquad sequencer on transistors, routed netlist, release of pd at 26 mhz
.option method=gear reltol=1e-4

.include ../circuits/sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vddd vddd 0 {vdd}

* 26 mhz clock and pd through 50 ohm, 1 ns edges
vclk clk_emf 0 pulse(0 {vdd} 10n 1n 1n 18.23n 38.46n)
rclk clk_emf clk 50
vpd pd_emf 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_emf pd 50

* each output drives an enable input of the analog top through its wire
cload_bias en_bias 0 20f
cload_tia en_tia 0 20f
cload_lnta en_lnta 0 20f
cload_lo en_lo 0 20f
cload_ready ready 0 20f

xdut clk en_bias en_lnta en_lo en_tia pd ready vddd 0 sequencer

.control
set num_threads=1
tran 0.2n 1.8u
let half = v(vddd)[0] / 2
meas tran release when v(pd)=$&half fall=1
meas tran bias when v(en_bias)=$&half rise=1
meas tran tia when v(en_tia)=$&half rise=1
meas tran lnta when v(en_lnta)=$&half rise=1
meas tran lo when v(en_lo)=$&half rise=1
meas tran ready_at when v(ready)=$&half rise=1
let bias_ns = (bias - release) * 1e9
let tia_ns = (tia - release) * 1e9
let lnta_ns = (lnta - release) * 1e9
let lo_ns = (lo - release) * 1e9
let ready_ns = (ready_at - release) * 1e9
echo "en_bias_ns = $&bias_ns"
echo "en_tia_ns = $&tia_ns"
echo "en_lnta_ns = $&lnta_ns"
echo "en_lo_ns = $&lo_ns"
echo "ready_ns = $&ready_ns"
rusage time
.endc
.end
