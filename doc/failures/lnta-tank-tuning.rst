LNTA tank tuned against the switch model
========================================

With a tank capacitor of only 37 fF the drain node resonated above 3 GHz, and the output current at 2140 MHz came from a series resonance of Ld, Cc and the 25 ohm switch model. The bench read 90 mS at tt, but the figure fell to 78 mS when Cc was doubled, so it depended on a load that the real mixer does not present.

The tank capacitor was raised to 1.44 pF so that Ld and the drain capacitance resonate alone at 2140 MHz. The bench now reads about 74 mS at tt and moves by less than 0.2% for Cc from 3.75 to 9.6 pF.
