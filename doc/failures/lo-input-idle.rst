Input buffer with no LO and at the release
==========================================

The self-biased input inverters hold their inputs at their own trip point. With en_lo high and no LO, the output inverters therefore sit near their trip point too, and only the cross-coupled pair splits ck and ckb. The pair is kept weak so that it does not fight the LO, and it leaves ck and ckb about 100 mV short of the rails at tt. The divider outputs then rest at intermediate levels and the drivers draw 2.3 mA (no_lo testbench). At the release the inputs start at 0 V, held there through the feedback resistor while the first-stage outputs are held low, so both first stages go high and ck and ckb are both low for about 4 ns, with all four divider pull-ups on (lo_release testbench).

Two changes were tried on the schematic of the input buffer, at 1.5 and 2 times its present widths, with the divider and switch quad extracted:

- A resistor from each input to vddl lifts both inputs a little above the trip point, so that ck and ckb rest at vdda with no LO. With the pair removed and 20 kohm, ck and ckb came within 0.6 mV of vdda at tt and the divider outputs stood still (0.88 mA), and 40 kohm did the same at slow_cold (0.5 mV). With the LO running, 40 kohm on the doubled input buffer stopped ck at slow_cold, where it fell only to 0.5 V. With 100 kohm and the present input buffer, ck and ckb stayed 140 mV short of the rail at fast_hot. No value served both ends.
- Two PMOS in series from vdda to each input, one on from en (through a local inverter, because hold and vddl follow en slowly) and one off at late_b, pull both inputs high at the release, so ck and ckb stay at vdda. This removed every interval with both low at tt, but the inputs then fall back to their bias through the 10 kohm feedback resistor with a time constant of about 10 ns, and ck did not toggle within 7 ns of the release.

Neither is in the circuit. A precharge needs a fast return to the bias point, for example a switch across each first stage that is opened after the output stage is enabled, and the idle state needs a hold of ck and ckb at vdda that does not depend on the gain of the first stage.

With the doubled input buffer and the divider and drivers on vdda, ``make lo-states`` reads CK and CKB both low for 5.0 ns at tt, 8.2 ns at slow_cold and 5.5 ns at fs_cold after the release, and with no LO CK and CKB 34 to 376 mV inside the rails while lo_core draws 1.8 to 10.6 mA (376 mV and 10.6 mA at fast_hot, against 221 mV and 5.0 mA before). Where the extra idle current flows was not traced. Both stay open.
