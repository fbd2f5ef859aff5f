LNTA current from the weak-inversion core
=========================================

With ib_lnta mirrored from the core loop (NMOS of L 1 um in weak inversion) the LNTA drew 3.2 mA at slow_hot and 10.1 mA at fast_hot, and the input resistance ranged from 30 to 50 ohm. A constant-gm loop holds gm only for devices of its own length and current density, which the 0.13 um input devices at 10 uA/um are not.

The bias block now has a second constant-gm loop whose NMOS pair has the input device's length and current density. It is started by a trickle of about 1 uA from the core loop. The pin transconductance at slow_hot rose from 57 to 63 mS, and the input resistance now stays between 32 and 49 ohm across the five corners. The remaining spread follows rppd, which the TIA feedback resistors share.
