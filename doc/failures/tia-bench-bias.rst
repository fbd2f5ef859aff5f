Baseband benches on an ideal bias
=================================

The stability and start-up benches first fed the op-amps from an ideal 20 uA sink and an ideal 0.30 V common-mode reference. The bias block gives 11 to 31 uA and a vcm_bb of 0.20 to 0.40 V over the corners, so the benches did not see the op-amp currents or the common mode of the real circuit, and both refused fast_hot because they compared the output common mode with a fixed 0.30 V.

Both benches now take ib and vcm from instances of the bias block, and compare the output common mode with vcm_bb at each corner.
