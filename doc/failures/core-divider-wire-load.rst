Divider wire load at slow_cold
==============================

With the divider and the switch quad drawn and extracted, lo_core stops dividing at slow_cold. The iq_phase testbench counts 16 of 16 periods that are not one-hot, the divider hand-over overlap grows to 241 ps and lo_core draws 3.5 mA instead of 4.4 mA. The same testbench passes at slow_cold with both blocks as schematics, and passes at tt, fast_hot and fs_cold with them extracted.

The extraction adds 13.3 to 14.0 fF to each divider output and 8.1 to 8.3 fF to ck and ckb, against no wire load inside the divider's schematic. Single-corner runs of the schematic at slow_cold in a scratch copy, with capacitors added to the wire loads of lo_core, pass with none added but fail with 7 fF more on each divider output, or with 4 fF more on ck and ckb, where an output rises twice in one period and not at all in another. The divider and the input buffer therefore have no margin at slow_cold for any realistic wiring of their own.

The first drawing put all ten divider nets in one channel between the NMOS and PMOS rows and gave each output about 22 fF. The channel now carries only the four outputs between vss shields, and the supplies, clocks and hold lines run on rails outside the rows. The hold devices sit beside the well and the device straps are 0.6 um apart. This brought the outputs to 13 to 14 fF. Of the orders in which the output tracks can be stacked, qn, ip, in, qp leaves the least spread between outputs (0.6 fF). The ck and ckb rails lie next to each other above the vdd rail and differ by 0.2 fF. Further gains from the layout are small, so the divider and the input buffer must be sized against the extracted load.

Sizing against the extracted load was tried on the drawn core (iq_phase testbench at 4.28 GHz, no mismatch, divider and switch quad extracted, each size redrawn). Widths are in um at 0.13 um length, and the input buffer column gives the NMOS and PMOS widths of both of its stages.

.. list-table::
   :header-rows: 1

   * - Pull-up
     - Sense
     - Regenerative
     - Input buffer
     - slow_cold
     - tt
     - fast_hot
   * - 8 at 0.15 um, 2 fingers
     - 5
     - 4
     - 12, 24
     - 16 periods not one-hot
     - one-hot
     - one-hot
   * - 14, 4 fingers
     - 9, 3 fingers
     - 5
     - 24, 48
     - one-hot
     - 16
     - 16, both outputs of each latch together
   * - 14, 4 fingers
     - 12, 4 fingers
     - 6
     - 24, 48
     -
     - one-hot
     - 16
   * - 14, 4 fingers
     - 9, 3 fingers
     - 7
     - 24, 48
     - 1
     -
     - 1
   * - 14, 4 fingers
     - 10
     - 8
     - 24, 48
     - one-hot, gates stop switching
     - one-hot
     - one-hot

At slow_cold the outputs rise only while ck is low, so the pull-up must charge the wire within that window, and the clock edges themselves must be fast, which takes an input buffer twice as wide as before. At tt and fast_hot the same pull-up lifts the losing output of the active latch past mid-supply unless the regenerative device is about 0.57 of its width (8 against 14 um), as the note on the divider pull-up strength already found. With regenerative devices that wide the divider stays one-hot at tt, slow_cold, fast_hot and fs_cold, but its outputs reach only 0.91 V at slow_cold, where the skewed first stage of the gate driver no longer passes the pulse and the switch gates stop switching. The schematic does the same at slow_cold and 4.34 GHz, while the other eight corners of the band-edge sweep stay one-hot. These sizes also raise the lo_core current at tt from 7.6 to 9.9 mA. No sizing of the present divider and driver meets slow_cold and fast_hot together, so the divider and the input buffer are as they were. The fix needs either a driver that accepts a 0.9 V pulse at slow_cold or a divider whose losing output is not held by a ratio, such as a pull-up in series with a device gated by the sensing output.

Pull-ups of 4 fingers also need 0.8 um instead of 0.5 um between them in the drawing, because the implants of neighbouring devices otherwise come closer than the pSD spacing rule.

Fix
---

The wide divider failed only because its supply switch took 30 mV from it at slow_cold. The losing output of each latch is held by the regenerative device against the pull-up, and that current, with the input buffer's, dropped the switched rail to 1.049 V while the macro's vdda was 1.078 V. The divider and the gate drivers now run from vdda directly, and only the self-biased input stage of the input buffer, the one part that draws current while disabled, stays behind a supply switch (320 um, 6 mV drop at slow_cold). While disabled, CK and CKB are held at vdda, so every pull-up is off and the hold devices keep the outputs low, and the drivers' inputs are static.

The divider has the sizes of the last row of the table above (pull-up 14 um in 4 fingers, sense 10 um, regenerative 8 um) and the input buffer is twice as wide as before. Redrawn at these sizes, the divider is 30.7 by 27.4 um and its wiring adds 15.8 to 16.5 fF to each output and 9.3 to 9.5 fF to CK and CKB. With the divider and switch quad extracted, the iq_phase testbench (4.28 GHz, no mismatch) reads 0 periods that are not one-hot at tt, slow_cold, fast_hot and fs_cold, with divider outputs of 1.09 V at slow_cold, and the drawn divider now serves every row of the sign-off configuration. At slow_cold with vdda at 1.04 V, below the specification's range, the divider is not one-hot (13 of 16 periods, schematic with the extracted wire loads added). lo_core draws 10.4 mA at tt instead of 7.6 mA.
