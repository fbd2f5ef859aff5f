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

On the present design
---------------------

With the supply feed, the decoupling and the gate bias in place, the kept setting took 18 minutes at tt, and the clean-clone CI run took 21 minutes a corner for this bench. The runs below are the frontend deck as ``signoff sim`` writes it at slow_cold (schematic, divider and switch quad extracted), changed only in the options and the step, with eight runs sharing the eight cores of one machine.

.. list-table::
   :header-rows: 1

   * - Setting
     - Gc (mS)
     - Power (mW)
     - Overlap (ps)
     - Time (min)
   * - trap, ``trtol`` 1, forced 2 ps, KLU
     - 26.103
     - 15.623
     - 6.85
     - 16.7
   * - trap, ``trtol`` 1, 100 ps ceiling, KLU (the previous setting)
     - 26.159
     - 15.621
     - 6.89
     - 11.8
   * - trap, ``trtol`` 7, 100 ps ceiling, KLU (kept)
     - 26.098
     - 15.613
     - 7.88
     - 7.1
   * - trap, ``trtol`` 7, ``reltol`` 3e-4, 100 ps ceiling, KLU
     - 25.901
     - 15.596
     - 9.70
     - 4.2

The kept setting reads Gc within 0.002 dB and power within 0.07% of the forced step at slow_cold, and at tt within 0.008 dB and 0.02% of the previous setting (33.625 against 33.597 mS), in half its time. Its gate overlap at slow_cold reads 1.0 ps more than the forced step's; at tt the two settings agree within 0.06 ps. A looser ``reltol`` moved Gc by 0.07 dB and the overlap by 2.9 ps, so it was not taken.

A full record of the kept physics at tt shows why the bench needs its 195 ns: Gc rises from 29.5 mS in the first 10 ns window after en_lo to 33.8 mS at 130 ns and then falls back to 33.6 mS at 180 ns, a slow ring of the baseband loop, so the last two 20 ns windows differ by 0.03 dB and any earlier pair would read up to 0.06 dB high.

The noise bench and the I/Q bench
---------------------------------

The noise bench's lo_core transient forced a 2 ps step for its 95 ns. Trapezoidal steps under a 20 ps ceiling read the noise figure within 0.001 dB, the baseband impedance within 0.1% and the on-level of the gate within 1 mV at tt, in half the time (7.5 minutes with eight runs sharing the machine, against 14.7 minutes for the forced step with three).

In the I/Q bench a ceiling does not serve. Under a 5 ps ceiling the truncation error never shortened the step: every step in the read-out window was 5.00 ps, and a mismatch sample at slow_cold read an error of 1.16 deg against 0.80 deg with gear at a forced 0.5 ps, the difference all in the gate-coupling stage. Gear at 3 ps, gear with ``trtol`` 1 and trapezoidal steps under the same ceiling read 0.61 to 0.87 deg, and a spline through the raw points read the same as the linear record, so the error was made in the integration, not in the read-out. Trapezoidal steps held at 2 ps read 0.777 deg at slow_cold (0.795 at 1 ps) and 0.2137 deg at tt against 0.2136 deg with gear at a forced 1 ps, in about 60% of the time, and the bench now runs them.

Two more ways to a shorter frontend run were tried at tt and not kept. The default relative tolerance (``reltol`` 1e-3) took 4.8 minutes, against 8.9 for the kept setting with more runs sharing the machine, and read Gc 0.035 dB low and the gate overlap 0.85 ps high. A run that held the default tolerance for the first 140 ns and tightened it after a ``stop`` and ``resume`` wrote a record whose RF pins read a few tens of microvolts, so the read-out found no tone; it was not taken further. In the clean-clone CI run on 1c970de the kept setting took 10 to 17 minutes a corner with ten runs sharing eight cores, more than the 8 minutes aimed at (pending).
