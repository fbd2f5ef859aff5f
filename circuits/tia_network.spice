.subckt tia_network inp inn o1p o1n i2p i2n outp outn vss

* input capacitors
xcp1 inp vss cap_cmim w=81.6e-6 l=81.6e-6 $ 10 pF, takes the rf and lo harmonics
xcp2 inn vss cap_cmim w=81.6e-6 l=81.6e-6 $ 10 pF, takes the rf and lo harmonics

* lossy integrator
xrq1 o1n inp vss rppd w=2e-6 l=8.19e-6 $ 1.09 kohm, q 0.71 with the op-amp phase
xrq2 o1p inn vss rppd w=2e-6 l=8.19e-6 $ 1.09 kohm, q 0.71 with the op-amp phase
xc11 inp o1n cap_cmim w=126.3e-6 l=126.3e-6 $ 23.9 pF, f0 4 MHz with the op-amp phase
xc12 inn o1p cap_cmim w=126.3e-6 l=126.3e-6 $ 23.9 pF, f0 4 MHz with the op-amp phase

* integrator
xr21 o1n i2n vss rppd w=2e-6 l=12.18e-6 $ 1.6 kohm
xr22 o1p i2p vss rppd w=2e-6 l=12.18e-6 $ 1.6 kohm
xc21 i2n outp cap_cmim w=126.3e-6 l=126.3e-6 $ 23.9 pF, f0 4 MHz with the op-amp phase
xc22 i2p outn cap_cmim w=126.3e-6 l=126.3e-6 $ 23.9 pF, f0 4 MHz with the op-amp phase

* feedback resistors
xrf1 outn inp vss rppd w=2e-6 l=12.3e-6 $ 1.625 kohm, 1.6 kohm transimpedance at finite loop gain
xrf2 outp inn vss rppd w=2e-6 l=12.3e-6 $ 1.625 kohm, 1.6 kohm transimpedance at finite loop gain

* wires
cwo1p o1p vss 50f $ wire
cwo1n o1n vss 50f $ wire
cwop outp vss 50f $ wire
cwon outn vss 50f $ wire
cwip inp vss 30f $ wire
cwin inn vss 30f $ wire

.ends tia_network
