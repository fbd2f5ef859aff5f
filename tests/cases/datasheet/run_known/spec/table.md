| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion transconductance, whole circuit on transistors | at least 10 | 26.098 | mS | slow_cold | 26.098 | 33.625 | met on the schematic |
| RF pins to the I output at LO + 2 MHz (model, from block benches) | at least 28 |  | dB |  |  |  | not measured |
| DSB noise figure at 2 MHz | at most 7 | 3.3041 | dB | fast_hot | 2.7004 | 3.3041 | met on the schematic |
| I/Q phase error \| rising edges (extracted core, fixed-seed mismatch) | at least -1.5, at most 1.5 | 2.8495 | deg | tt, 3sigma of 3 samples | -2.6495 | 2.8495 | missed on the schematic |
| supply current in power-down | at most 10 | 3.723 | uA | fast_hot | 3.723 | 3.723 | met on the schematic |
| checks failed by the sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
