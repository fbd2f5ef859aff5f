I/Q phase variance by stage
===========================

The I/Q phase error is judged at the rising edges of the four switch gates, at the mid-level of the gate swing. Each gate edge is launched by a CK or CKB falling edge in lo_input, passes the divider (I+ and I- from the latch clocked by CK, Q+ and Q- from the one clocked by CKB) and four inverter stages of lo_driver, and reaches the gate through Cg. A random delay anywhere on that path moves one phase, so the error's variance is the sum of what each stage adds, together with the covariances between stages that share a cause.

Split method
------------

The ``iq_phase`` bench records CK, CKB, the divider outputs, every driver stage (s1, s2, s3 and the output) and the gates. For each gate edge of the last 16 LO periods, ``nonquad.stages`` finds the edge that launched it at every tap before it: the latest edge of the right direction (falling at CK, CKB, s1 and s3, rising elsewhere) within half a period, each at its own tap's mid-level (vdd/2, and the gate swing's mid-level at the gate). The I/Q error is then written as a sum:

- lo_input: the I/Q error of the CK and CKB falling edges themselves, in the formula that the row uses for the gates (Q phase less I phase less 90 degrees, each phase the mean of its plus and minus edges);
- each later stage (divider, driver stages 1 to 4, gate coupling): the same formula applied to that stage's own delays.

The terms add up to the error at the gates exactly, and the bench fails if they do not. Over the 30 fixed seeds of the row, each stage's part of the variance is cov(stage, total) / var(total), so the parts add up to 100%. A negative part means that the stage cancels some of the others. The gate coupling does this, because a driver output that falls late also crosses the higher gate mid-level later by a smaller amount.

``python -m nonquad.stages FOLDER`` prints the table from the run folders of a ``signoff sim ... iq_phase --corner tt`` run with samples. The split is a measurement, with known-answer tests in ``tests/test_stages.py``.

Results
-------

All figures below are from the schematic, bench ``iq_phase`` at tt with the package feed on vdda, 30 fixed-seed samples.

The first LO chain (driver stages 1.5/2, 2/6, 5/15 and 12/36 um NMOS/PMOS at 0.13 um, vg 0.6 V, no decoupling on vdda):

.. list-table::
   :header-rows: 1

   * - Stage
     - Mean, deg
     - Sigma, deg
     - Part of variance
   * - lo_input
     - +0.316
     - 0.864
     - 22.5%
   * - divider
     - -0.109
     - 0.388
     - 9.0%
   * - driver stage 1
     - -0.133
     - 0.551
     - 22.5%
   * - driver stage 2
     - +0.103
     - 0.548
     - 24.3%
   * - driver stage 3
     - +0.010
     - 0.558
     - 21.9%
   * - driver stage 4
     - -0.118
     - 0.426
     - 10.8%
   * - gate coupling
     - -0.063
     - 0.314
     - -11.0%
   * - total
     - +0.005
     - 1.724
     - 3 sigma -5.17 to +5.18 deg

The chain as it is now (driver stages 1.5/2.5, 4/6, 8/15 and 26/36 um NMOS/PMOS, the first NMOS 0.2 um long and the rest 0.13 um, vg 0.5 V, damped decoupling on vdda):

.. list-table::
   :header-rows: 1

   * - Stage
     - Mean, deg
     - Sigma, deg
     - Part of variance
   * - lo_input
     - +0.008
     - 0.876
     - 22.5%
   * - divider
     - +0.098
     - 0.373
     - 7.8%
   * - driver stage 1
     - -0.080
     - 0.531
     - 23.9%
   * - driver stage 2
     - -0.019
     - 0.683
     - 31.0%
   * - driver stage 3
     - -0.064
     - 0.323
     - 14.2%
   * - driver stage 4
     - +0.031
     - 0.386
     - 10.7%
   * - gate coupling
     - -0.069
     - 0.217
     - -10.0%
   * - total
     - -0.094
     - 1.427
     - 3 sigma -4.37 to +4.19 deg

The sigma fell from 1.72 to 1.43 degrees, mostly in the third driver stage and the gate coupling, whose edges are now faster. It is still more than four times what 3 sigma within 1 degree allows, and the row (within 1.5 degrees on the extracted core) is not met. lo_input and the second driver stage now hold half of the variance.

Single-device runs at tt with one channel length raised by its 2 nm sigma put most of the driver and divider variance in the short PMOS devices that start an edge. The note on the I/Q phase spread from the channel length spread lists them, and the longer devices that were tried and why they were not kept.

That narrowing chain was withdrawn because it lost the gate pulses at slow_cold in the whole circuit (see the note on the gate drivers below the corner supply), so the driver is again the first chain of the first table, with the damped decoupling on vdda and vg at 0.5 V.

