Baseband impedance of the noise bench
=====================================

The noise bench ends the RF side of its held-on switch pair in the baseband impedance of the switched network, which sets the noise gain of the first op-amp. It computed that impedance from the LNTA's output impedance at the odd LO harmonics, each in series with the switch pair and weighted as for an ideal 25% pulse, and measured the switch pair with its gate at a fixed 1.4 V. The result (423 ohm differential at tt, 410 ohm at slow_hot) disagreed with a 20 MHz current injected into the I TIA inputs of the running whole circuit, which read about 276 ohm at tt and 371 ohm at slow_hot. The bench also held the on-gate at the highest gate voltage of the transient.

The switch gates do not make 25% pulses. At the switch threshold (vcm_bb + 0.45 V) each gate is on for 37% of the period at tt and 43% at slow_hot, so every I input is joined to the RF side for about three quarters of the period instead of half, and at slow_hot an I and a Q switch pair conduct together long enough that about a tenth of a baseband current leaves by the Q inputs. A calculation that assumes ideal pulses cannot see either effect.

The noise bench now measures the impedance instead. Its lo_core transient runs on a second LNTA as the RF load, with the TIA-like loads of the lo_core testbench on the four baseband ports, and a differential current at 39.6 MHz (the LO frequency over 54) is injected into the I ports through 10 kohm a side. Over one period of that current, 12 ns after the LO starts, the impedance is the ratio of the differential port voltage to the differential current into the switches, and the Q share is the differential current that comes out at the Q ports. The same transient gives the on level of the gate (its mean while above the switch threshold), at which the switch pair is measured and the on-gate is held, and the on-time, by which the switch channel noise is weighted.

The LNTA's converted noise current now enters at the TIA inputs, beside the network, rather than on the RF side of the held-on pair. Entering on the RF side split it between the termination and the switch pair, which lost about half of it once the termination matched the measured impedance, while the whole circuit's Gc shows that nearly all of the LNTA current reaches the TIA inputs.

The make target ``noise-impedance`` checks the result against the running whole circuit at tt, slow_cold and slow_hot: a 20 MHz current of 50 uA a side through 10 kohm into the I TIA inputs, with the RF tone off, read over two windows from 100 ns after ``en_lo``. The two must agree within 20%, and the record is kept in ``runs/noise_impedance.txt``. On the LO chain as it stood before its pulses were reshaped, the noise bench read 260 ohm at tt and 258 ohm at slow_cold against 269 and 265 ohm from the injection, with Q shares of 0.8% and 5.6% against 0.5% and 5.7%. With the reshaped pulses (on-time 29 to 33% at the switch threshold) the injection read 467, 531 and 687 ohm at tt, slow_cold and slow_hot and the noise bench 478, 586 and 756 ohm, within 10.2%, while 3 to 24% of the baseband current crossed to the Q inputs.
