Drawn blocks hidden behind their schematic parent
=================================================

The first configuration of the drawn core listed lo_core, lo_input and lo_driver as schematic cells beside the drawn divider and switch quad. Its iq_phase run simulated the divider and the switch quad as schematics. signoff collects the cells that a testbench reaches through its deck and does not look inside a listed cell, so lo_core brought its children's schematics along and the extracted netlists never reached the run. Reading the levels in through the configuration's spice includes did not help either, because those files are not searched for cells, and the run stopped on an unknown divider.

The bench parts raised a second fault. With bias, supply and tia_load listed as cells that have no layout, a run whose cells file held both extracted netlists was still judged on the schematic, since a row counts as extracted only when every listed cell of its testbench is drawn.

The core configuration therefore lists only the divider and the switch quad, and the iq_phase testbench reads the lo_core, lo_input, lo_driver and bias schematics and the supply and tia_load parts by ``.include``. Where a configuration lists those cells, signoff drops the deck's own copies, so the includes change nothing there. A run is checked by the header of its cells file, which must name the divider and the switch quad as extracted by Magic, and by its last line, which must read "Extracted netlists". The same applies to every configuration that lists lo_core or a level above it.
