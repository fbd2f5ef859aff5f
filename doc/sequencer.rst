Power-up sequencer
==================

The sequencer brings the analog blocks of Nonquad up in order after the power-down pin is released. It is synthesisable SystemVerilog (``rtl/sequencer.sv``) on the kit's standard cells, supplied from vddd and clocked by the 26 MHz bench clock. It drives the four block enables, each active high, and the ``ready`` pin.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 26 MHz clock
   * - pd
     - input
     - power-down, active high, asserted asynchronously
   * - en_bias, en_tia, en_lnta, en_lo
     - output
     - block enables, active high
   * - ready
     - output
     - a timer, high a fixed number of cycles after ``en_lo``

The routed block's supply nets are VDD and VSS, which connect to vddd and vss of the macro.

Sequence
--------

The release of ``pd`` passes a synchroniser of ``SYNC_STAGES`` flip-flops, whose last stage is ``en_bias``. A counter then raises ``en_tia``, ``en_lnta``, ``en_lo`` and ``ready`` in that order, each a fixed number of cycles after the one before, and stops once ``ready`` is high. Every output is a register, so no enable glitches.

Each slot covers the worst-corner start-up of the block that was enabled at its start, with a small margin, because the wake-up limit of 2 us from the release of ``pd`` also holds the synchroniser and the biquad's envelope settling (about 200 ns). The counts are the ``localparam int`` values of the RTL, which the model and the testbench read by name. The start-up figures come from schematic simulation.

.. list-table::
   :header-rows: 1

   * - Output
     - Rises at clock edge after release
     - Slot before it
     - Cycles
     - ns
     - Start-up that the slot covers
   * - en_bias
     - 2
     - ``SYNC_STAGES``
     - 2
     - 76.9
     - release synchroniser
   * - en_tia
     - 7
     - ``BIAS_CYCLES``
     - 5
     - 192.3
     - constant-gm bias with its vcm_bb load, 144 ns worst (slow_hot)
   * - en_lnta
     - 17
     - ``TIA_CYCLES``
     - 10
     - 384.6
     - TIA, 280 ns worst (slow_cold), and the LNTA's DC blocks, which charge from en_bias and take 483 ns (slow_cold)
   * - en_lo
     - 19
     - ``LNTA_CYCLES``
     - 2
     - 76.9
     - LNTA cascodes, 42 ns worst (slow_cold)
   * - ready
     - 27
     - ``READY_CYCLES``
     - 8
     - 307.7
     - switch gate bias behind Rb and Cg, 145 ns worst (slow_hot), the divider's start, and the baseband envelope, 137 ns worst (slow_hot)

The start-up figures are the model bench's block benches at the five corners (schematic with the drawn divider and switch quad extracted, ``signoff sim signoff/nonquad.toml model``). The first counted edge comes 0 to 38.5 ns after the release, so ``en_lo`` rises 692 to 731 ns and ``ready`` 1000 to 1038 ns after the release, plus a clock-to-output delay of under 1 ns.

``ready`` is a timer. It observes none of the analog blocks, so it rises on time even when a block has not started (with no LO, for example).

Power-down
----------

Asserting ``pd`` clears every register at once, without a clock edge, so every enable and ``ready`` fall together. Any assertion, however short and in whatever slot, restarts the sequence from the beginning once ``pd`` is released. The release is synchronised to ``clk``. Only the synchroniser's first stage samples a changing input at the release, because every other register holds zero until ``en_bias`` rises.

The registers have no other reset, so the outputs are unknown from power-up until ``pd`` is first asserted. ``pd`` must therefore be high while vddd comes up.

Verification
------------

The testbench ``benches/logic/sequencer_tb.sv`` runs the RTL in Icarus Verilog (``iverilog -g2012``). Its reference model counts the clock edges at which ``pd`` is low since its last assertion and compares all five outputs with the expected levels in the middle of every cycle. The bench also records the clock cycle at which each output rises and checks each slot length in cycles, that an output rises only on a clock edge and only after the one before it, and that an output falls only while ``pd`` is high. The tests are:

- reset: ``pd`` asserted with the clock stopped, then held over running edges;
- a whole sequence, with ``ready`` then held for over 400 cycles;
- ``pd`` asserted in the first and the last cycle of every slot and after ``ready``, each followed by a whole new sequence;
- a ``pd`` pulse of one clock cycle over one edge, and one of 2 ns between edges;
- releases 5, 1 and 0.1 ns ahead of a clock edge and 0.1 and 1 ns after one;
- ``pd`` held for 50 cycles, then a last sequence.

