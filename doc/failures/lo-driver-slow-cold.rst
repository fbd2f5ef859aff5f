Gate drivers at slow_cold
=========================

At slow_cold the divider stayed one-hot at 4.22 to 4.34 GHz, but the four-stage driver chains (first stage 1/3 um) did not carry its 25% pulses to the switch gates. The gates stayed within 0.1 V of vg, so no switch turned on. The same chains worked at slow_cold with a 3.0 GHz input. The divider outputs reach only about 0.95 V there, and the first stage needed about 140 ps to fall, as long as the pulse itself.

Every first stage strong enough to pass the pulse (2/5, 2/2 and 1.5/2 um) stopped the divider instead, although the divider load grew little or not at all. The cause was the shared switched rail: the edge currents of the drivers moved the rail under the divider and the self-biased input inverters. The drivers now have their own supply switch and decoupling capacitor, and the first stage is NMOS-heavy (1.5/2 um), because the pulse arrives with a slow, low rising edge. A first stage of 1.2/2.5 um still failed.

The cost is a wider gate pulse at the fast corners, about 175 ps at mid-level at tt against 135 ps before, because the rising edge of each stage is now faster than its falling edge.
