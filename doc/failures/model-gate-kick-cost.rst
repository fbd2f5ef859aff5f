Cost of the gate bias recovery bench
====================================

The recovery of the switch gate bias after the LO chain starts was first simulated with the four driver outputs emulated as 25% pulses at 2140 MHz through 30 ohm, for 260 ns so that the slowest corner's kick decays. The pulses' edges set the time step over the whole run, and the bench had not finished after 4 minutes at tt, more than the whole model bench may take at a corner.

The gate bias recovers through Rb, Cg and the gate bias node, which the pulses reach only through their mean. The bench now drives each LO input of the switch quad with the mean of what the network bench saw there: the supply for the release time, then the pulse duty times the supply, both read from the network run at the same corner. It takes 4 to 5 s. At tt it reads the gate bias node at 566 mV 20 ns after the LO starts and 552 mV 40 ns after, against 574 and 555 mV on the whole lo_core with no hold. Both are back within 10 mV of the operating point about 65 ns after the start.
