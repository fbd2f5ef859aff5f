Op-amp input noise
==================

The first cut had 7.1 nV/rtHz at 2 MHz at tt against the 3 nV/rtHz in the noise budget.
The input pair (160 um by 0.3 um at 250 uA) was in moderate inversion with a large flicker share, and the first-stage NMOS loads at 0.5 um length had almost the transconductance of the pair.
The pair is now 800 um by 0.4 um and the loads are 1 um long.
The figure is 3.65 nV/rtHz at tt, 3.0 at slow_cold and fs_cold, 4.15 at fast_hot and 4.33 at slow_hot.
The remaining noise is mostly the thermal noise of the pair, so reaching 3 nV/rtHz everywhere needs more current in the first stage than the 1.5 mA per op-amp allows.