The present chain, after the divider and drivers moved to vdda (divider pull-up 14 um, sense 10 um, regenerative 8 um, input buffer twice as wide, driver stages 1.75/2.5, 3.25/4.75, 6/13.5 and 24/36 um NMOS/PMOS at 0.13 um, gates biased at vcm_bb plus half of vg, vg 0.45 V), from the clean-clone CI run on commit 447df79 with the divider and switch quad extracted:

.. list-table::
   :header-rows: 1

   * - Stage
     - Mean, deg
     - Sigma, deg
     - Part of variance
   * - lo_input
     - +0.093
     - 0.708
     - 11.5%
   * - divider
     - -0.084
     - 0.206
     - 3.7%
   * - driver stage 1
     - +0.064
     - 0.399
     - 7.3%
   * - driver stage 2
     - -0.112
     - 0.598
     - 45.9%
   * - driver stage 3
     - -0.058
     - 0.390
     - 25.2%
   * - driver stage 4
     - +0.098
     - 0.435
     - 15.5%
   * - gate coupling
     - +0.024
     - 0.230
     - -9.2%
   * - total
     - +0.025
     - 0.945
     - 3 sigma -2.81 to +2.86 deg

This is the third recorded attempt at the row. The sigma fell from 1.43 to 0.95 degrees. lo_input fell from 0.88 to 0.71 degrees and the divider from 0.37 to 0.21 with their wider devices, and the first driver stage from 0.53 to 0.40. The second driver stage, whose 3.25 um NMOS ends the pulse that the stage narrows, now holds almost half of the variance.

Meeting 1.5 degrees at 3 sigma needs a sigma of 0.5 degree, so the variance must fall by a factor of about 3.6, and more for a 30-sample run to pass with some margin. The random error comes from the length and threshold spread of the short devices that start and end each edge, so each stage's part falls only as the square root of its gate area, and the driver stages and lo_input would need three to five times their gate area. Each such step loads the stage before it and slows the edges at slow_cold, where the overlap window and the divider's one-hot margin were the limits of this attempt. That trade has not been simulated, and the row stays open with its best figure.

Two hundred samples
-------------------

``make iq-phase-200`` ran the same bench at tt on 200 fixed seeds (``runs/iq_phase_200_tt.txt``), with the divider and switch quad extracted and the bench holding trapezoidal steps at 2 ps (the note on the frontend step control compares that step with the earlier gear at 1 ps; on seed 1 at tt they agree within 0.0001 degree). Every sample printed a figure and stayed one-hot with no dead time. The gate overlap at the threshold read 20.6 ps on average with a sigma of 1.6 ps (16.8 to 25.6 ps), against 18.7 ps without mismatch in the same bench, which reads before the gate bias has settled and whose TIA inputs are a load model; the whole circuit reads 14.2 ps at tt without mismatch.

.. list-table::
   :header-rows: 1

   * - Stage
     - Mean, deg
     - Sigma, deg
     - Part of variance
   * - lo_input
     - -0.042
     - 0.769
     - 20.2%
   * - divider
     - -0.101
     - 0.229
     - 3.3%
   * - driver stage 1
     - -0.046
     - 0.464
     - 15.6%
   * - driver stage 2
     - +0.111
     - 0.615
     - 29.8%
   * - driver stage 3
     - +0.072
     - 0.444
     - 23.0%
   * - driver stage 4
     - +0.078
     - 0.533
     - 19.0%
   * - gate coupling
     - +0.046
     - 0.275
     - -10.9%
   * - total
     - +0.118
     - 1.445
     - 3 sigma -4.22 to +4.45 deg

The first 30 seeds are the row's own and read the table above again (sigma 0.945). The following blocks of seeds, five of 30 and a last one of 20, read sigmas of 1.14 to 1.62 degrees. For a normal population of sigma 1.445, a 30-sample sigma of 0.945 or less has a chance of about 0.3%; the 200 values pass a normality test (Shapiro-Wilk p = 0.57) and the largest lie at -4.49 and +4.35 degrees, so no single outlier carries the difference. Nothing ties a seed's draws to the same devices in netlists whose device lists differ, so the earlier chains' 30-seed figures are best read as independent draws, each with about 25% uncertainty on its sigma.

The third attempt therefore did not narrow the spread as its 30-sample figure showed: at 200 samples its sigma is about that of the first chain at 30. Meeting 1.5 degrees at 3 sigma needs a sigma of 0.5 degree, about eight times less variance than measured, spread over five stages of which none holds more than 30%. With each stage's part falling as the square root of its gate area, that is roughly eight times the gate area of every stage from lo_input to the last driver, which would load the divider and slow the slow_cold edges well past the overlap window and the divider's one-hot margin. A calibrated or trimmed phase, which the row excludes (untrimmed), or a different LO architecture would be needed; the row stays open with its best figure.

