Envelope fit of the baseband response
=====================================

The wake-up model needs the biquad's response in time, and the TIA bench gives it in frequency. The first fit was a rational function of three poles and one zero, judged by its worst error relative to the response at each point from 0.2 to 50 MHz. At tt it failed at 28.9%, and no order up to four poles passed 1%, because above 30 MHz the response is 40 dB below its value at DC and a few ohm of absolute error is a large relative one. A first-order test response fitted with three poles also put a pole in the right half plane.

The fit now takes the lowest order, from one pole upward, whose worst error is within 1% of the largest response, and skips any order with a pole in the right half plane. That error bounds the error of the step response, which is what the envelope needs. At tt two poles and one zero fit within 0.19% up to 20 MHz and 0.51% up to 50 MHz, and the envelope's 1 dB time is 123 ns with either band.
