Design review
=============

The plan was reviewed twice before design. Each row below is a failing case that a reviewer showed, its severity, what was done about it, and the test or run that covers it. A case whose cover is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Scaling every switch-plus-TIA noise source by the 25% duty read the TIA share of the noise factor four times too low, and a held-on switch that sees only Cc gives the op-amp a noise gain near 1 instead of about 8.
     - high
     - Only the LNTA carrier noise goes through the mixer's (sqrt(2)/pi)^2 per sideband, both sidebands counted. Switch channel noise is weighted by the time a switch pair connects the TIA (two phases of 25%). Feedback resistor, op-amp and CMFB noise are not weighted. The held-on switch's RF side is ended in the baseband impedance of the switched RF network, computed at each corner from the LNTA output impedance at the odd LO harmonics and the switch resistance.
     - ``tests/test_noise.py`` (feedback resistors alone return 8kT R_F, a noiseless LNTA returns the TIA noise unchanged) and bench ``noise`` at every corner (baseband impedance 318 to 537 ohm differential, 423 ohm at tt). The whole-circuit injection that checks that impedance within 20% is not built yet (pending).
   * - R2
     - With one bias return for all eight gates, a ``.noise`` operating point has every switch off, or every switch on and the TIA inputs shorted.
     - high
     - ``switch_quad`` has one rppd return for each phase. The noise bench drives the on phase's return to the transient high gate level (vg plus 0.75 k vdda, k from the coupling at the LO) and the others to the low level.
     - Bench ``noise`` prints ``gate_op_gap_mv`` (operating point against the high level of the bench's own lo_core transient, 0 at every corner) and ``nf_phase_gap_db`` (I+ on against I- on). The two phases agree within 0.1 dB at four corners and differ by 0.12 dB at slow_cold, not explained yet (pending).
   * - R3
     - Current sources switched off at their gates leak tens of uA at fast_hot, and an LO chain with no off state keeps switching while powered down.
     - high
     - Every branch is cut in series. ``lo_core`` sits behind a PMOS supply switch, with CK and CKB held at vdda and the divider outputs held low while ``en_lo`` is low.
     - Bench ``power_down`` at fast_hot with the LO driven prints the total (2.2 uA) and each block's current. The list of single devices above 10 nA and the en_lo release run at slow_cold and fs_cold are not built yet (pending).
   * - R4
     - The TIA op-amps can hold each other with their outputs high and the PMOS input pairs off.
     - high
     - TIA outputs are held at vss while ``en_tia`` is low, and a bleed current in the first stage lets the output drivers pull the outputs down even with the input pair off.
     - Bench ``tia_startup`` (outputs held low, preset to mid-supply and to vdda, bias and vcm_bb from the bias block), which also fails when an operating point nodeset to vdda does not return to the normal point.
   * - R5
     - The I/Q phase budget left 0.2 degrees of margin, less than the error of a 30-sample estimate and less than the growth at slow edges.
     - high
     - Random part held to 0.9 degrees at tt, with pull-ups, first driver stages and lo_input sized for the slow corners.
     - Bench ``iq_phase`` on 30 fixed seeds, which still misses (3 sigma of 4.7 degrees, pending). The 200-sample run at tt, slow_cold and fs_cold is not built yet (pending).
   * - R6
     - Figures read during start-up came out about 0.7 dB low.
     - medium
     - The frontend bench starts from an operating point with bias, TIAs and LNTA on and lo_core off, raises ``en_lo`` at 3 ns, and reads two windows from 155 ns that must agree within 0.1 dB and 1%.
     - Bench ``frontend``: the run fails when the windows disagree.
   * - R7
     - Gc could be read per pin, and a single channel moves with the RF-to-LO phase.
     - medium
     - Gc is the magnitude of the complex I and Q differential input current over the RF pin amplitude, in every bench.
     - ``tests/test_baseband.py`` (0, 37 and 90 degrees, half currents, p and n swapped, swapped I and Q with an offset tone, missing channel).
   * - R8
     - The gain budget left out the coil loss.
     - medium
     - Pin Gm is taken from the match with the coil loss included.
     - ``make lnta`` (part of ``make check``) prints the LNTA bench's ``gm_ms`` at each corner: 73.9 mS at tt, 59.9 to 83.2 mS over the corners.
   * - R9
     - An AC-coupled gate swings k vdda, and with vg of 0.3 V every switch was off at each hand-over at slow corners.
     - medium
     - vg is 0.6 V at every corner.
     - Bench ``frontend`` prints ``dead_time_ps`` and ``overlap_ps`` at each corner.
   * - R10
     - The CI time counted samples and planted faults once.
     - medium
     - Runs are counted as benches times corners times samples, and each planted fault will be aimed at a bench under 2 minutes.
     - ``.ci/run`` prints the CPU time of each bench.
   * - R11
     - With no LO the divider state was undefined and ``ready`` still rose.
     - low
     - The cross-coupled pair in ``lo_input`` splits CK and CKB to the rails with no LO. ``ready`` is a timer and will be documented so.
     - The recorded run with the LO source off at all five corners is not built yet (pending). At tt alone CK and CKB stop 75 and 100 mV short of the rails and nothing toggles.
   * - P1
     - No corner had slow NMOS with fast PMOS, where the divider's clocked pull-ups are strong against its sense pairs, and nothing ran at the 4.34 GHz band edge.
     - high
     - The divider is checked at sf (1.08 V, -40 and 85 C) and fs_cold at 4.22 and 4.34 GHz.
     - ``make lo-corners``, recorded in ``runs/lo_corners.txt``: no one-hot error at any of its nine corners and frequencies.
   * - P2
     - No load was given for the baseband outputs, so the stability rows could pass with almost none.
     - high
     - Each baseband output is specified for 0.1 to 5 pF to vss and a differential resistance of at least 20 kohm, and benches use the heavy end, stability both ends.
     - Bench ``stability`` at both load ends, with bias and vcm_bb from the bias block, and the frontend, noise and tia_startup benches at the heavy end.
