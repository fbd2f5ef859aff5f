Switch gate overlap at the threshold
====================================

The first LO chain held each switch gate above the switch threshold (vcm_bb + 0.45 V) for 37.6% of the period at tt and 43.2% at slow_cold, so an I switch and a Q switch conducted together for 59 to 85 ps at every hand-over. Two causes added up. The divider outputs are already about 32% wide at mid-supply, because an output falls only after the next output has turned its sense device on (see the note on the one-hot count). The driver chains then widened the pulse by another 5 to 9% of the period, because in every stage the edge that starts the pulse was faster than the edge that ends it (the NMOS-heavy first stage from the note on the gate drivers at slow_cold, and the PMOS-heavy second stage).

The driver now narrows the pulse instead. In the first, second and fourth stages the device that ends the pulse is the stronger one (the PMOS in the first stage, the NMOS in the second and fourth). The third stage is near balance, with an NMOS strong enough to pull its output to vss at slow_hot. The default vg is 0.5 V instead of 0.6 V, which moves the threshold higher on the gate swing. A lower vg narrows the pulse more where the gate edges are slow, which follows the divider, whose pulse is also widest at the slow corners.

Several stronger skews failed at the slow corners, where the divider outputs reach only 0.9 to 1.0 V and fall slowly:

- a first stage of 2/0.3 um NMOS and 4/0.13 um PMOS loaded the divider so that its outputs reached 0.88 V at slow_cold, and the first stage widened the pulse from 34% to 52%;
- leading devices of 0.2 to 0.26 um length in the second and third stages (for matching) did not pull their outputs through at slow_cold and slow_hot, and the gates stopped switching;
- a 54/0.2 um PMOS in the last stage gave 28 ps of dead time at slow_hot and 36 ps of overlap at tt.

The bench ``iq_phase`` (schematic, package feed on vdda, no mismatch, 4.28 GHz) now reads at the switch threshold of each corner's own vcm_bb:

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm_bb, V
     - On-time, % of the period
     - Dead time, ps
     - Overlap, ps
   * - tt
     - 0.299
     - 28.7
     - 0
     - 17.5
   * - slow_cold
     - 0.201
     - 28.1 to 28.4
     - 0
     - 17.9
   * - slow_hot
     - 0.318
     - 25.4 to 25.5
     - 0
     - 2.8
   * - fast_hot
     - 0.403
     - 26.1
     - 0
     - 5.3
   * - fs_cold
     - 0.215
     - 33.4 to 33.6
     - 0
     - 40.1

Over the 30 mismatch samples at tt the overlap spreads from 16.5 to 25.4 ps. At slow_cold and 4.34 GHz (``make lo-corners``) the third stage no longer pulls its output below 0.21 V, the driver outputs reach only 0.87 V, and the gates show 21 ps of dead time (on-time 21.5%). A stronger third-stage NMOS (12 um) with a 30 um last-stage NMOS lost the gate pulses at that corner altogether and raised the tt overlap to 27 ps.

With the chain as it is now, fs_cold still misses the hand-over window: its gates overlap by about 40 ps. At fs_cold the slow PMOS makes the ending edges of the first and third stages slow while the fast NMOS speeds the starting edges, so those two stages widen the pulse by about 1% each where they narrow it at tt, and the spread between tt and fs_cold (about 5% of the period) is larger than the window of 20 ps (4.3% of the period). A steadier vcm_bb does not help there; a chain whose narrowing does not depend on the PMOS would.

The narrowing chain was withdrawn. It had no supply margin at slow_cold (see the note on the gate drivers below the corner supply), and in the whole circuit, whose vdda sits a few mV lower behind the package feed, it dropped gate pulses at slow_cold (frontend bench, schematic: 354 ps of dead time, the two read-out windows 0.10 dB apart). The driver is back at the sizes of the first landing, with the damped decoupling on vdda and vg at 0.5 V kept. In the frontend bench at slow_cold, tt and fs_cold (schematic, package feed, vg 0.5 V) that chain gives no dead time and 64, 49 and 71 ps of overlap, so the hand-over window of 20 ps is not met. A chain that narrows the pulse must first get a divider that swings close to the rail at slow_cold.

Fix
---

Once the divider swings to the rail at slow_cold (see the note on the divider wire load), narrowing chains pass the pulse at every corner, but a fixed vg still spreads the on-time over the corners by 4 to 5% of the period, against a window of 4.3% (25% to 25% plus 20 ps). Most of it comes from vcm_bb, which moves from 0.20 V at -40 C to 0.40 V at 85 C. The threshold moves with it while the gate swing, centred on vg, stays put, so the cold corners see wide pulses and the hot corners narrow ones. Chains that narrowed more in the second and fourth stages than in the first and third did not cancel this, because the narrowing grew at slow_hot as much as at the cold corners.

The gate bias now follows vcm_bb. The bias block sends eight times its core current into two equal 5.6 kohm resistors, one to vss and one to the vg pin (``gate_bias``), so the gates sit at vcm_bb plus half of vg. The driver is a mild narrowing chain (1.75/2.5, 3.25/4.75, 6/13.5 and 24/36 um NMOS/PMOS).

The first version used 22 kohm resistors and a default vg of 0.15 V, tuned in the iq_phase testbench. Through 22 kohm the four Cg charge with a time constant of about 90 ns, so the gate bias was still falling from the step that the drivers put on Cg when they start, and the frontend bench's two read-out windows disagreed by 0.08 dB at slow_hot. The iq_phase testbench reads 15 ns after en_lo, long before the bias settles, so the vg it suggested left the settled gates of the whole circuit about 0.1 V low, and slow_hot showed 12 ps of dead time (on-time 22.4%). With 5.6 kohm the bias settles with a time constant of about 30 ns at tt and 35 to 60 ns at slow_cold, and the windows agree within 0.03 dB. The iq_phase testbench read its overlap before the bias had settled until it was given a settled start (see the note on the I/Q testbench's gate bias start). The noise bench now reads its running lo_core from 70 ns on.

The frontend bench (whole circuit, package feed, drawn divider and switch quad extracted) at vg 0.40 V read no dead time and an overlap of 3.6 ps at slow_cold, 5.4 ps at slow_hot, 8.0 ps at fs_cold, 11.4 ps at fast_hot and 12.4 ps at tt, with on-times of 25.4 to 27.6% of the period, and 29.5 mW at tt. The default vg is 0.45 V, and the clean-clone CI run on commit 447df79 read 6.9 ps at slow_cold, 8.7 ps at slow_hot, 10.6 ps at fs_cold, 12.8 ps at fast_hot and 14.3 ps at tt there, with no dead time. With the frontend bench's present step control (see the note on the frontend step control), the run on commit 1c970de read 7.9 ps at slow_cold, 8.6 ps at slow_hot, 10.5 ps at fs_cold, 12.9 ps at fast_hot and 14.2 ps at tt, again with no dead time; at slow_cold that step control reads 1.0 ps more than a forced 2 ps step.
