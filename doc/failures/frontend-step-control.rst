Frontend step control
=====================

The whole-circuit bench forced a 2 ps step for all 195 ns, which took 9.1 minutes at slow_cold on one thread. Letting the truncation error choose the step with its default tolerance (gear, ``trtol`` 7, step up to 20 or 100 ps) cut the time by a quarter but moved the figures: at slow_cold Gc read 25.56 mS with a 20 ps ceiling and 25.98 mS with a 100 ps ceiling against 26.65 mS with the forced step, and with the 100 ps ceiling the two read-out windows disagreed by 0.17 dB, so the bench failed its own settling check. The LO edges get short steps either way, and the error was made in the long flat parts of the RF tone between them.

The bench now runs trapezoidal integration with ``trtol`` 1, a 100 ps ceiling and the KLU solver, and keeps the record on the 2 ps grid. All runs below are schematic, at slow_cold, on the same netlist and without the supply model.

.. list-table::
   :header-rows: 1

   * - Setting
     - Gc (mS)
     - Power (mW)
     - Time (min)
   * - gear, forced 2 ps
     - 26.645
     - 12.169
     - 9.1
   * - gear, forced 2 ps, KLU
     - 26.645
     - 12.169
     - 8.3
   * - gear, trtol 7, 20 ps ceiling
     - 25.555
     - 12.088
     - 4.9
   * - gear, trtol 1, 100 ps ceiling, KLU
     - 26.623
     - 12.168
     - 7.2
   * - trap, trtol 1, 100 ps ceiling, KLU (kept)
     - 26.645
     - 12.169
     - 6.6

The kept setting agrees with the forced step within 0.001 dB of Gc and 0.01% of power.
