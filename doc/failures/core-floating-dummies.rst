Floating dummies in the switch quad
===================================

The first switch quad joined the two plates of each dummy coupling capacitor, and the two ends of each dummy bias resistor, but left them on nets of their own. LVS dropped them as shorted dummies and passed, but the extracted netlist then held two nets that reached nothing but capacitors. In the iq_phase testbench the operating point became singular at those nets, every gmin and source stepping failed, and at tt the transient fallback failed as well, so the run gave no figures.

Each dummy is now tied to vss. The dummy resistors are strapped to the channel's top vss track, and the dummy capacitor plates reach the shield stitch at the nearest end of the channel on Metal4.
