Gate bias in the model's network bench
======================================

The network bench starts lo_core from its disabled state and reads the switched network about 15 ns later. The release of en_lo holds every driver output high for 5.1 ns at tt, 7.0 ns at slow_cold and 3.7 ns at fast_hot, so all eight switches are on and the gates pull the gate bias node to about 1.2 V. The kick then decays through Rb, Cg and the gate bias node with a time constant of 30 ns at tt and 35 to 60 ns at slow_cold. Without a hold the gate bias was still 40 mV high at tt and 10 mV high at slow_cold during the bench's windows.

A hold of each gate and of the gate bias node through 300 ohm to the operating point's gate bias, released at 12 ns, settled the coupling capacitors but flattened the gate pulses while it acted. When it was released the pulses grew back and their mean moved by +25 mV at tt and -7 mV at slow_cold, which then decayed as slowly as the kick. The operating point of the first attempt was also taken with the hold already acting, so it read the hold's own 0.5 V as the gate bias.

The bench now holds the gate bias node through 300 ohm until 16 ns, each gate through 300 ohm until 11 ns, and each gate through its 1 ns mean with 1 mS from 11 to 16 ns. The mean hold corrects the charge that the hard hold leaves without touching the pulses. No hold acts at the operating point. At tt the gate bias sits 0.6 mV below its operating point during the windows and moves by 0.01 mV between them. At slow_cold it sits 8.1 mV below and rises by 1.6 mV between the windows, so part of the offset there is not the hold's. The bench prints both figures.
