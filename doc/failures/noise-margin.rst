Noise margin and the first op-amp
=================================

Once the noise bench used the baseband impedance of the running switched network (260 ohm differential at tt and 339 ohm at slow_hot, against the 423 and 410 ohm it had assumed), the noise gain of each TIA's first op-amp rose by about half. With the op-amp as it was, the estimate at tt went from 4.2 to 5.2 dB, and the first op-amp alone added 1.59 to the noise factor against 0.49 for the whole LNTA chain. The input pair (800 um by 0.4 um at 0.26 mA a side) made about three fifths of that, as thermal, flicker and gate noise, and the first-stage loads most of the rest. Because the drawn switches will add gate resistance and wiring capacitance, the estimate must stay 1 dB inside the specification's 7 dB at every corner.

The first stage was changed in every op-amp of both TIAs:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
     - Reason
   * - tail (xtail, xswt)
     - 0.52 mA
     - 1.04 mA
     - twice the pair current
   * - input pair (xin1, xin2)
     - 800 um by 0.4 um
     - 2400 um by 0.4 um
     - deeper in weak inversion, three times the area against flicker noise
   * - loads (xld1, xld2)
     - 28.9 um by 1 um
     - 55 um by 1 um
     - the density of the common-mode diode at the new current
   * - Miller capacitors (xcc1, xcc2)
     - 3.8 pF
     - 7.6 pF
     - the same gain-bandwidth with twice the input transconductance

At the same impedance the first op-amp's share of the noise factor fell from 1.59 to 0.66 at tt. With the LO chain as it stood before its pulses were reshaped, the estimate on the schematic is:

=========  ============  ====  ========  =========  ==============  ===============
Corner     Noise figure  LNTA  Switches  Resistors  First op-amp    Second op-amp
=========  ============  ====  ========  =========  ==============  ===============
tt         3.79 dB       0.49  0.06      0.17       0.66            0.01
slow_cold  4.85 dB       0.48  0.14      0.24       1.18            0.02
slow_hot   5.05 dB       0.69  0.16      0.31       1.01            0.03
fast_hot   3.00 dB       0.52  0.03      0.13       0.31            0.01
fs_cold    4.94 dB       0.42  0.15      0.18       1.36            0.01
=========  ============  ====  ========  =========  ==============  ===============

The columns after the noise figure are each class's part of the noise factor. The common-mode feedback and the bias add less than 1e-8. Longer loads (2 um) cut their flicker noise too, but the larger gate capacitance on the common-mode node brought the common-mode margin down to 27 degrees at fast_hot, so the loads kept their 1 um length. Each TIA now draws 3.96 mA at tt, about 1 mA more than before, and the supply power at tt is 25.1 mW with the RF tone off. The lowest phase margins are 65 degrees differential and 56 degrees common mode (fast_hot), and the TIA start-up is 406 ns at slow_cold.
