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

RESULTS_TABLE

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
