Stale crossings in the stability bench
======================================

The stability bench reads the loop-gain crossing and the phase there for each of its four loops in one ``foreach`` loop of ``meas`` commands. A ``meas`` that fails in ngspice prints an error and leaves its vector as it was, so a loop with no 0 dB crossing would have reported the crossing and margin of the loop before it, and the first loop a margin of 360 degrees. No corner showed it, because every loop crossed, but nothing in the bench would have said so.

Each figure is now set to a value that no measurement can give (a crossing of -1 Hz, a phase of 1000 degrees) before its ``meas``, and the bench stops with an error when a loop still holds that value afterwards. A loop without a crossing therefore fails the bench instead of reusing a neighbour's margin.
