kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.08
temp = -40

[[spec]]
name = "core_one_hot"
figure = "iq_phase.onehot_errors"
max = 0
about = "divider periods that are not one-hot, drawn core extracted"
