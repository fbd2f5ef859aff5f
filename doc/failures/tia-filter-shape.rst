TIA filter shape
================

With the ideal values (R_F = R2 = 1.6 kohm, C = 24.9 pF, RQ = 1.14 kohm) the tia testbench fitted f0 = 3.86 MHz and Q = 0.74 at tt, with a dc transimpedance of 1.585 kohm.
The excess phase of the two op-amps lowers f0 and raises Q, and the finite loop gain takes about 1% off the transimpedance.
The capacitors are 23.9 pF, RQ is 1.09 kohm and R_F is 1.625 kohm, which give f0 = 4.01 MHz, Q = 0.70 and 1.604 kohm at tt.
The testbench fits f0 and Q to the magnitude at 2 MHz and 4 MHz, because the -90 degree point is moved by the same excess phase and read 3.57 MHz.
