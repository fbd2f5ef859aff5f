Operating point of the noise bench
==================================

The noise bench holds one phase of a switch quad on, with both TIAs behind it, and takes the device noise from ``.noise`` at that operating point. Nothing checked that point. On the whole bench Newton iteration from the default start fails at every corner, and the solution came from gmin stepping or, where that failed too, from a transient operating point that can leave the op-amps in their second state with the inputs high. The TIA outputs were never compared with vcm_bb, and a Q TIA resistor reported voltages beyond its model range during the search.

The TIA nodes are now given a nodeset near the baseband common mode, and each op-amp's first-stage outputs and load gates a nodeset near the drivers' gate level, so the search starts in the normal state. Dynamic gmin stepping still completes the search at every corner, because the sub-circuits left off by the enables (the lo_core behind its supply switch, the idle bias outputs) have no good start of their own. The bench fails when the log shows that gmin or source stepping failed or that a transient operating point was used, and when any of the four TIA outputs is more than 10 mV from vcm_bb at the operating point of either ``.noise`` run. At the schematic corners run so far the outputs sit within 3 mV of vcm_bb (3.0 mV at slow_hot).

The same fault made I+ and I- held on disagree by 0.12 dB at slow_cold. Rerun on the earlier bench and circuits, the AC run that gives the transimpedance with I+ held on and the ``.noise`` run of I+ both started from a transient operating point after gmin and source stepping had failed, while the I- runs converged. The I+ transimpedance read 2666 ohm against 2814 ohm for I-, and the noise figures 6.56 and 6.44 dB. With the nodesets both phases converge at every corner run so far, and the two figures agree within 1e-8 dB.
