* switch gate bias
* The bias current flows into two equal resistors, one to vss and one to the vg pin,
* so the gate bias is vcm_bb plus half of vg. The switches then turn on at the same
* point of the gate swing at both ends of the temperature range, where vcm_bb moves.
.subckt gate_bias vg ib_gate vss
xr_ground ib_gate vss vss rppd w=0.5u l=10.6u      ; 5.6 kohm, half of it times the current is vcm_bb
xr_pin ib_gate vg vss rppd w=0.5u l=10.6u
xdecap ib_gate vss cap_cmim w=26u l=26u            ; 1 pf, with the four cg a time constant of 30 ns at tt, 35 to 60 ns at slow_cold
.ends gate_bias
