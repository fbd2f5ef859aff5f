Divider wire load at slow_cold
==============================

With the divider and the switch quad drawn and extracted, lo_core stops dividing at slow_cold. The iq_phase testbench counts 16 of 16 periods that are not one-hot, the divider hand-over overlap grows to 241 ps and lo_core draws 3.5 mA instead of 4.4 mA. The same testbench passes at slow_cold with both blocks as schematics, and passes at tt, fast_hot and fs_cold with them extracted.

The extraction adds 13.3 to 14.0 fF to each divider output and 8.1 to 8.3 fF to ck and ckb, against no wire load inside the divider's schematic. Single-corner runs of the schematic at slow_cold in a scratch copy, with capacitors added to the wire loads of lo_core, pass with none added but fail with 7 fF more on each divider output, or with 4 fF more on ck and ckb, where an output rises twice in one period and not at all in another. The divider and the input buffer therefore have no margin at slow_cold for any realistic wiring of their own.

The first drawing put all ten divider nets in one channel between the NMOS and PMOS rows and gave each output about 22 fF. The channel now carries only the four outputs between vss shields, and the supplies, clocks and hold lines run on rails outside the rows. The hold devices sit beside the well and the device straps are 0.6 um apart. This brought the outputs to 13 to 14 fF. Of the orders in which the output tracks can be stacked, qn, ip, in, qp leaves the least spread between outputs (0.6 fF). The ck and ckb rails lie next to each other above the vdd rail and differ by 0.2 fF. Further gains from the layout are small, so the divider and the input buffer must be sized against the extracted load.
