LNTA gate bias settling
=======================

The LNTA current took 267 ns to reach 95% after en at tt. Its gate bias charged both 9.6 pF DC blocks through a 10 kohm filter resistor, 4 kohm returns and the 1/gm of a replica carrying about 40 uA, a time constant near 300 ns.

The replica now runs whenever the bias block is enabled, so the DC blocks charge during the bias and TIA slots, and en only drives the cascode gates. The replica current was raised to 88 uA at tt, the filter resistor cut to 0.5 kohm and the returns to 1 kohm, which costs about 0.1 dB of LNTA noise figure. With en raised 420 ns after the bias enable, the LNTA current is within 5% 2.4 ns after en at tt, 18 ns at slow_cold and 1.5 ns at fast_hot.
