# Nonquad

Nonquad is the receive front end for WCDMA band I (2110 to 2170 MHz) on IHP SG13G2, delivered as a hard macro. A differential cascode LNTA drives a current-mode passive mixer of eight NMOS switches, and Tow-Thomas biquad TIAs turn the I and Q baseband currents into voltages. The switches are clocked by a divide-by-2 of two cross-coupled latches with clocked PMOS pull-ups, whose four outputs come out one-hot, at 25% duty and in quadrature, with no AND gates and no re-clocking. A constant-gm bias on rppd sets the currents and tracks the TIA feedback resistors.

## Block diagram

```
 rf_p, rf_n ──> lnta ──(Cc)──────────────> switch_quad ──> tia (I) ──> bb_ip, bb_in
                 ^                          ^  ^   │
                 │                          │  │   └─────> tia (Q) ──> bb_qp, bb_qn
 lo_p, lo_n ──> lo_input ─> divider ─> lo_driver ─(Cg, Rb to vg)
                 (CK, CKB)  (I+ Q+ I- Q-)
 bias (constant-gm, start-up) ──> lnta, tia, vcm_bb
 en_bias, en_tia, en_lnta, en_lo: enables, active high
```

`lo_core` holds lo_input, divider, lo_driver and switch_quad behind a supply switch. The coils are lumped models with a Q of 10 at 2140 MHz.

## Results

Every figure below is from the schematic and was made by the clean-clone CI run of 2026-12-19 (`.ci/run`, which runs `signoff run signoff/nonquad.toml`), over the corners tt, slow_cold, slow_hot, fast_hot and fs_cold of the sign-off configuration. Nothing is drawn or extracted yet, and the model does not exist yet.

| Figure | tt | Worst corner | Limit | From |
|---|---|---|---|---|
| Conversion transconductance Gc, RF pins to TIA inputs, tone at the LO | 33.0 mS | 26.2 mS (slow_hot) | at least 10 mS | schematic, whole circuit |
| Divider periods not one-hot, last 16 LO periods | 0 | 0 (every corner) | 0 | schematic, whole circuit |
| Receive power | 22.8 mW | 37.2 mW at fast_hot (no limit there) | at most 32 mW at tt | schematic, whole circuit |
| Power-down supply current, LO driven | | 2.21 uA (fast_hot) | at most 10 uA at fast_hot | schematic, whole circuit |
| DSB noise figure at 2 MHz (.noise estimate) | 4.23 dB | 6.66 dB (slow_hot) | at most 7 dB | schematic, LNTA and held-on switch with TIAs |
| I/Q phase error of the switch gate edges, 3 sigma of 30 samples | -4.71 to +4.14 deg | (tt only) | within 1.5 deg | schematic, lo_core with TIA inputs, missed |
| Differential phase margin, lowest loop, both loads | 62.5 deg | 57.9 deg (fast_hot) | at least 45 deg | schematic, biquad |
| Common-mode phase margin, lowest loop, both loads | 64.2 deg | 61.0 deg (fast_hot) | at least 45 deg | schematic, biquad |
| Bias start-up to 95% | 20 ns | 33 ns (slow_hot) | at most 1000 ns | schematic, bias |
| TIA start-up to 10 mV of vcm_bb | 160 ns | 239 ns (slow_cold) | at most 1000 ns | schematic, biquad |
| S11 across the band (stretch) | -18.9 dB | -12.2 dB (slow_cold) | at most -10 dB | schematic, balun and LNTA |
| Conversion gain, gain spread, wake-up, model agreement, image rejection | | | | not built (model) |

The whole-circuit bench reads its figures over two windows, 155 to 175 ns and 175 to 195 ns after `en_lo` rises at 3 ns, which agreed within 0.04 dB and 0.02% at every corner. Without a row it also prints the switch gate dead time (0 at every corner), the gate overlap at the switch threshold (38 to 84 ps) and the divider hand-over overlap (22 to 41 ps). The LNTA block's pin Gm at 2140 MHz is 73.9 mS at tt and 59.9 to 83.2 mS over the corners (`make lnta`). The I/Q phase row, the model, the sequencer and the drawn core are open, and `signoff/pending` gives each reason.

![LO phases at tt](doc/figures/lo_phases_tt.png)

The divider outputs and switch gates at tt above come from the frontend bench's record of the same CI run, drawn by `python -m nonquad.plots`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | 1.08 to 1.32 V |
| vss | ground | |
| rf_p, rf_n | input | RF, 100 ohm differential, DC-blocked inside |
| lo_p, lo_n | input | 4.22 to 4.34 GHz differential sine, 1.2 V peak-to-peak, AC-coupled inside |
| vg | input | switch gate bias, 0.6 V |
| bb_ip, bb_in, bb_qp, bb_qn | output | I and Q baseband, for a load of 0.1 to 5 pF to vss on each pin and at least 20 kohm differential |
| en_bias, en_tia, en_lnta, en_lo | input | block enables, active high, until the sequencer drives them |

The macro's pins pd, clk, ready and vddd come with the sequencer, which is not built yet.

## Use

Two commands set up and run everything on a fresh machine, from the project root with the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | builds the Python environment under `build/` and runs the whole front end at typical, printing Gc, the one-hot count and the power |
| `make check` | builds everything from source, runs the tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Sweeps too long for CI are make targets whose results are committed under `runs/`: `make lo-corners` runs lo_core at 4.22 and 4.34 GHz at tt, slow_cold, fs_cold and at slow NMOS with fast PMOS (sf, 1.08 V, -40 and 85 C), and fails unless every corner is one-hot (`runs/lo_corners.txt`). `make lnta` prints the LNTA block's pin Gm at the five corners and is part of `make check`.

The project needs `signoff`, the sign-off command of this design flow (`signoff help`), as well as ngspice 45 with the kit's OSDI models, GNU make and Python 3 with venv. Only `SIGNOFF PASS` on the last line of a `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which holds every row that is not met yet and every part that is not built yet.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, hand-written SPICE on sg13_lv MOS, cap_cmim and rppd |
| `benches/` | ngspice testbenches, and bench-only parts in `benches/parts/` |
| `nonquad/` | measurement code: edge phase and one-hot count, baseband fit of Gc, noise combining |
| `tests/` | known-answer tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and the notes on each design failure met |

The measurement code uses numpy and scipy, installed from the package index into `build/venv`.