Any unknown or floating output from the first assertion of ``pd`` on is counted, sampled 1 ps after every edge of ``clk`` and ``pd`` and in the middle of every cycle. The bench prints ``failures`` and ``unknown_outputs``. ``python -m nonquad.sequencer`` reads the slot counts from the RTL, passes them to the bench, runs it and prints the two figures, and exits non-zero if compilation or simulation fails or a figure is missing. It is the sign-off bench ``sequencer``.

``signoff sim signoff/nonquad.toml sequencer -j 1 --out build/signoff/seq-sequencer`` printed ``failures = 0`` and ``unknown_outputs = 0`` (RTL simulation, 3062 checks, under 2 s).

The planted fault ``tests/faults/sequencer_slot.patch`` writes the compare of ``en_lo`` with ``>`` for ``>=``. ``en_lo`` then rises one cycle late, and the bench counts 67 failures (run on a patched copy under ``build/``, and by ``tests/test_sequencer.py``).

Place and route
---------------

``python -m nonquad.sequencer_flow`` runs the kit's stock OpenROAD flow scripts with ``flow/sequencer/config.mk`` from synthesis to the final GDS, in a work folder of its own, then times the routed netlist in OpenSTA with one Liberty corner loaded at a time. It prints the worse of setup and hold slack at each corner and the violations left by detailed routing, and exits non-zero if any step fails or any report is missing or unreadable. It is the sign-off bench ``sequencer_flow``.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Platform
     - ihp-sg13g2
   * - Corners (``CORNERS``)
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty
   * - Clock
     - 38.462 ns, uncertainty 0.25 ns setup and 0.05 ns hold
   * - Derate
     - 5%, early and late, on cells and nets
   * - Ports
     - inputs driven by sg13g2_buf_4, outputs loaded with 10 fF and given 20% of the period
   * - ``pd``
     - bounded to one period with ``set_max_delay -ignore_clock_latency``, no hold check
   * - Repair margins
     - 0.1 ns setup and hold, repaired after the clock tree with the SDC read again
   * - Floorplan
     - 30% utilisation, 2 um core margin, no ring, Metal1 rails and Metal4 straps as the supply pins
   * - Clock tree
     - clusters of at most 8 sinks, buffers 100 um apart
   * - Routing
     - tracks on the cells' grid (0.48 um by 0.42 um, Metal1 to Metal5), layer adjustment 0.3, fillers without decaps placed ahead of detailed routing

The stock power grid puts a TopMetal ring and 75.6 um straps round the core, which a block of this size can't hold. The block therefore has a grid of its own (``flow/sequencer/pdn.tcl``).

The results below come from the clean-clone CI run on commit d8b31b0 (bench ``sequencer_flow``). The slacks are on the routed layout with the parasitics extracted by the flow (OpenRCX). The kit's extraction rules hold one nominal corner, so the same parasitics serve both corners.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - Cells
     - 50 (11 flip-flops), 931 um2, 36% of the core
   * - Die
     - 57.3 um by 57.3 um
   * - Slow corner
     - setup slack 29.71 ns, hold slack 0.40 ns
   * - Fast corner
     - setup slack 30.18 ns, hold slack 0.14 ns
   * - Detailed routing violations
     - 0
   * - Run time
     - 1.6 to 1.7 minutes on up to 2 cores (two runs)

The clock tree is built without the dummy loads that the tree builder adds to balance its branches, because a dummy's open output has no net and therefore no parasitics, and the timing script counts every unannotated driver as a failure.

Macro netlist
-------------

``make sequencer-spice`` runs the flow, writes its routed netlist as a SPICE subcircuit on the kit's standard cells (``circuits/sequencer.spice``, generated by ``python -m nonquad.gates``), and simulates it on transistors from the release of ``pd``, with ``clk`` and ``pd`` through 50 ohm with 1 ns edges and 20 fF on each output. ``circuits/nonquad_macro.spice`` places it beside the analog top. At tt, slow_cold and fast_hot every enable rose on the clock edge that the RTL gives, 64 ns (en_bias), 257 ns (en_tia), 641 ns (en_lnta), 718 ns (en_lo) and 1026 ns (ready) after the release, within 0.6 ns over the three corners (``runs/sequencer_spice.txt``).