The same run at slow_cold and fs_cold (``runs/iq_phase_200_slow_cold.txt``, ``runs/iq_phase_200_fs_cold.txt``) read a sigma of 2.09 degrees (3 sigma -6.40 to +6.12) and 1.52 degrees (-4.47 to +4.62), every seed one-hot. At fs_cold the split is like tt's, with the second driver stage largest (39%). At slow_cold the fourth driver stage reads 59% and the gate coupling -75%, because in 90 of the 200 seeds some hand-over has dead time (up to 19 ps) and the gate edges there are slow and wide apart; the note's stage shares are least telling at that corner.


Settled gate bias
-----------------

The ``iq_phase`` bench used to read the gates before their bias had settled (case S3 of the design review). It now starts the gate bias settled, and the same 30 seeds of the row at tt read 3 sigma -2.84 to +2.80 degrees in the clean-clone CI run on commit d8b31b0, against -2.81 to +2.86 before. At slow_cold the 200-seed run was repeated with the settled start (``runs/iq_phase_200_slow_cold.txt``): sigma 1.71 degrees, 3 sigma -5.05 to +5.23 degrees, every seed one-hot, and 104 of the 200 seeds with gate dead time at some hand-over, up to 19.1 ps. At each seed's tightest hand-over the overlap averages -0.9 ps with a sigma of 5.2 ps. The tt and fs_cold records above were taken with the old start and have not been repeated.

Case S1 of the design review traces most of the spread to the one length deviation that the kit draws for each device instance, whatever its width or finger count, in the weak devices that decide the gates' rising edges. Gate area does not reduce that term, which is why the estimate above of eight times the gate area on every stage is not the way forward; the LO chain is to be rebuilt with its edges decided by strong devices and its fingers written as separate instances.


Fourth attempt: the rebuilt and drawn LO chain
----------------------------------------------

The fourth attempt rebuilt lo_input and lo_driver and drew both, so that the row is judged on the whole LO chain extracted (the note on the LO chain written one instance a finger gives the designs that failed on the way):

- every device that times an edge is written with its fingers as separate instances, as the extraction writes them, so the kit's per-instance length deviation is averaged over 5 to 16 fingers;
- the driver stages are balanced (NMOS and PMOS within 1 to 1.5 of each other), with no skewed stage between the divider and the gates, and the first stage, whose threshold times the edge on the divider's slow rise, is 8 fingers of 1 um for each device instead of 1.75 and 2.5 um in one instance;
- lo_input has three inversions a side, a self-biased first stage, a light second stage that times the edge, and an output stage on vdda.

Eight fixed seeds at tt on the whole chain extracted (``signoff sim signoff/core.toml iq_phase --corner tt --samples 8``) split as follows:

.. list-table::
   :header-rows: 1

   * - Stage
     - Sigma, deg
   * - lo_input
     - 0.496
   * - divider
     - 0.355
   * - driver stage 1
     - 0.243
   * - driver stage 2
     - 0.104
   * - driver stage 3
     - 0.172
   * - driver stage 4
     - 0.235
   * - gate coupling
     - 0.127
   * - total
     - 0.808

The driver stages that held most of the spread before (0.60 and 0.44 degrees for the second and third stages over 200 seeds) now read 0.10 to 0.24 degrees each. The same driver with the committed two-stage input buffer in one instance a device read a total sigma of 0.44 degrees on the same eight seeds, with lo_input at 0.61, so eight seeds are a rough guide only and the row's 30 seeds decide. The spread is now shared by every stage, lo_input and the divider holding the most, and a sigma of 0.5 degrees needs about 1.9 times less variance than the 30 seeds below show. The next levers are the second stage of lo_input, whose threshold against the first stage's self-bias sets the CK and CKB edges, and the divider, whose pull-ups and sense devices are four and two fingers.

The row's own 30 seeds, in the clean-clone CI run on commit 72c1489 with the whole LO chain extracted, split as follows:

.. list-table::
   :header-rows: 1

   * - Stage
     - Mean, deg
     - Sigma, deg
   * - lo_input
     - +0.071
     - 0.437
   * - divider
     - -0.123
     - 0.303
   * - driver stage 1
     - -0.015
     - 0.207
   * - driver stage 2
     - -0.037
     - 0.185
   * - driver stage 3
     - +0.008
     - 0.208
   * - driver stage 4
     - -0.038
     - 0.156
   * - gate coupling
     - -0.041
     - 0.134
   * - total
     - -0.176
     - 0.694, 3 sigma -2.26 to +1.91 deg

Every seed was one-hot with no dead time, and the overlap at the threshold read 35.3 to 38.1 ps. The row is missed for the fourth time, now by a factor of about 1.4 in sigma, where the third attempt's 30 seeds read 0.945 degrees and its 200 seeds 1.445.

The 200-seed records were not repeated on this chain. A sample now takes about five minutes of CPU, so a corner of 200 seeds costs about 17 CPU hours, and the records in ``runs/`` remain those of the third attempt.
