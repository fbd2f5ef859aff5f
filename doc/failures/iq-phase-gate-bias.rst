Gate bias start of the I/Q testbench
====================================

The iq_phase testbench started lo_core from en_lo and read the switch gates from 20.5 to 28 ns. For 5 to 8 ns after the release ck and ckb are both low, the divider's pull-ups hold every output high, and all four gates pulse up together. Through the 3.3 kohm returns they pump the gate bias node to about 1.0 V, from where it recovers through the 5.6 kohm pair of ``gate_bias`` with a time constant of 35 to 60 ns at slow_cold, not the 25 ns the circuit comment gave. In the read window of sample 1 at slow_cold the gate bias was still 10 mV above its operating point (437 against 427 mV), vcm_bb 3 mV high, and the four gates' own means 1 to 4 mV apart. The spread between the gates moves the I/Q error most, by about 0.08 degree per mV. It decays through Rb and Cg in about 6.6 ns, but only from about 12 ns on, when the gates start to run.

Read after 150 ns from the same start (schematic with the divider and switch quad extracted, slow_cold, mismatch samples 1 and 2), the overlap fell from 8.90 to 7.88 ps and from 17.19 to 14.07 ps, and the error moved from +0.78 to +1.05 and from -1.55 to -1.45 degree. The dead time that the 200-sample record shows at slow_cold is therefore real, and the recorded overlap was 1 to 3 ps high.

Two starts did not work:

- initial conditions on the gate bias node and the gates at the operating point, because the pulses of the release come after them and undo them;
- the divider started one-hot from the operating point, with each gate's coupling charge set for its phase's mean drive. The divider then runs its I latch alone for about 2 ns before it locks, and the gates' own means, kicked by tens of mV, still held the error 0.39 degree low at 28 ns and 0.04 degree low at 44 ns.

The testbench now runs the chain three times from the operating point with en_lo high. The first run starts the divider one-hot with q+ high and stops after 34 lo periods, at a rising zero crossing of the lo. The second run starts from the levels at that stop (ck, ckb, the divider outputs, every driver stage, the input stage's inputs and outputs, its switched supply, the lo pins, and the supply at its mean, so that the feed inductor starts with the mean current), with each gate moved so that its mean over the last two lo periods, carried on to the stop, sits at the operating point's gate bias. It stops after 13 more periods and hands over the same way, and the third run reads the last 16 periods of 10 ns. A single hand-over after 60 periods left 0.04 degree, because the drive means move by 1 to 2 mV once the gate offsets are gone; the second hand-over takes that up. No source is added to the circuit. The post script fails the testbench when a gate's mean over the window sits more than 1 mV from vg or vg moves by more than 0.5 mV between its halves (``gate_bias_gap_mv``, ``gate_bias_drift_mv``); the old start read 7.2 and 10.8 mV of gap on samples 1 and 2.

Against the read after 150 ns (slow_cold, schematic with the divider and switch quad extracted):

.. list-table::
   :header-rows: 1

   * - Sample
     - error_deg, testbench / 150 ns
     - overlap_ps, testbench / 150 ns
     - dead_time_ps, testbench / 150 ns
   * - 1
     - +1.040 / +1.047
     - 7.92 / 7.88
     - 0 / 0
   * - 2
     - -1.452 / -1.450
     - 14.04 / 14.07
     - 0 / 0

At the five corners without mismatch (schematic with the divider and switch quad extracted, 4.28 GHz), every run is one-hot:

.. list-table::
   :header-rows: 1

   * - Corner
     - error_deg
     - overlap_ps
     - dead_time_ps
     - gate_bias_gap_mv
   * - tt
     - -0.058
     - 14.38
     - 0
     - 0.11
   * - slow_cold
     - -0.078
     - 7.47
     - 0
     - 0.15
   * - slow_hot
     - -0.033
     - 9.03
     - 0
     - 0.20
   * - fast_hot
     - +0.015
     - 12.97
     - 0
     - 0.10
   * - fs_cold
     - -0.065
     - 10.77
     - 0
     - 0.07

Over the 200 samples at slow_cold (``make iq-phase-200``) the error reads 3 sigma -5.05 to +5.23 degree with a sigma of 1.71 degree, against -6.40 to +6.12 and 2.09 degree from the old start, which read the gates while their own offsets from the release still decayed. Every sample is one-hot. 104 of the 200 samples show gate dead time, up to 19.1 ps, against 90 before. At the hand-over with the least overlap of each sample, the overlap is -0.9 ps on average with a sigma of 5.2 ps (negative is dead time), and the largest overlap of each sample averages 13.6 ps with a sigma of 4.4 ps. A sample at tt takes 56 s of CPU time, against 90 s for the old start on the same machine.
