Differential margin of the integrator op-amp
============================================

After the output drivers were lengthened to 1 um to match the first-stage loads, the loop at the second op-amp output with 5 pF and 20 kohm of load had 38 degrees of differential margin at tt.
The drivers lost transconductance, so the output pole fell towards the 80 MHz crossover.
The nulling resistor in series with each Miller capacitor was raised from about 230 ohm to 600 ohm, above 1/gm of the driver, which moves the zero into the left half plane near 140 MHz.
The lowest differential margin is now 55 degrees (fast_hot).
