tia start-up from outputs held low, preset to mid-supply and preset to the supply

* supplies and bias
vdd vdda 0 {vdd}
ven enx 0 pwl(0 0 5n 0 5.2n {vdd})
ren enx en 1k
vlate latex 0 pwl(0 0 0.1n 0 0.3n {vdd})
rlate latex late 1k
von onx 0 {vdd}
ron onx on 1k
* the bias block of the macro sets ib and vcm at each corner
xbias1 vdda 0 on ib_lnta1 ib1 ib2 vcm1 ib_gate1 bias
xbias2 vdda 0 on ib_lnta2 ib3 ib4 vcm3 ib_gate2 bias
xbias3 vdda 0 on ib_lnta3 ib5 ib_spare vcm5 ib_gate3 bias
xlnta_ref1 ib_lnta1 ib_lnta1 0 0 sg13_lv_nmos w=9u l=0.13u
xlnta_ref2 ib_lnta2 ib_lnta2 0 0 sg13_lv_nmos w=9u l=0.13u
xlnta_ref3 ib_lnta3 ib_lnta3 0 0 sg13_lv_nmos w=9u l=0.13u
xspare_load ib_spare ib_spare vdda vdda sg13_lv_pmos w=8u l=1u ng=4
rvcm2 vcm1 vcm2 1
rvcm4 vcm3 vcm4 1

* three starts, each with its source model and the largest load
xsrc1 in1p in1n bb_source
xdut1 vdda 0 en ib1 in1p in1n out1p out1n vcm1 tia
xload1 out1p out1n 0 bb_load cl=5p rl=20k
xsrc2 in2p in2n bb_source
xdut2 vdda 0 en ib2 in2p in2n out2p out2n vcm2 tia
xload2 out2p out2n 0 bb_load cl=5p rl=20k
xsrc3 in3p in3n bb_source
xdut3 vdda 0 en ib3 in3p in3n out3p out3n vcm3 tia
xload3 out3p out3n 0 bb_load cl=5p rl=20k

* Enabled within a nanosecond of the release of a preset to the supply, before the
* hold switches can act, so that the common-mode loop alone must recover.
xsrc5 in5p in5n bb_source
xdut5 vdda 0 late ib5 in5p in5n out5p out5n vcm5 tia
xload5 out5p out5n 0 bb_load cl=5p rl=20k

* enabled from the start, operating point sought from outputs at the supply
xsrc4 in4p in4n bb_source
xdut4 vdda 0 on ib4 in4p in4n out4p out4n vcm4 tia
xload4 out4p out4n 0 bb_load cl=5p rl=20k
.nodeset v(out4p)={vdd} v(out4n)={vdd} v(xdut4.o1p)={vdd} v(xdut4.o1n)={vdd} v(in4p)={vdd} v(in4n)={vdd}

* presets, released at time zero while en is still low
.ic v(out2p)={vdd/2} v(out2n)={vdd/2} v(xdut2.o1p)={vdd/2} v(xdut2.o1n)={vdd/2} v(in2p)={vdd/2} v(in2n)={vdd/2}
.ic v(out3p)={vdd} v(out3n)={vdd} v(xdut3.o1p)={vdd} v(xdut3.o1n)={vdd} v(in3p)={vdd} v(in3n)={vdd}
.ic v(out5p)={vdd} v(out5n)={vdd} v(xdut5.o1p)={vdd} v(xdut5.o1n)={vdd} v(in5p)={vdd} v(in5n)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n) v(out5p) v(out5n) v(vcm1) v(vcm2) v(vcm3) v(vcm4) v(vcm5)
tran 1n 2u
let err1 = abs((v(out1p)+v(out1n))/2 - v(vcm1))
let err2 = abs((v(out2p)+v(out2n))/2 - v(vcm2))
let err3 = abs((v(out3p)+v(out3n))/2 - v(vcm3))
let err5 = abs((v(out5p)+v(out5n))/2 - v(vcm5))
let cm4 = (v(out4p)+v(out4n))/2
let start2 = (v(out2p)[0]+v(out2n)[0])/2
let start3 = (v(out3p)[0]+v(out3n)[0])/2
let nodeset_cm = cm4[0]
echo "preset_mid_v = $&start2"
echo "preset_supply_v = $&start3"
echo "nodeset_cm = $&nodeset_cm"
meas tran t1 when err1=0.01 cross=last
meas tran t2 when err2=0.01 cross=last
meas tran t3 when err3=0.01 cross=last
meas tran t5 when err5=0.01 cross=last
meas tran e1 find err1 at=2u
meas tran e2 find err2 at=2u
meas tran e3 find err3 at=2u
meas tran e5 find err5 at=2u
if e1 > 0.01 or e2 > 0.01 or e3 > 0.01 or e5 > 0.01
  echo "error: output common mode not within 10 mV at the end"
  quit 1
end
let vcm_ref = v(vcm4)
if abs(nodeset_cm - vcm_ref[0]) > 0.02
  echo "error: operating point from outputs at the supply is not the normal one"
  quit 1
end

* times from the middle of each enable edge
let tlast = t1
if t2 > tlast
  let tlast = t2
end
if t3 > tlast
  let tlast = t3
end
let settle_low_ns = (t1 - 5.1n)*1e9
let settle_mid_ns = (t2 - 5.1n)*1e9
let settle_supply_ns = (t3 - 5.1n)*1e9
let settle_unheld_ns = (t5 - 0.2n)*1e9
let settle_ns = (tlast - 5.1n)*1e9
echo "settle_low_ns = $&settle_low_ns"
echo "settle_mid_ns = $&settle_mid_ns"
echo "settle_supply_ns = $&settle_supply_ns"
echo "settle_unheld_ns = $&settle_unheld_ns"
echo "settle_ns = $&settle_ns"
rusage time
.endc
.end
