# Datasheet and plot cases

The files in this folder are synthetic, in the layout that `signoff` and the make targets write, for `tests/test_datasheet.py` and `tests/test_plots.py`. Where a figure repeats one of a recorded run (the tt and slow_cold noise parts, the supply currents at tt and slow_cold, the 200-sample summaries) it is typed in from `runs/`, and every other figure is made up.

| Path | What it holds |
|---|---|
| `config/nonquad.toml`, `config/limits.toml` | a configuration of three corners (tt, slow_cold, fast_hot) and seven rows, one with a bar in its text, one of 3 samples with a 3 sigma statistic, one at fast_hot alone, one stretch row and one on a testbench with `no_corners`, read through an include |
| `config/core.toml` | a configuration of kind analog with the corners tt and fs_cold and one row |
| `run_known/spec/` | `values.csv` and `table.md` of the first configuration (the 3 sigma pair high value first, the model row not measured, the stretch row not run), `cells.spice` of each run with the divider and switch_quad extracted, the noise testbench's `post.log` at each corner, three I/Q samples of -0.9, +0.3 and +0.9 degrees, the frontend testbench's `command.log` at each corner, and a whole-circuit record at tt of four 25% pulses at 2140 MHz |
| `run_core/spec/` | the analog configuration's `values.csv` and `table.md`, with both cells extracted |
| `run_model/spec/model/` | the model testbench's `command.log` at tt (32 dB) and slow_cold (30 dB) with its TIA record: 5 ohm input and 1600 ohm over a pole at 4 MHz on seven frequencies, so the gain falls by 13.18 dB from 2 to 20 MHz |
| `run_model_off/spec/model/tt/` | the same at tt with a printed 20 MHz gain 6 dB off the TIA record |
| `runs/` | records of the make targets: LO + 2 MHz at tt and slow_cold, 200-sample I/Q summaries at tt and slow_cold, and a vg sweep of two points at two corners |
| `runs_bad_value/`, `runs_wrong_corner/`, `runs_no_source/` | the LO + 2 MHz record at tt with gain_db=none, with its line naming slow_cold, and with no source in its header |
| `records/` | a 200-sample summary whose upper bound is twice the mean plus 3 sigma, vg sweeps with a traceback line, with one noise line missing and with a garbled Gc, and an LO + 2 MHz record of a failed run |
| `values/` | `values.csv` with a garbled value, without the netlist column, with an unknown netlist, corner, row and unit, and the 3 sigma pair in each order |
| `tables/` | `table.md` with an unknown status, a line of six cells and a row text that no row has |
