Start-up kick on the common-mode reference
==========================================

When five TIAs in the tia_startup testbench shared one vcm node fed through 10 kohm, every start settled in about 300 ns at tt instead of 170 ns.
The gates of the common-mode reference devices couple the start-up step of their sources into vcm, and vcm then recovers through the source resistance while the outputs follow it.
The testbench now gives each TIA its own 10 kohm feed.
Two TIAs sharing 73 kohm and 150 fF, as the I and Q TIAs share vcm_bb from the bias block, settled in 170 ns at tt and 188 ns at slow_cold, so the product is not affected at that impedance.
