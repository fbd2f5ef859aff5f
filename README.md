# Nonquad

Nonquad is the receive front end for WCDMA band I (2110 to 2170 MHz) on IHP SG13G2, delivered as a hard macro. A differential cascode LNTA drives a current-mode passive mixer of eight NMOS switches, and Tow-Thomas biquad TIAs turn the I and Q baseband currents into voltages. The switches are clocked by a divide-by-2 of two cross-coupled latches with clocked PMOS pull-ups, whose four outputs come out one-hot, at 25% duty and in quadrature, with no AND gates and no re-clocking. A constant-gm bias on rppd sets the currents and tracks the TIA feedback resistors. A sequencer on the kit's standard cells, clocked at 26 MHz, brings the blocks up in order after the power-down pin is released.

The datasheet (`doc/datasheet.md`) is the reference for the macro's pins, operating conditions, power and results by corner, and the model is described in `doc/model.rst`.

## Block diagram

```
 rf_p, rf_n ──> lnta ──(Cc)──────────────> switch_quad ──> tia (I) ──> bb_ip, bb_in
                 ^                          ^  ^   │
                 │                          │  │   └─────> tia (Q) ──> bb_qp, bb_qn
 lo_p, lo_n ──> lo_input ─> divider ─> lo_driver ─(Cg, Rb to gate_bias <── vg)
                 (CK, CKB)  (I+ Q+ I- Q-)
 bias (constant-gm, start-up) ──> lnta, tia, vcm_bb, gate_bias (Rb returns)
 sequencer (pd, clk) ──> en_bias, en_tia, en_lnta, en_lo, then ready after a fixed count
```

