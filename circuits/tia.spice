.subckt tia vdda vss en ib inp inn outp outn vcm

* enable complement
xinvn enb en vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 $ minimum, drives gates only
xinvp enb en vdda vdda sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 $ minimum, drives gates only

* bias diode shared by both op-amps
xswb ibs enb vdda vdda sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 $ 10 uA/um like the op-amp switches
xdib ib ib ibs vdda sg13_lv_pmos w=8e-6 l=1e-6 ng=4 $ 2.5 uA/um at 20 uA
* Pull ib to vdda while disabled so that every mirror device is off in series with its own switch.
xpub ib en vdda vdda sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 $ minimum, holds the node only

xnet inp inn o1p o1n i2p i2n outp outn vss tia_network
xamp1 vdda vss en ib inp inn o1p o1n vcm opamp
xamp2 vdda vss en ib i2p i2n outp outn vcm opamp

.ends tia
