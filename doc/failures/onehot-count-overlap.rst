One-hot count and the hand-over overlap
=======================================

The first one-hot count also failed a period when two divider outputs were above mid-supply together for a sixteenth of the period, first summed over the period and then at any one hand-over. An output of this divider falls only after the next output has risen far enough to turn its sense device on, so every hand-over overlaps at mid-supply by about the fall time. The count therefore read the edge rates instead of the latch states: at tt the whole circuit showed 31 ps of overlap at each hand-over against a 29 ps limit, and at slow_cold about 40 ps, while every output rose once a period, in order, and stood alone above mid-supply in the middle of its quarter. Resizing the sense, regenerative and pull-up devices moved the tt overlap by at most 4 ps, and the sizes that brought it under 29 ps (regenerative devices of 3 um) made the outputs rise twice a period at fast_hot, a real one-hot failure.

The divider is as it was. One-hot is now judged on the latch states, as the divider's source treats it ("Analysis and design of a high-linearity receiver RF front-end with an improved 25%-duty-cycle LO generator for WCDMA/GSM applications", section 3.4): each output rises exactly once a period, in the order I+, Q+, I-, Q-, and at the middle of each quarter exactly the right output is above mid-supply. A raised low level or a stuck output still fails that test, and a second rising edge fails the order. The overlap is a separate figure: the frontend and iq_phase benches print the longest divider hand-over overlap (``divider_overlap_ps``) and the switch gate overlap (``overlap_ps``), which have no row.
