Held-on gate level in the noise bench
=====================================

The noise bench holds one switch phase on at a DC gate level read in its own running lo_core: the mean of the I+ gate while it is above the switch threshold. Its ``gate_op_gap_mv`` compared that level with the held-on gate read at the operating point of each ``.noise`` run. The level reaches the gate through the 3.3 kohm bias resistor, which carries no DC current, so the reading restated the setting and the figure was 0 at every corner by construction.

A held DC level is a setting, and any reading of it at the operating point restates it. The independent pair is in the running lo_core: the bench holds both I+ and I- on at the level read on the I+ gate, and the I- gate, with its own driver chain, coupling capacitor and switches, gives its own on level from the same transient. ``gate_on_gap_mv`` now compares the two, and the bench fails above 50 mV as before. The operating-point readings are gone, and the runs are otherwise unchanged.

Schematic, no mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - gate_on_v (I+)
     - gate_on_in_v (I-)
     - gate_on_gap_mv
     - nf_db
   * - tt
     - 1.2014
     - 1.2015
     - 0.11
     - 2.700
   * - slow_cold
     - 0.9660
     - 0.9642
     - 1.75
     - 2.834
   * - slow_hot
     - 1.0816
     - 1.0803
     - 1.32
     - 3.609
   * - fast_hot
     - 1.3992
     - 1.3991
     - 0.14
     - 2.590
   * - fs_cold
     - 1.0270
     - 1.0269
     - 0.19
     - 2.437

The noise figures are unchanged: tt and slow_cold read 2.6997 and 2.8337 dB before the change too.
