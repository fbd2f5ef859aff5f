Common-mode loop not broken at the output pins
==============================================

The stability testbench first read a common-mode loop gain of -40 dB at low frequency.
The Tian probe sat between the op-amp output pin and the network, but the common-mode sense pairs were inside the op-amp on the pin side of the break, so the CMFB loop was never opened and the testbench measured only the weak loop through the biquad.
The op-amp is now an `opamp_core` with separate sense inputs (`sensep`, `sensen`) and a thin `opamp` that ties them to its outputs.
The testbench part `bb_biquad` connects the sense inputs on the network side of the probe, so the break opens the CMFB loop, the biquad loops and nothing else.
