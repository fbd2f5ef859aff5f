LNTA replica starved by its cut switch
======================================

At slow_cold the LNTA drew 1.3 mA instead of about 3 mA. The series cut switch sat above the replica diode, so its gate drive was vdda less the replica's Vgs, about 0.5 V at 1.08 V and -40 C, and its drop took the headroom of the bias block's PMOS mirror.

The cut was first moved under the replica source, where it has the full supply as gate drive. With the later change to the gate-bias settling (see lnta-gate-settling) the replica branch is now cut in series by the PMOS switch in the bias block, and ib_lnta is held at vss while the bias block is disabled.
