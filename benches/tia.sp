tia transimpedance, filter shape, supply current and op-amp noise

* supplies and bias
vdd vdda 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k
vref vcmx 0 0.3
rref vcmx vcm 10k
ibias ibx 0 20u
rbias ib ibx 1k

* signal current through the source model
isig sn sp dc 0 ac 1
xsrc sp sn bb_source
vap sp inp 0
van sn inn 0

xdut vdda 0 en ib inp inn outp outn vcm tia
xload outp outn 0 bb_load cl=5p rl=20k

* disabled copy with the bias sink off, for the power-down current
voff vddoff 0 {vdd}
vdis disx 0 0
rdis disx dis 1k
xsrcoff offp offn bb_source
xoff vddoff 0 dis iboff offp offn oop oon vcm tia
xloadoff oop oon 0 bb_load cl=5p rl=20k

* op-amp alone on the same bias for its input-referred noise, noiseless feedback network
vdd2 vdda2 0 {vdd}
vn nn 0 0.3
vin np nn dc 0 ac 1
r1p np ap 1.6k noisy=0
r1n nn an 1.6k noisy=0
r2p on ap 1.6k noisy=0
r2n op an 1.6k noisy=0
xamp vdda2 0 en ib ap an op on vcm opamp
xload2 op on 0 bb_load cl=5p rl=20k

.control
set num_threads=1

* Noise runs before the save list, which would hide its vectors. With equal resistors the
* op-amp noise reaches the output at twice the signal gain, so halve the referred figure.
noise v(op,on) vin lin 1 2meg 2meg
let en_nv = inoise_spectrum/2*1e9
echo "en_nv = $&en_nv"

* operating point and supply current
save i(voff) v(outp) v(outn) v(inp) v(inn) i(vdd) i(vap) i(van)
op
let idd_ma = -i(vdd)*1000
let vout_cm = (v(outp)+v(outn))/2
let vin_cm = (v(inp)+v(inn))/2
let idd_off_ua = -i(voff)*1e6
echo "idd_ma = $&idd_ma"
echo "vout_cm = $&vout_cm"
echo "vin_cm = $&vin_cm"
echo "idd_off_ua = $&idd_off_ua"
if abs(vout_cm - 0.3) > 0.05
  echo "error: operating point off its common mode"
  quit 1
end

* transimpedance into the pins
ac dec 50 10k 100meg
let zt = (v(outp)-v(outn))/(i(vap)-i(van))
let ztmag = abs(zt)
meas ac zt2 find ztmag at=2meg
meas ac zt4 find ztmag at=4meg
meas ac zdc find ztmag at=10k

* fit of the second-order magnitude, (zdc/zt)^2 - 1 = a f^2 + b f^4
let g2 = (zdc/zt2)^2 - 1
let g4 = (zdc/zt4)^2 - 1
let b = (g4/16e12 - g2/4e12)/12e12
let a = g2/4e12 - b*4e12
let f0_mhz = b^(-0.25)/1e6
let q = 1/sqrt(a*(f0_mhz*1e6)^2 + 2)
let zt_kohm = zt2/1000
let zdc_kohm = zdc/1000
echo "zt_kohm = $&zt_kohm"
echo "zdc_kohm = $&zdc_kohm"
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
.endc
.end
