# Nonquad datasheet

Nonquad is a direct-conversion receive front end for WCDMA band I (2110 to 2170 MHz) on IHP SG13G2, delivered as a hard macro. A differential cascode LNTA drives a current-mode passive mixer of eight NMOS switches, and Tow-Thomas biquad TIAs turn the I and Q baseband currents into voltages. The switches are clocked by a divide-by-2 of two latches with clocked PMOS pull-ups, whose four outputs are one-hot, at 25% duty and in quadrature. A constant-gm bias on rppd sets the currents and tracks the TIA feedback resistors. A sequencer on the kit's standard cells, clocked at 26 MHz, brings the blocks up in order after the power-down pin is released.

The macro (`nonquad_macro`) contains the analog top (`circuits/nonquad.spice`) and the sequencer (`rtl/sequencer.sv`). The four block enables `en_bias`, `en_tia`, `en_lnta` and `en_lo` are internal nets between the two and are not pins.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | analog and LO supply |
| vddd | supply | sequencer supply |
| vss | ground | common ground |
| rf_p, rf_n | input | RF input, 100 ohm differential, DC-blocked inside |
| lo_p, lo_n | input | LO at twice the channel frequency, differential sine, AC-coupled inside |
| vg | input | switch gate bias. The gates sit at vcm_bb plus half of vg, and the pin sees 11.2 kohm to twice vcm_bb (0.6 V at tt), so at 0.45 V about 13 uA flows out of the pin while the bias runs. With pd high the pin sees 11.2 kohm to vss, so a 0.45 V source drives about 40 uA into it |
| bb_ip, bb_in | output | I baseband, differential |
| bb_qp, bb_qn | output | Q baseband, differential |
| pd | input | power-down, active high, asserted asynchronously |
| clk | input | 26 MHz sequencer clock |
| ready | output | a timer that rises 8 clock cycles after en_lo, whatever the state of the analog blocks |

## Operating conditions

| Quantity | Range |
|---|---|
| vdda, vddd | 1.08 to 1.32 V at the pin. vdda may be fed through at most 1 nH and 0.3 ohm (bond wire and package) |
| Temperature | -40 to 85 C |
| RF source | 100 ohm differential, through a balun |
| LO input | 4.22 to 4.34 GHz, 1.2 V peak-to-peak differential, through 50 ohm a side |
| vg | 0.45 V from a low-impedance source |
| clk | 26 MHz |
| Baseband load | 0.1 to 5 pF to vss on each pin, at least 20 kohm differential |

The sign-off simulates at the five corners below, which reach both ends of the supply and temperature ranges, except for the rows that the specification bounds at one corner. Process corners apply to the MOS devices, and res, cap and hbt to the kit's passives.

| Corner | Process | vdd | Temperature | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |
| fs_cold | fs | 1.08 V | -40 C | typical |

## Power-up and power-down

`pd` must be high while vddd comes up, because the sequencer's registers have no other reset. Asserting `pd` clears every register at once, so every enable and `ready` fall together and the analog blocks cut every current branch. The release of `pd` is synchronised to `clk`, and the sequencer then raises the enables in order, each a fixed number of cycles after the one before.

| Output | Clock edge after the release | Time after the release |
|---|---|---|
| en_bias | 2 | 38 to 77 ns |
| en_tia | 7 | 231 to 269 ns |
| en_lnta | 17 | 615 to 654 ns |
| en_lo | 19 | 692 to 731 ns |
| ready | 27 | 1000 to 1038 ns |

The slot counts are set in the RTL, and the Sequence section of Power-up sequencer gives the start-up that each slot covers. `ready` rises on time even when a block has not started, for example with no LO. The wake-up time, from the release of `pd` until the I/Q envelope of a tone at LO + 2 MHz is within 1 dB of settled, is a figure of the model and must be at most 2 us at every corner.

## Supply current

