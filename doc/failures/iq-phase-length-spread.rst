I/Q phase spread from the channel length spread
===============================================

The I/Q error of the first LO chain had a sigma of 1.7 degrees over 30 samples at tt, against about 0.33 degrees for 3 sigma within 1 degree. The split by stage (see the design note on I/Q phase variance) spread it nearly evenly over lo_input and the four driver stages, with the divider and the gate coupling smaller.

The kit draws a length deviation of 2 nm sigma for each device, whatever its width, besides the threshold and mobility terms that shrink with area. At 0.13 um that is 1.5% of the length, and in the PMOS the threshold roll-off makes the drive change about twice that. Single-device runs at tt with one length raised by 2 nm moved the error by:

.. list-table::
   :header-rows: 1

   * - Device (one phase or one side)
     - Error change, deg
   * - second driver stage PMOS, 6/0.13 um
     - -0.43
   * - lo_input first inverter PMOS, 24/0.13 um
     - -0.30
   * - divider pull-up, 8/0.15 um
     - -0.24
   * - last driver stage PMOS, 36/0.13 um
     - -0.22
   * - first driver stage NMOS, 1.5/0.2 um (by 1%)
     - -0.06
   * - third driver stage NMOS, 8/0.13 um
     - -0.04
   * - lo_input output inverter PMOS and NMOS, first inverter NMOS, cross-coupled NMOS
     - -0.02 to +0.01

A wider device at the same length does not help. Longer PMOS devices do, but each one tried at 0.2 to 0.26 um (lo_input 36/0.2 um, pull-ups 11/0.2 um, driver PMOS 10 to 12/0.22 um and 54/0.2 um) slowed its edge at slow_cold or slow_hot enough to widen the gate pulses past the overlap window, to make the divider outputs rise twice a period, or to stop the gates. The short PMOS devices therefore stay, the first driver stage NMOS is 0.2 um long, and the row is not met on the schematic.
