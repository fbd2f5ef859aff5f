Divider pull-up strength
========================

The first divider had clocked pull-ups of 4/0.3 um. At tt and 4.28 GHz its outputs took about 150 ps to rise, the stored output of the other latch was not discharged within the half period, and the four outputs were high for about 40% of the time each, out of order.

The pull-ups were too weak for the output load (the other latch's sense gate, the own regenerative gate and the first driver stage). They are now 8/0.15 um (1.2 um2, the matching floor), with sense devices of 5 um and regenerative devices of 4 um.

The pull-up cannot simply be made stronger. With 10/0.13 um against 3 um regenerative devices, and again with 16/0.13 um against 6 um, the losing output of the active latch rose past mid-level at tt, so each output showed two rising edges a period. The ratio of pull-up to regenerative device bounds the pull-up from above.
