* two cells in the kit's pin order
.subckt kit_inv Y A VDD VSS
.ends
.subckt kit_dff Q CLK D RESET_B VDD VSS
.ends
