Noise bench transient at fs_cold
================================

The noise bench takes the switch gate levels from a short transient of a running lo_core, and then holds one phase on in a separate switch quad with both TIAs. At fs_cold that transient advanced less than 2 ns in 200 s of CPU and the run timed out, while the same transient without the two held-on TIAs took seconds. The TIAs and the held-on switch quad are static during the transient, so they are now disabled while it runs and enabled again before the noise analyses. Why the enabled TIAs made the transient so slow in that circuit has not been found; the whole-circuit bench, where the TIAs are fed by the running mixer, does not show it.
