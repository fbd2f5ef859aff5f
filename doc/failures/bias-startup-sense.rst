Bias start-up left on at slow_cold
==================================

At slow_cold the start-up node of the bias block stayed at 0.52 V after the loop had started, so the kick device kept pulling current out of the PMOS gate and the TIA outputs sank 22.5 uA where the loop alone gives 11.4 uA. In weak inversion the core gate sits at only about 0.35 V at this corner, and the sense device (W 2 um, L 0.5 um) could not outvote the pull-up (W 0.3 um, L 8 um).

The sense device was widened to 4 um and the pull-up lengthened to 20 um. The start-up node now settles below 45 mV at every corner, and the kick device is off in normal operation.
