LO input swing at slow_cold
===========================

The first lo_input had three stages on each side: a 2/4 um self-biased inverter, a 1/2 um inverter with a weak cross-coupled pair on its output, and the clock inverters. At slow_cold and 4.34 GHz the self-biased inverter swung only 0.3 to 0.8 V, the second inverters could not flip the cross-coupled pair, and CK stayed high with CKB low, so the divider stopped.

Every stage ran at a fanout near 4 with an input that never reached the rails. The buffer now has two stages: a 12/24 um self-biased inverter behind 940 fF coupling capacitors (the 50 ohm source drives the larger gate easily), and 12/24 um clock inverters on vdda with the cross-coupled pair on CK and CKB. CK and CKB now swing from 0.05 to 1.08 V at slow_cold and 4.34 GHz.

The output inverters cannot grow further. With 18/36 um the self-biased inverters could no longer drive them at slow_cold, and CK swung only from 0 to 0.96 V at a duty cycle of 43%.
