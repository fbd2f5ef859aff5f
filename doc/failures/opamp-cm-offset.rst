Op-amp output common-mode offset
================================

The first cut settled its outputs 37 mV above vcm at tt, and after resizing still spread from +1 mV (fast_hot) to +21 mV (slow_hot).
The common-mode sense pairs have diode loads, so any error in the current that the X diode must carry appears at the outputs as roughly 68 mV times the relative error times the degeneration factor.
The errors came from mirrors that did not track: finger widths that differed between the ib diode and the tail, enable switches run at different current densities, first-stage loads and output drivers at different Vds, and a degeneration resistor whose dc drop pushed the sense tails out of saturation at 1.08 V.
Every bias switch now runs at 10 uA/um, every PMOS mirror uses 1 um length with fingers of equal width, and the output drivers run at the load current density so that the loads see the same Vds as the X diode.
The sense pairs have split tails with the degeneration resistor between the sources, so it carries no dc current.
The output common mode is now within 2.2 mV of vcm at all five corners (tia testbench).
Mismatch is not covered by this fix: ten samples at tt gave a standard deviation of 4.6 mV.