The macro (`circuits/nonquad_macro.spice`) holds the analog top (`circuits/nonquad.spice`) and the routed sequencer (`rtl/sequencer.sv`, written as SPICE on the kit's cells in `circuits/sequencer.spice`). The four enables are internal nets between the two. Every analog testbench instantiates the analog top and drives the enables itself, so that a block is brought up on the bench's own schedule.

`lo_core` holds lo_input, divider, lo_driver and switch_quad, with the input buffer's first two stages behind a supply switch. The switch gates are biased through Rb at vcm_bb plus half of the vg pin (`gate_bias`, fed by the bias block), so the switches turn on at the same point of the gate swing at both ends of the temperature range. The coils are lumped models with a Q of 10 at 2140 MHz.

## Results

The figures below come from the clean-clone CI run of 2026-12-21 on commit 72c1489 (`.ci/run`, which runs `signoff run` on `signoff/nonquad.toml` and `signoff/core.toml`), over the corners tt, slow_cold, slow_hot, fast_hot and fs_cold, unless the row names a make target or another run. The rows of `signoff/nonquad.toml` simulate the whole LO chain (lo_input, divider, lo_driver) and the switch quad from their layout (capacitance only) and every other block from its schematic. In that run `signoff/core.toml` ended SIGNOFF PASS. `signoff/nonquad.toml` ended SIGNOFF ERROR: the frontend bench at fast_hot ran past its time-out, and the model bench at slow_hot found its first window unsettled (cases D21 and D22 of the design review). Both are repaired in later commits, and the model's slow_hot figures below are from a single run of the repaired bench (`signoff sim signoff/nonquad.toml model --corner slow_hot`); the frontend's fast_hot figures have not been read on the rebuilt chain, so its worst corners are taken over the other four. The datasheet's results (`doc/datasheet_results.md`) are still those of the run on d8b31b0, because their generator refuses a run with a missing corner.

| Figure | tt | Worst corner | Limit | From |
|---|---|---|---|---|
| Conversion gain, RF pins to I output at LO + 2 MHz | 34.22 dB | 32.67 dB (slow_cold) | at least 28 dB | model from block benches |
| Gain spread over the corners | | 1.87 dB (fast_hot 34.54 dB against slow_cold) | at most 3 dB | model from block benches |
| Wake-up, release of pd to the I/Q envelope within 1 dB | 0.94 us | 0.99 us (slow_hot) | at most 2 us | model, sequencer slots and block start-ups |
| Conversion transconductance Gc, tone at the LO | 33.3 mS | 25.7 mS (slow_cold; fast_hot not read) | at least 10 mS | whole circuit |
| Model Gc against the whole circuit | +0.02 dB | +0.08 dB (slow_cold; fast_hot not read) | within 1 dB | frontend bench, block analyses in the same run |
| Divider periods not one-hot, last 16 LO periods | 0 | 0 (four corners; fast_hot not read) | 0 | whole circuit |
| Receive power | 30.2 mW | 48.2 mW at fast_hot in the run on d8b31b0 (no limit there) | at most 32 mW at tt | whole circuit |
| Power-down supply current, LO driven (vdda only, without the vg pin's current) | | 3.78 uA (fast_hot) | at most 10 uA at fast_hot | whole circuit |
| DSB noise figure at 2 MHz (.noise estimate) | 3.12 dB | 4.45 dB (slow_hot) | at most 7 dB | LNTA and held-on switch with TIAs, baseband impedance from a running lo_core |
| I/Q phase error of the switch gate edges, 3 sigma of 30 samples | -2.26 to +1.91 deg | (tt only) | within 1.5 deg | lo_core with TIA inputs, missed (fourth attempt, sigma 0.694 deg) |
| Differential phase margin, lowest loop, both loads | 68.2 deg | 65.4 deg (fast_hot) | at least 45 deg | biquad |
| Common-mode phase margin, lowest loop, both loads | 60.3 deg | 56.1 deg (fast_hot) | at least 45 deg | biquad |
| Bias start-up to 95%, after enable and after a slow supply ramp | 25 ns | 42 ns (slow_hot) | at most 1000 ns | bias with its vcm_bb load |
| TIA start-up to 10 mV of vcm_bb | 210 ns | 406 ns (slow_cold) | at most 1000 ns | biquad |
| Sequencer testbench failures, unknown outputs | 0, 0 | | 0 | RTL in Icarus |
| Sequencer slack, slow and fast corner, 5% derate; routing violations | | 0.402 and 0.141 ns; 0 | at least 0; 0 | routed sequencer |
| Divider periods not one-hot, drawn core | 0 | 0 (every core corner) | 0 | lo_core with the whole LO chain and switch quad extracted |
| S11 across the band (stretch) | | -12.2 dB (slow_cold) | at most -10 dB | balun and LNTA |
| Image rejection, 30 samples (stretch) | 36.96 to 58.02 dB | | at least 35 dB | model, met on every sample |

Every figure except those of the drawn core, the model's and the sequencer's is from the schematic with the drawn LO chain and switch quad extracted. On the third attempt's chain (the drawn divider and switch quad only), the whole circuit with the tone at LO + 2 MHz (`make lo-plus-2mhz`, `runs/lo_plus_2mhz_*.txt`) reads 34.41 dB at tt and 32.82 dB at slow_cold against the model's 34.40 and 32.95 dB, with an I/Q phase error of -0.02 and -0.22 deg; its Q over I gain imbalance of 0.15 dB at slow_cold is not in the model (case D14).

The whole-circuit bench reads its figures over two windows, 155 to 175 ns and 175 to 195 ns after `en_lo` rises at 3 ns, which agreed within 0.04 dB and 0.004% at every corner in the run on d8b31b0. Without a row it also prints, at the switch threshold of each corner's own vcm_bb (vcm_bb + 0.45 V), the gate dead time and overlap:

| Corner | Dead time | Overlap |
|---|---|---|
| tt | 0 | 36.2 ps |
| slow_cold | 0 | 56.8 ps |
| slow_hot | 0 | 53.1 ps |
| fast_hot | not read | 29.7 ps in `signoff/core.toml`'s lo_core bench |
| fs_cold | 0 | 38.6 ps |

Against the vg pin, `make vg-sweep` (`runs/vg_sweep.txt`, schematic with the divider and switch quad extracted, on the third attempt's LO chain; not repeated on the rebuilt chain) reads:

| vg set | tt: Gc, gate overlap, NF | slow_cold: Gc, gate dead time or overlap, NF |
|---|---|---|
| 0.25 V | 33.3 mS, 6.5 ps, 2.61 dB | 23.9 mS, 8.9 ps dead, 2.72 dB |
| 0.35 V | 33.5 mS, 10.4 ps, 2.65 dB | 25.2 mS, 2.1 ps dead and 0.9 ps overlap, 2.78 dB |
| 0.45 V | 33.6 mS, 14.2 ps, 2.70 dB | 26.1 mS, 7.9 ps, 2.83 dB |
| 0.55 V | 33.7 mS, 18.0 ps, 2.75 dB | 26.7 mS, 13.4 ps, 2.90 dB |
| 0.65 V | 33.8 mS, 21.8 ps, 2.81 dB | 27.1 mS, 19.5 ps, 2.98 dB |

Only 0.45 and 0.55 V keep both corners free of dead time and within 20 ps of overlap; a higher vg buys Gc with overlap and noise. Power moves by less than 0.2% over the sweep.

The I/Q row, the LO chain's start and idle states, the LO chain at 1.04 V at slow_cold, the records not yet repeated on the rebuilt chain and the frontend bench's run time are open; `signoff/pending` gives each reason. The LNTA block's pin Gm at 2140 MHz is printed at the five corners by `make lnta`.

With the whole LO chain extracted, the clean-clone run on 72c1489 ran past 80 minutes (its frontend bench at fast_hot past its 40-minute time-out, with `make lo-corners` sharing the machine for the first 35 minutes) and was stopped in its fault reruns. Before the rebuild, the CI run on d8b31b0 took 42 minutes on 8 cores, with a fresh-clone run of `make` sharing one core for its first 25 minutes, and the clean-clone run on 9e953c4, which ended SIGNOFF PASS on `signoff/core.toml` and SIGNOFF OPEN on `signoff/nonquad.toml` with every planted fault caught, took 41 minutes alone, against the aim of 30; `signoff/pending` holds that as the frontend bench's run time. Its benches took 195 CPU minutes (`python -m nonquad.cputime`): the frontend bench 10.4 to 17.9 minutes a corner, the noise bench 9.5 minutes a corner on average, the model bench 2 minutes a corner, each of the 30 I/Q samples 0.7 minutes and each of the 30 image-rejection samples 1.3 minutes; the planted faults' reruns come on top. The frontend bench's step control is compared with a forced 2 ps step in the note on the frontend step control.

![Conversion gain against baseband frequency](doc/figures/gain_corners.png)

![LO phases at tt](doc/figures/lo_phases_tt.png)

The plots above and in the datasheet are drawn by `python -m nonquad.plots` from the records of the same CI run and of `make lo-plus-2mhz`; the divider outputs and switch gates at tt come from the frontend bench's record (the drawn divider and switch quad extracted, the rest schematic).

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | 1.08 to 1.32 V |
| vss | ground | |
| rf_p, rf_n | input | RF, 100 ohm differential, DC-blocked inside |
| lo_p, lo_n | input | 4.22 to 4.34 GHz differential sine, 1.2 V peak-to-peak, AC-coupled inside |
| vg | input | switch gate bias: the gates sit at vcm_bb plus half of vg; the pin sees 11.2 kohm to twice vcm_bb (0.6 V at tt), so at the default 0.45 V about 13 uA flows out of the pin while the bias runs. With pd high the pin sees 11.2 kohm to vss, so a 0.45 V source drives about 40 uA into it |
| bb_ip, bb_in, bb_qp, bb_qn | output | I and Q baseband, for a load of 0.1 to 5 pF to vss on each pin and at least 20 kohm differential |
| vddd | supply | sequencer supply, 1.08 to 1.32 V |
| pd | input | power-down, active high, asserted asynchronously; high while vddd comes up |
| clk | input | 26 MHz sequencer clock |
| ready | output | a timer that rises 8 clock cycles after en_lo, whatever the analog blocks do |

The enables en_bias, en_tia, en_lnta and en_lo are internal nets of the macro, driven by the sequencer, and are pins of the analog top only (`doc/sequencer.rst` has the sequence).

## Drawn core

`layout/core.py` draws the whole LO chain (lo_input, divider, lo_driver) and the switch quad, with its coupling capacitors and bias resistors, from the kit's PCells (`make layout` writes the GDS under `build/layout/`). The eight switches sit in one common-centroid row, Cg and Rb are rows of four with a dummy at each end, the four phases are mirrored about the centre, and every gate runs in a full-length track of one Metal3 channel between vss shields, so each phase has the same wire. lo_driver holds four copies of one drawn chain, mirrored about the centre in the order of the coupling capacitors, each output under its capacitor, with a tied dummy at both ends of every row. The two sides of lo_input are mirror images of one drawn side. Each stage of lo_input and lo_driver is one multi-finger PCell, which the extraction writes finger by finger, as the schematics do. In `signoff/core.toml` the four cells have zero DRC errors and an LVS match, and lo_core with all four extracted is one-hot at its four corners. The rows of `signoff/nonquad.toml` simulate all four from their extraction.

| Cell | Size | Wiring, extracted (total on the net) |
|---|---|---|
| switch_quad | 208.2 x 82.0 um | 49.5 to 49.7 fF on each gate |
| lo_input | 71.0 x 47.1 um | 8.55 fF on ck and on ckb, 21.8 fF on each first-stage output, 14.4 fF on each second-stage output |
| divider | 30.7 x 27.4 um | 17.3 to 18.0 fF on each output, 9.3 to 9.5 fF on ck and ckb |
| lo_driver | 158.0 x 19.9 um | 6.34 to 6.36 fF on each input, 13.64 fF on each output |

The wiring figures are sums of the capacitances that `signoff extract signoff/core.toml CELL` writes for each net in `build/extracted/CELL.spice`. The nets between the cells are not drawn.

![Drawn LO chain and switch quad](doc/figures/core_layout.png)

The picture is drawn by `klayout -zz -r doc/figures/core_layout.py` after `make layout`.

## Operating conditions

| Quantity | Range |
|---|---|
| vdda | 1.08 to 1.32 V at the pin, fed through at most 1 nH and 0.3 ohm (bond wire and package); the benches use exactly that feed |
| Temperature | -40 to 85 C |
| LO input | 4.22 to 4.34 GHz, 1.2 V peak-to-peak differential through 50 ohm a side |
| vg | 0.45 V from a low-impedance source (the benches use 1 kohm) |
| Baseband load | 0.1 to 5 pF to vss on each pin, at least 20 kohm differential |

lo_core carries 38 pF of decoupling on vdda in four branches, each behind 16 ohm of rppd, so that the bank damps the package inductance instead of ringing with it near the LO.

## Use

Two commands set up and run everything on a fresh machine, from the project root with the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | builds the Python environment under `build/`, draws the core and runs the whole front end at typical, printing Gc, the one-hot count, the power and the model's Gc against the circuit's; it exits 0 when every row of that bench is met |
| `make check` | builds everything from source, runs the tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`make check` draws the core first (`make layout`), because `signoff/core.toml` and the rows of `signoff/nonquad.toml` read the GDS. Sweeps too long for CI are make targets whose records are committed under `runs/`, failures too:

| Target | Record | What it runs |
|---|---|---|
| `make lo-corners` | `runs/lo_corners.txt` | lo_core at 4.22 and 4.34 GHz at tt, slow_cold, fs_cold and sf (1.08 V, -40 and 85 C); fails unless every corner is one-hot |
| `make crossed-corners` | `runs/crossed_corners.txt` | each block's shortest bench at sf at 1.08 V at both temperatures, ff at 1.08 V and 85 C, ss at 1.32 V and -40 C, tt with wcs and with bcs passives, ss with bcs passives at both temperatures, and ff with wcs passives, judged against the locked rows |
| `make vg-sweep` | `runs/vg_sweep.txt` | Gc, power, gate dead time, overlap and on-time, and the noise figure, against vg from 0.25 to 0.65 V at tt and slow_cold |
| `make noise-impedance` | `runs/noise_impedance.txt` | a 20 MHz current into the I TIA inputs of the running whole circuit at tt, slow_cold and slow_hot, against the baseband impedance of the noise bench; fails beyond 20% |
| `make power-down-devices` | `runs/power_down_devices.txt` | every MOS device above 10 nA in power-down at fast_hot |
| `make lo-states` | `runs/lo_states.txt` | the en_lo release with the LO running (CK and CKB never low together for longer than at their crossings in steady operation) and lo_core enabled with no LO (CK and CKB within 60 mV of the rails, divider outputs still) |
| `make iq-phase-200` | `runs/iq_phase_200_CORNER.txt` | 200 fixed-seed mismatch samples of the I/Q phase error at tt, slow_cold and fs_cold, about 6 CPU hours a corner, with the stage split; 3 sigma -4.22 to +4.45 deg at tt, -6.40 to +6.12 at slow_cold and -4.47 to +4.62 at fs_cold, all one-hot, missed |
| `make lo-plus-2mhz` | `runs/lo_plus_2mhz_CORNER.txt` | the whole circuit with the tone at LO + 2 MHz at tt and slow_cold, two baseband periods after settling (about an hour a corner), against the model bench at the same corner: conversion gain and I/Q gain and phase balance |
| `make sequencer-spice` | `runs/sequencer_spice.txt` | the sequencer's flow, its routed netlist written as SPICE (`circuits/sequencer.spice`), and that netlist on transistors from the release of pd at tt, slow_cold and fast_hot |

`make lnta` prints the LNTA block's pin Gm at the five corners and is part of `make check`.

The project needs `signoff`, the sign-off command of this design flow (`signoff help`), as well as ngspice 45 with the kit's OSDI models, Icarus Verilog, the kit's OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and OpenSTA, GNU make and Python 3 with venv. Only `SIGNOFF PASS` on the last line of a `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which holds every row that is not met yet and every part that is not built yet.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, hand-written SPICE on sg13_lv MOS, cap_cmim and rppd; the macro's netlist and the sequencer's, generated from its flow |
| `rtl/` | the sequencer in synthesisable SystemVerilog |
| `flow/` | the sequencer's settings for the kit's stock OpenROAD flow |
| `layout/` | the klayout.db script that draws the divider and the switch quad |
| `benches/` | ngspice testbenches, the model's block benches in `benches/model/`, the sequencer's Icarus testbench in `benches/logic/`, and bench-only parts in `benches/parts/` |
| `model/` | the model of conversion gain, wake-up, I/Q balance and image rejection, and the command benches that simulate its blocks |
| `nonquad/` | measurement code: edge phase, one-hot count and on-time, the I/Q error split by stage, baseband fits of Gc and of the LO + 2 MHz gain and I/Q balance, noise combining and the injected impedance, the power-down device list, the CK and CKB release, current probes inside the analog top, the sequencer's benches, and the datasheet's tables and plots |
| `tests/` | known-answer tests of the measurement code and the model, with their inputs in `tests/cases/` and tool output in `tests/fixtures/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (`nonquad.toml` of kind models, `core.toml` of kind analog for the drawn core), the locked limits and the pending list |
| `doc/` | datasheet, model and sequencer pages, design review table, the I/Q variance split, the notes on each design failure met, and the figures with their scripts |

The measurement code and the model use numpy and scipy, installed from the package index into `build/venv`.
