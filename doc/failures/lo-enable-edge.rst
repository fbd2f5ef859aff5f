Enable edge into the supply switch
==================================

The inverter that makes the hold signal from en was 0.5/1 um. It also drives the gate of the 240 um supply switch, and at slow_cold the hold signal took about 5 ns to fall, so the LO chain powered up slowly and the late release of the divider minus outputs came several nanoseconds after en. The inverter is now 2/4 um, and hold falls within a few hundred picoseconds.
