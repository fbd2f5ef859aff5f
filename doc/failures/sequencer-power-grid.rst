Sequencer power grid
====================

The first run of the sequencer through the stock flow stopped at the power grid (PDN-0185). The platform's grid puts a TopMetal ring round the core and TopMetal2 straps 75.6 um apart with a 13.6 um offset, and the sequencer's core of about 53 um could not hold them. The block sits inside the macro, whose own grid feeds it, so it needs no ring. It now has a grid of its own with Metal1 rails and upright Metal4 straps 16 um apart, which are its supply pins, and a core margin of 2 um in place of the ring's 17.5 um.
