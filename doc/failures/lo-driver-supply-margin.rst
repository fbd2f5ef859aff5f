Gate drivers below the corner supply at slow_cold
=================================================

The driver chains that narrow the divider pulse toward the 25% hand-over (see the note on the switch gate overlap) have no supply margin at slow_cold. The iq_phase bench passes at 1.08 V, shows dead time at 1.07 V and loses gate pulses at 1.06 V, and the whole-circuit bench, whose vdda sits about 5 mV lower at the macro, drops gate pulses at the corner supply itself. The target is one-hot gates with no dead time down to 1.04 V at 4.28 and 4.34 GHz, with at most 20 ps of overlap at 1.08 V at every corner.

The chain has not been changed, because none of the variants below met the target. Every figure is from the schematic, in the iq_phase bench at slow_cold without mismatch at 4.28 GHz, with the driver variant in a scratch copy of the sign-off configuration. Two dividers were used: the one of the first landing, whose outputs reach 0.94 V at 1.08 V and 0.82 V at 1.06 V, and a resized one with stronger pull-ups and lo_input stages, whose outputs reach 1.08 V at 1.08 V and 0.98 V at 1.06 V.

Pulse collapse in the chain
---------------------------

Each stage narrows the pulse with a weak device that starts the edge and a strong one that ends it. At slow_cold the edges of every stage already take most of the 140 ps pulse, so a small loss of drive makes the starting edge too slow to finish before the ending edge arrives. The narrowing then grows from stage to stage, and near the limit the chain amplifies any difference between the I and Q pulses (CK and CKB were 52% and 53% high at 1.06 V).

With the resized divider the present chain narrows the pulse from 33% to 25% at 1.08 V (5.1 ps overlap, no dead time). At 1.06 V the third stage pulls its output only to 0.29 V and the driver outputs reach 0.43 V, so no gate switches. Stronger leading devices in the second to fourth stages (4/8, 14/15 and 26/52 um NMOS/PMOS) carried the pulse further, but the four chains then interacted from period to period through the driver supply, and the Q gate pulses fell to 9% of the period while the I pulses kept 28%. With 10.8 pF of decoupling on the driver supply inside the block every period repeated, and with a 22/56 um last stage every gate pulse passed at 1.06 V. The gates were then on for 24.5% of the period, and the hand-overs alternated between 9.9 ps of dead time and 19.5 ps of overlap because of the CK duty cycle. The same chain lost the pulses in the third stage again with a later resizing of the divider (outputs 0.93 to 0.97 V at 1.06 V), and widened them to 41% (79 ps of overlap) with the first divider at 1.08 V. At 1.04 V the divider outputs no longer repeated from one period to the next, with the present chain on the resized divider and with this chain on the first one.

With the first divider and the present chain the gates at 1.08 V are on for 28.1 to 28.4% of the period at 4.28 GHz (17.9 ps of overlap) but for only 21.2 to 21.6% at 4.34 GHz (21.4 ps of dead time), so the chain is already at the edge of collapse at the corner supply.

First stage against the divider
-------------------------------

With the first divider the first stage (1.5/0.2 um NMOS) is the limit. At 1.06 V the divider output rises only to 0.82 V and the stage pulls its output only to 0.19 V within the pulse. Every first stage strong enough to pass that pulse made the divider itself fail at 1.06 V (the later stages as noted):

.. list-table::
   :header-rows: 1

   * - First stage NMOS/PMOS, um
     - Result at 1.06 V
   * - 2.5/0.2 and 2/0.13, later stages 3/6, 10/15 and 26/44, 10.8 pF
     - divider outputs differ from period to period, gates lost
   * - 3.5/0.2 and 2/0.13, later stages 3/6, 10/15 and 26/44, 10.8 pF
     - divider not one-hot (16 of 16 periods)
   * - 2.3/0.13 and 2.5/0.13 (the gate area of 1.5/0.2), 10.8 pF
     - divider outputs differ from period to period, gates lost
   * - 2.3/0.13 and 2.5/0.13, 21.6 pF
     - divider periodic again, gate pulses lost in the fourth stage
   * - 1.0/0.2 and 1.7/0.13, no decoupling (lighter on the divider)
     - divider periodic, first stage output reaches only 0.28 V (resized divider, 1.04 V)

The capacitance in the first column is decoupling added on the driver supply inside the block. That more of it kept the divider periodic suggests that the driver disturbs the divider through the shared package feed and not only through its gate load. An NMOS-strong first stage also widens the pulse where the divider output falls slowly: the 2.3/0.13 um stage turned the 34% divider pulse into 45% at 1.08 V (83 ps of overlap). The present stage sizes with 10.8 or 21.6 pF of decoupling lost the gate pulses at 1.07 V, where the chain without it still switches with 20.8 ps of dead time.

Conclusion
----------

A driver that tolerates a slow pulse of 0.82 V disturbs or widens the present divider, and a driver that narrows the pulse to 25% at 1.08 V runs out of edge speed 20 to 40 mV lower. The margin has to come first from the divider, whose outputs must swing close to the rail and fall quickly at slow_cold, 1.04 V. The chain should then be re-sized against that divider, with its decoupling inside the block. Moving the narrowing from the fourth stage to the second alone (a 5/6 um second stage with a 22/40 or 22/44 um last stage) did not help: with the first divider at 1.08 V and 4.34 GHz the third stage lost the pulses and no period repeated.

Withdrawn
---------

Because none of the narrowing chains kept the whole circuit working at slow_cold, the driver is back at the sizes of the first landing (NMOS-heavy 1.5/2 um first stage, 2/6, 5/15 and 12/36 um). In the iq_phase bench at slow_cold with vg 0.5 V that chain passes at 1.08 V (60 ps of overlap) and 1.06 V (20 ps) and stops at 1.04 V. In the frontend bench at slow_cold it gives Gc of 26.5 mS with no dead time (schematic, package feed).

Supply margin after the divider moved to vdda
---------------------------------------------

With the divider and drivers on vdda directly (see the note on the divider wire load) the divider outputs reach 1.09 V at slow_cold and 1.08 V, and the present mild narrowing chain passes the pulse at every corner with the drawn divider. At 1.04 V the divider itself stops being one-hot at slow_cold, so the chain's own margin below the corner supply is not the limit any more. The supply range of the specification is 1.08 to 1.32 V at the pins, and the whole-circuit bench includes the package feed, so the frontend bench at slow_cold is the case that counts.
