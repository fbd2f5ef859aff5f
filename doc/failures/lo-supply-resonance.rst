LO supply resonance with the package feed
=========================================

Every bench fed vdda from an ideal source. Fed through the package model (1 nH and 0.3 ohm), the I/Q error of the iq_phase bench at slow_cold rose from 0.15 to 0.96 degrees. The LO chain had no decoupling on vdda itself, where the CK and CKB inverters switch, and the 7.5 pF on the two switched rails, seen through the supply switches, resonated with the feed inductance at 1.84 GHz. The supply impedance there peaked at about 75 ohm and was still 34 ohm at the divided LO (2.14 GHz), so the supply ripple followed the four phases unequally.

``lo_core`` now has four branches of 9.6 pF (cap_cmim, 80 by 80 um) from vdda to vss, each in series with 16 ohm of rppd. The bank moves the resonance down to about 0.8 GHz and its series resistance damps it. In the lumped network of feed, switched-rail decoupling and bank, the impedance peaks at about 9 ohm there and is 4 ohm at 2.14 GHz and 3 ohm at 4.28 GHz. The bank carries no DC current.

With the bank and the present driver, the iq_phase bench through the package feed reads a systematic I/Q error of 0.28 degrees at slow_cold and 4.28 GHz, and 0.34 degrees at 4.34 GHz. Without the bank, the present driver drops single gate pulses at slow_cold, so the bank is needed for the chain to work there and not only for its phase.