The frontend testbench runs the whole circuit on transistors and prints the current of each block's supply branch. The figures below are from the clean-clone CI run on commit d8b31b0, at vg = 0.45 V, with the drawn divider and switch quad extracted and the other blocks from their schematics, before the LO chain was rebuilt. On the rebuilt chain, drawn and extracted, the run on commit 72c1489 read a receive power of 30.2 mW at tt with lo_core at 11.0 mA, and lo_core at 8.29, 8.39 and 9.14 mA at slow_cold, slow_hot and fs_cold. Receive power is taken at the vdda pin, through the package feed.

| Block | tt (mA) | slow_cold (mA) | slow_hot (mA) | fast_hot (mA) | fs_cold (mA) |
|---|---|---|---|---|---|
| bias | 0.333 | 0.202 | 0.288 | 0.493 | 0.250 |
| LNTA | 6.18 | 3.22 | 4.54 | 10.08 | 4.49 |
| lo_core (LO input, divider, drivers) | 10.37 | 6.61 | 7.12 | 14.21 | 8.06 |
| TIA, I | 3.93 | 2.24 | 3.45 | 6.02 | 2.74 |
| TIA, Q | 3.93 | 2.24 | 3.46 | 6.02 | 2.74 |
| Receive power | 29.5 mW | 15.6 mW | 20.3 mW | 48.2 mW | 19.6 mW |

The receive power must be at most 32 mW at tt. In power-down, with the LO still driven, the same run read 3.72 uA from vdda at fast_hot, against at most 10 uA there. The current into the vg pin is not included in this figure. The sequencer's supply vddd is not in these figures.

## Results

The results tables are generated from a sign-off run by `python -m nonquad.datasheet` into `doc/datasheet_results.md`, whose first line names the run folders that made it. They give every row of the specification at each corner, with its limit, its status and whether it comes from the model, the schematic or an extracted layout, and beside the rows the supply current of each block and the model's block figures at each corner.

The plots are drawn by `python -m nonquad.plots RUN_FOLDER doc/figures`, from the same run folder and from the records under `runs/`. Each plot's title says whether it shows the model, the schematic or an extraction.

| Plot | What it shows | Drawn from |
|---|---|---|
| `gain_corners.png` | conversion gain from the RF pins to the I output against baseband frequency, the model at each corner, with the whole circuit's gain at LO + 2 MHz as points | the model testbench of the run, and `runs/lo_plus_2mhz_*.txt` |
| `noise_corners.png` | DSB noise figure at 2 MHz at each corner, with the noise factor split by source | the noise testbench of the run |
| `iq_phase_samples.png` | histogram of the I/Q phase error of the row's mismatch samples, beside the mean and 3 sigma of the 200-sample runs | the iq_phase samples of the run, and `runs/iq_phase_200_*.txt` |
| `lo_phases_tt.png` | divider outputs and switch gates at tt | the frontend testbench's record at tt |
| `vg_sweep.png` | Gc and noise figure against vg at tt and slow_cold | `runs/vg_sweep.txt` |
| `core_layout.png` | the drawn switch quad, lo_driver, divider and lo_input | `klayout -zz -r doc/figures/core_layout.py` after `make layout` |

The plots below were drawn from the clean-clone CI run on commit d8b31b0 and from `runs/lo_plus_2mhz_*.txt`, `runs/iq_phase_200_*.txt` and `runs/vg_sweep.txt`, and the results tables from the same run.

![Conversion gain against baseband frequency](figures/gain_corners.png)

![Noise figure by corner](figures/noise_corners.png)

![I/Q phase error of the mismatch samples](figures/iq_phase_samples.png)

![LO phases at tt](figures/lo_phases_tt.png)

![Gc and noise figure against vg](figures/vg_sweep.png)

![Drawn LO chain and switch quad](figures/core_layout.png)

## Tank detuning

The LNTA's LC load is tuned by a fixed capacitor, and its resonance moves with the process and temperature corners. Seen from the switches, the LNTA is a Norton source whose current divides between its own output impedance (the tank in series with Cc) and the switched network's RF input impedance, so a detuned tank both lowers the share that reaches the switches and rotates the RF node. The model's block benches read at 2140 MHz:

