.subckt opamp vdda vss en ib inp inn outp outn vcm
* The core brings its cm sense inputs out so that a testbench can break the cm loop at the outputs.
xcore vdda vss en ib inp inn outp outn outp outn vcm opamp_core
.ends opamp
