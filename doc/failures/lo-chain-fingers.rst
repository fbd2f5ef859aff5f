LO chain written one instance a finger
======================================

The kit draws one channel length deviation for each device instance, and Magic writes every finger of a drawn device as its own instance, so lo_input and lo_driver were rewritten with every finger as a separate instance, each with the diffusion areas of a shared finger. In the schematic such a finger carries about 25% more gate capacitance than the same finger inside one multi-finger instance (20.9 against 16.7 fF for eight 3 um NMOS fingers at slow_cold), and about 33% more than the extracted device before its wiring (15.7 fF), so the fingered schematic is slower than the drawn block.

Input buffer at slow_cold
-------------------------

Written that way, the two-stage input buffer lost the divider at slow_cold. Its self-biased first stage sits at a trip point of about 0.54 V there, where both devices are near threshold (a 24 um NMOS draws 73 uA at 0.55 V), so with the LO swinging its input from 0.28 to 0.79 V its output moved only from 0.25 to 0.81 V, a gain of about 1.1 into the 24/48 um output stage. CK became a sine from 0.09 to 1.06 V, both latches were on together around every crossing, and the divider toggled at the wrong rate.

The buffer now has three inversions a side. A light second stage (8/16 um in 1 um fingers) lets the first stage swing, and a 10/20 um third stage drives the clock. The lo_n side drives CK, so CK stays in phase with lo_p, and a held second stage leaves CK and CKB at vdda while disabled. The cross-coupled pair was removed. Variants that were tried and dropped:

- 24/48, 8/16 and 24/48 um: the second stage could not drive the last stage, and its output swung only from 0.23 to 0.86 V.
- An rppd from each input to vss (100 and 200 kohm) to offset the first stage, so that CK and CKB rest high with no LO: the offset shortened the second stage's high pulse, and the divider stopped at slow_cold.
- Second stages of 12/24 and 6/12 um: the first loads the first stage too much, the second leaves the chain too weak.

Driver skewed toward the rising edge
------------------------------------

A driver whose every stage leaned toward the device that starts the gate's rising edge (8/6, 4.5/12, 18/13.5 and 24/48 um) widened the gate pulses to 46% of the LO period at tt and 57% at slow_cold, with 98 and 149 ps of overlap. The stages are now balanced, and the pulse width comes from the divider and the gate bias.

Slow_cold at 1.04 V
-------------------

At slow_cold with vdda at 1.04 V the chain is not one-hot at 4.34 GHz (a divider output rises three times in a period). At 4.22 GHz it is one-hot with no dead time and 77.9 ps of overlap, but a gate's mean sits 3.92 mV from vg and the testbench stops. The divider's winning output reaches only about 0.83 V within a clock half period, and the losing output of the active latch, held by its regenerative device against its own pull-up, sits at about 0.5 V. A first driver stage of 8/8 um in 0.5 um fingers then pulled its output down only to 0.26 V in the pulse, and the second stage never switched. Each change that made the first stage pass the pulse stopped the divider instead:

- first stages of 12 x 0.75/8 x 0.5 um and 16 x 0.5/8 x 0.5 um: the divider toggled irregularly;
- regenerative devices of 16 um instead of 8: the divider divided by about five at 1.04 V and toggled irregularly at 1.08 V;
- pull-ups of 18 um instead of 14: the divider toggled irregularly.

With the three-stage input buffer, CK and CKB lean low at 1.04 V (both low for 17% of the period), because the first stage's swing is small there and the second stage trips above it. A second stage with a stronger NMOS (12 or 16 fingers of 1 um against 8) turned this around and left CK and CKB high for most of the period, and the divider stopped. The 1.04 V case stays open in the pending list.

Gate bias at the start of the I/Q testbench
-------------------------------------------

With the rebuilt chain the gates are on for 30 to 40% of the LO period instead of about 25%. The testbench's first run set the gates' coupling charge for a mean drive of 24%, and after two short runs a gate's mean still sat 2 to 10 mV from vg at slow_cold. The first run now assumes 35%, and a third short run of 13 LO periods was added. At slow_cold the gap then read 0.08 mV.

Carrying the gate bias from run to run, instead of starting each short run at the operating point's vg, left a gap of 2.05 mV at slow_cold on the same chain and was not kept.

Divider with more fingers
-------------------------

The divider drawn with the same widths in more fingers (pull-ups 8, sense and regenerative devices 4 each, against 4, 2 and 2) read a sigma of 0.60 deg over the same eight seeds at tt, its own part falling from 0.36 to 0.14 deg. At slow_cold, however, the mean of every driver output moved by about 0.08 V with a period of about 5 ns, the gate pulses widened to 42% of the LO period (98 ps of overlap) and a gate's mean sat 5 mV from vg, so the testbench stopped. The cause was not found, and the divider keeps its 4, 2 and 2 fingers.
