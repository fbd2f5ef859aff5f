tia loop gain at each op-amp output, differential and common mode, both load ends

* supplies and bias
vdd vdda 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k
* the bias block of the macro sets ib and vcm at each corner
xbias vdda 0 en ib_lnta ib ib_spare vcm ib_gate bias
xlnta_ref ib_lnta ib_lnta 0 0 sg13_lv_nmos w=9u l=0.13u
xspare_load ib_spare ib_spare vdda vdda sg13_lv_pmos w=8u l=1u ng=4
* ib diode as in the tia
xswb ibs 0 vdda vdda sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
xdib ib ib ibs vdda sg13_lv_pmos w=8e-6 l=1e-6 ng=4

* loop broken at the first op-amp, largest and smallest load
x1 vdda 0 en ib vcm l1p l1n r1p r1n c1p c1n c1p c1n bb_biquad cl=5p rl=20k
x2 vdda 0 en ib vcm l2p l2n r2p r2n c2p c2n c2p c2n bb_biquad cl=0.1p rl=1g
* loop broken at the second op-amp
x3 vdda 0 en ib vcm c3p c3n c3p c3n l3p l3n r3p r3n bb_biquad cl=5p rl=20k
x4 vdda 0 en ib vcm c4p c4n c4p c4n l4p l4n r4p r4n bb_biquad cl=0.1p rl=1g

* tian probes, voltage in series and current into the network side
.param dv=1 cv=0 di=0 ci=0
vp1 r1p l1p dc 0 ac {dv+cv}
vn1 r1n l1n dc 0 ac {cv-dv}
ip1 0 r1p dc 0 ac {di+ci}
in1 0 r1n dc 0 ac {ci-di}
vp2 r2p l2p dc 0 ac {dv+cv}
vn2 r2n l2n dc 0 ac {cv-dv}
ip2 0 r2p dc 0 ac {di+ci}
in2 0 r2n dc 0 ac {ci-di}
vp3 r3p l3p dc 0 ac {dv+cv}
vn3 r3n l3n dc 0 ac {cv-dv}
ip3 0 r3p dc 0 ac {di+ci}
in3 0 r3n dc 0 ac {ci-di}
vp4 r4p l4p dc 0 ac {dv+cv}
vn4 r4n l4n dc 0 ac {cv-dv}
ip4 0 r4p dc 0 ac {di+ci}
in4 0 r4n dc 0 ac {ci-di}

* The biquad inputs have no dc path to ground, and eight op-amps share one operating point.
* A 10 Gohm shunt on every node lets it converge and loads nothing.
.option rshunt=1e10 itl1=500

.control
set num_threads=1
save v(vcm) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(r4p) v(r4n) i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) v(c1p) v(c1n) v(c3p) v(c3n)
op
let vout_cm = (v(c1p)+v(c1n))/2
let vcm_ref = v(vcm)
echo "vout_cm = $&vout_cm"
echo "vcm_bb = $&vcm_ref"
if abs(vout_cm - vcm_ref) > 0.05
  echo "error: operating point off its common mode"
  quit 1
end

* differential voltage, differential current, common voltage, common current
* Stimuli change by alterparam and reset, because altering acphase in place upset the operating point.
ac dec 40 10k 10g
alterparam dv=0
alterparam di=1
reset
ac dec 40 10k 10g
alterparam di=0
alterparam cv=1
reset
ac dec 40 10k 10g
alterparam cv=0
alterparam ci=1
reset
ac dec 40 10k 10g

* tian: T = -(D + i2)/(D + i2 + 1), D = v2 i1 - v1 i2, probe current counted toward the network
let dm_margin_deg = 360
let cm_margin_deg = 360
foreach k 1 2 3 4
  let v1 = (ac1.v(r{$k}p) - ac1.v(r{$k}n))/2
  let i1 = -(ac1.i(vp{$k}) - ac1.i(vn{$k}))/2
  let v2 = (ac2.v(r{$k}p) - ac2.v(r{$k}n))/2
  let i2 = -(ac2.i(vp{$k}) - ac2.i(vn{$k}))/2
  let dd = v2*i1 - v1*i2
  let tdm = -(dd + i2)/(dd + i2 + 1)
  let v1 = (ac3.v(r{$k}p) + ac3.v(r{$k}n))/2
  let i1 = -(ac3.i(vp{$k}) + ac3.i(vn{$k}))/2
  let v2 = (v(r{$k}p) + v(r{$k}n))/2
  let i2 = -(i(vp{$k}) + i(vn{$k}))/2
  let dd = v2*i1 - v1*i2
  let tcm = -(dd + i2)/(dd + i2 + 1)
  let tdm_db = db(tdm)
  let tdm_ph = cph(tdm)*180/pi
  let tcm_db = db(tcm)
  let tcm_ph = cph(tcm)*180/pi

  * A failed meas keeps the last loop's value, so every figure starts from a mark.
  let fdm = -1
  let fcm = -1
  let pdm = 1000
  let pcm = 1000
  meas ac fdm when tdm_db=0 fall=last
  meas ac fcm when tcm_db=0 fall=last
  if fdm < 0
    echo "error: loop $k has no differential crossing"
    quit 1
  end
  if fcm < 0
    echo "error: loop $k has no common-mode crossing"
    quit 1
  end
  meas ac pdm find tdm_ph at=fdm
  meas ac pcm find tcm_ph at=fcm
  if pdm > 999
    echo "error: loop $k has no differential phase at its crossing"
    quit 1
  end
  if pcm > 999
    echo "error: loop $k has no common-mode phase at its crossing"
    quit 1
  end
  let pmd = 180 + pdm
  let pmc = 180 + pcm
  let fdm_mhz = fdm/1e6
  let fcm_mhz = fcm/1e6
  let tdm_dc = tdm_db[0]
  let tcm_dc = tcm_db[0]
  echo "loop $k dc gain dm $&tdm_dc cm $&tcm_dc dB"
  echo "loop $k dm $&pmd deg at $&fdm_mhz MHz, cm $&pmc deg at $&fcm_mhz MHz"
  if pmd < dm_margin_deg
    let dm_margin_deg = pmd
  end
  if pmc < cm_margin_deg
    let cm_margin_deg = pmc
  end
end
echo "dm_margin_deg = $&dm_margin_deg"
echo "cm_margin_deg = $&cm_margin_deg"
rusage time
.endc
.end
