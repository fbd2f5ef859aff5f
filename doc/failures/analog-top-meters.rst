Current meters in the analog top
================================

The analog top held nine zero-volt sources between its blocks, on each block's supply and on each TIA input, so that the benches could read the block currents and the TIA input currents of the Gc definition. Electrically they were wires, but they were ideal sources inside the IP, and a netlist handed to layout would have carried them.

ngspice's ``.probe`` inserts such a source at the terminal of an instance, but only of a top-level instance: ``.probe i(xdut.xtia_i,5)`` is ignored with a warning in ngspice 45. The benches that read currents inside the top (``frontend``, ``power_down`` and ``injection``) now write that line, and ``nonquad.probes`` does what ngspice would do one level down. It writes a copy of the analog top into the run folder with a zero-volt source ``vprobe_<instance>_<terminal>`` in series with each probed terminal, and the run includes that copy. ``circuits/nonquad.spice`` holds only the blocks and their wire loads.

The figures did not move. The power-down current at fast_hot read 3.72 uA with the probes, as it did with the meters.
