Supply ramp case of the bias start-up testbench
===============================================

The bias_startup testbench timed its ramp case from the end of the 10 us supply ramp, against 95% of the current at the end. The TIA current follows the rising supply and passes that level before the ramp ends, so ``settle_ramp_ns`` read -367 to -588 ns at the five corners and the row took the enable case alone. vcm_bb was loaded with 50 fF, where it drives the cm reference gates of the four TIA op-amps, and the gate bias output of the bias block was left open.

The ramp case now counts from the instant the ramp reaches the lowest supply, 1.08 V (9.0 us at tt, 8.18 us at fast_hot, the end of the ramp at the 1.08 V corners). Its level is 95% of the current that the bias gives with the supply held at 1.08 V, from a DC run, because the TIA current still rises by 11% from 1.08 to 1.2 V at tt and by 16% to 1.32 V at fast_hot. Against the end-of-ramp current the figure counts the rest of the ramp instead of the start-up: 529 ns at tt and 1230 ns at fast_hot, over the 1000 ns limit, with the bias running since long before. The testbench prints that count as ``ramp_to_final_ns``. A bias that is up before the supply reaches 1.08 V reads 0, and ``ramp_lead_ns`` gives how long before. The testbench fails when the held supply leaves the bias off, and when a current or vcm_bb never rises through its level, instead of reusing a stale crossing.

vcm_bb now carries the eight cm reference devices of the op-amps (32/0.4 um each), with source, drain and bulk at vdda: 1.26 pF at tt, against 0.84 pF for the same devices saturated as in the op-amps. The gate bias output drives ``gate_bias`` with its vg pin on 0.45 V through 1 kohm.

With these loads (schematic, no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_enable_ns
     - settle_ramp_ns
     - ramp_lead_ns
     - ramp_to_final_ns
     - settle_vcm_enable_ns
     - TIA current at 1.08 V / at the corner supply, uA
   * - tt
     - 25.4
     - 0
     - 403
     - 529
     - 309
     - 17.85 / 20.04
   * - slow_cold
     - 32.7
     - 0
     - 367
     - -367
     - 318
     - 11.42 / 11.42
   * - slow_hot
     - 41.6
     - 0
     - 445
     - -445
     - 354
     - 17.91 / 17.91
   * - fast_hot
     - 21.8
     - 0
     - 443
     - 1230
     - 290
     - 25.65 / 30.63
   * - fs_cold
     - 25.6
     - 0
     - 402
     - -402
     - 292
     - 14.00 / 14.00

The row's figure ``settle_ns`` is the later of the enable and ramp cases, 21.8 to 41.6 ns. vcm_bb takes 290 to 354 ns to reach 95% after the enable behind its 73 kohm, which the row does not cover.
