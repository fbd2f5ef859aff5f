LO chain at slow_cold with mismatch
===================================

With the kit's mismatch sections at slow_cold, three of three fixed-seed samples of the iq_phase bench lost gate pulses, with the first LO chain (vg 0.6 V) and with the present one (vg 0.5 V) alike, while the same corner without mismatch is one-hot at 4.22 to 4.34 GHz with every gate toggling. In the failing samples the CK duty cycle moved to 48 or 52%, the divider outputs reached only 0.95 to 0.99 V and fell in about 140 ps, and the driver chains either merged the pulses of two periods or did not pass them, depending on the seed.

The chain has too little margin at slow_cold for the 200-sample run there, which will fail until the divider outputs swing closer to the rail at that corner and the first driver stage tolerates a slow, low pulse. Without the damped decoupling on vdda the present chain also drops single gate pulses at slow_cold with no mismatch at all, through the supply ripple.