| Corner | LNTA output impedance | Share into the network | Model Gc | Gain at LO + 2 MHz |
|---|---|---|---|---|
| tt | 739 - j58 ohm | 0.891 | 33.3 mS | 34.40 dB |
| slow_cold | 504 - j407 ohm | 0.822 | 25.9 mS | 32.95 dB |
| slow_hot | 476 - j393 ohm | 0.821 | 27.2 mS | 33.44 dB |
| fast_hot | 508 + j279 ohm | 0.898 | 37.5 mS | 34.63 dB |
| fs_cold | 757 - j40 ohm | 0.881 | 31.2 mS | 33.82 dB |

The figures are the model bench's in the clean-clone CI run on commit d8b31b0 (schematic with the drawn divider and switch quad extracted), the output impedance with the 30 fF wire loads of the analog top. At tt the tank resonates just below 2140 MHz with those loads. At the slow corners its impedance turns capacitive and the share into the network falls by about 8%, which with the slower switches costs 1.45 dB of gain at slow_cold against tt. The gain stays 4.95 dB above its 28 dB limit there, and the spread over the corners is 1.68 dB against at most 3 dB. The tank is neither centred at 2140 MHz nor trimmed, which is left for a later revision.

## I/Q phase error

The I/Q phase error is taken at the rising edges of the four switch gates, untrimmed, and the specification bounds it to 1.5 degrees at 3 sigma of 30 fixed-seed mismatch samples. The row is not met. In the clean-clone CI run on commit 72c1489, with the whole LO chain drawn and extracted, the 30 samples at tt read -2.26 to +1.91 degrees (sigma 0.694), which is the fourth recorded attempt. Every sample was one-hot with 35.3 to 38.1 ps of overlap at the switch threshold. The spread is now shared by every stage: lo_input 0.44 degrees, the divider 0.30 and the four driver stages 0.16 to 0.21. The longer runs of 200 samples below (`make iq-phase-200`) were taken on the third attempt's chain, with only the divider and switch quad drawn, and have not been repeated on the rebuilt chain.

| Corner | Samples | Sigma | 3 sigma range | Start |
|---|---|---|---|---|
| tt | 200 | 1.445 deg | -4.22 to +4.45 deg | before the gate bias settled |
| slow_cold | 200 | 1.713 deg | -5.05 to +5.23 deg | gate bias settled |
| fs_cold | 200 | 1.515 deg | -4.47 to +4.62 deg | before the gate bias settled |

On that chain the variance was spread over lo_input and the four driver stages, 16 to 30% each, mostly from the one length deviation that the kit draws for each device instance in the driver stages that decided the gates' rising edges (case S1 of the design review), and at slow_cold 104 of the 200 seeds showed dead time between the gates. The note on the I/Q phase variance by stage gives the split, its method and the fourth attempt.

## Open items

`signoff/pending` lists every row and part that is not met or not built yet, with its reason. Those that bear on the use of the macro are:

| Item | State |
|---|---|
| I/Q phase error | missed at tt (3 sigma -2.26 to +1.91 deg on the rebuilt chain), and in the 200-sample runs of the third attempt's chain |
| Image rejection (stretch) | met on the rebuilt chain, 36.96 to 58.02 dB over the 30 samples at tt |
| LO release | CK and CKB are both low for 16.1 ps at slow_cold after en_lo rises, against 10.3 ps in steady operation; tt and fs_cold meet it (`runs/lo_states.txt`) |
| lo_core with no LO | CK and CKB sit at mid-rail at tt, fast_hot and fs_cold and both at vss at slow_cold and slow_hot, the divider does not stand still, and lo_core draws 3.6 to 11.7 mA (`runs/lo_states.txt`) |
| Supply at 1.04 V | at slow_cold the LO chain is not one-hot at 4.34 GHz (`runs/lo_corners.txt`) |
| Tank | neither centred nor trimmed |
