kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "main_function"
figure = "frontend.gc_ms"
min = 10
unit = "mS"
about = "conversion transconductance, whole circuit on transistors"

[[spec]]
name = "conversion_gain"
figure = "model.gain_db"
min = 28
unit = "dB"
about = "RF pins to the I output at LO + 2 MHz (model, from block benches)"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 7
unit = "dB"
about = "DSB noise figure at 2 MHz"

[[spec]]
name = "iq_phase_error"
figure = "iq_phase.error_deg"
min = -1.5
max = 1.5
unit = "deg"
samples = 3
statistic = "3sigma"
about = "I/Q phase error | rising edges (extracted core, fixed-seed mismatch)"

[[spec]]
name = "power_down_current"
figure = "power_down.idd_ua"
max = 10
unit = "uA"
corners = ["fast_hot"]
reason = "bounded at the fast corner"
about = "supply current in power-down"

[[spec]]
name = "s11"
figure = "s11.s11_db"
max = -10
unit = "dB"
stretch = true
about = "input reflection across the band"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
corners = ["tt"]
reason = "the bench runs once"
about = "checks failed by the sequencer bench"
