Design review
=============

The plan was reviewed twice before design, the first landing once after it (cases L1 to L4), and the second landing, with the drawn core, once more (cases S1 to S6). Each row below is a failing case that a reviewer showed, its severity, what was done about it, and the test or run that covers it. A case whose cover is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Scaling every switch-plus-TIA noise source by the 25% duty read the TIA share of the noise factor four times too low, and a held-on switch that sees only Cc gives the op-amp a noise gain near 1 instead of about 8.
     - high
     - Only the LNTA carrier noise goes through the mixer's (sqrt(2)/pi)^2 per sideband, both sidebands counted, and it enters at the TIA inputs. Switch channel noise is weighted by the measured on-time of a gate. Feedback resistor, op-amp and CMFB noise are not weighted. The held-on switch's RF side is ended in the baseband impedance that the bench measures at 39.6 MHz in a running lo_core on a second LNTA.
     - ``tests/test_noise.py`` (feedback resistors alone return 8kT R_F, a noiseless LNTA returns the TIA noise unchanged, class shares, duty weighting, injection fit) and bench ``noise`` at every corner. ``make noise-impedance`` injects 20 MHz into the I TIA inputs of the running whole circuit at tt, slow_cold and slow_hot and compares; on the present LO chain they agree within 0.1% at tt, 1.2% at slow_cold and 1.3% at slow_hot (``runs/noise_impedance.txt``). The injection also finds 5.7% of the injected current crossing into the Q inputs at tt and 38 to 42% at slow_cold and slow_hot, where the slow gate edges keep an I and a Q switch partly on together around each hand-over; the noise bench's measured impedance includes that path.
   * - R2
     - With one bias return for all eight gates, a ``.noise`` operating point has every switch off, or every switch on and the TIA inputs shorted.
     - high
     - ``switch_quad`` has one rppd return for each phase. The noise bench drives the on phase's return to the transient high gate level (vg plus 0.75 k vdda, k from the coupling at the LO) and the others to the low level.
     - Bench ``noise`` prints ``gate_on_gap_mv`` (the on level of the running I+ gate, at which both held phases are set, against the running I- gate's own on level, 0.11 to 1.75 mV over the corners; case S6) and ``nf_phase_gap_db`` (I+ on against I- on). The 0.12 dB gap at slow_cold came from two runs that started from transient operating points after gmin and source stepping failed; with nodesets the two phases agree within 1e-7 dB at every corner.
   * - R3
     - Current sources switched off at their gates leak tens of uA at fast_hot, and an LO chain with no off state keeps switching while powered down.
     - high
     - Every branch is cut in series. ``lo_core`` sits behind a PMOS supply switch, with CK and CKB held at vdda and the divider outputs held low while ``en_lo`` is low.
     - Bench ``power_down`` at fast_hot with the LO driven prints the total and each block's current, and lists every MOS device above 10 nA at the operating point with the LO at rest (``nonquad.leakage``, ``tests/test_leakage.py``, ``make power-down-devices``). The en_lo release is measured by bench ``lo_release`` (``make lo-states``): CK and CKB are both low for 4.6 to 7.5 ns after the release, so the fix is not yet met (pending, case D5).
   * - R4
     - The TIA op-amps can hold each other with their outputs high and the PMOS input pairs off.
     - high
     - TIA outputs are held at vss while ``en_tia`` is low, and a bleed current in the first stage lets the output drivers pull the outputs down even with the input pair off.
     - Bench ``tia_startup`` (outputs held low, preset to mid-supply and to vdda, bias and vcm_bb from the bias block), which also fails when an operating point nodeset to vdda does not return to the normal point.
   * - R5
     - The I/Q phase budget left 0.2 degrees of margin, less than the error of a 30-sample estimate and less than the growth at slow edges.
     - high
     - Random part held to 0.9 degrees at tt, with pull-ups, first driver stages and lo_input sized for the slow corners.
     - Bench ``iq_phase`` on 30 fixed seeds, which still misses (pending, case L2). ``make iq-phase-200`` ran 200 seeds at tt: sigma 1.445 degrees, 3 sigma -4.22 to +4.45 degrees, every sample one-hot with a figure (``runs/iq_phase_200_tt.txt``). The 30 seeds of the row read a sigma of 0.945, a narrow draw, so a 30-sample figure can read a third low. At slow_cold 200 seeds read -6.40 to +6.12 degrees and at fs_cold -4.47 to +4.62, all one-hot.
   * - R6
     - Figures read during start-up came out about 0.7 dB low.
     - medium
     - The frontend bench starts from an operating point with bias, TIAs and LNTA on and lo_core off, raises ``en_lo`` at 3 ns, and reads two windows from 155 ns that must agree within 0.1 dB and 1%.
     - Bench ``frontend``: the run fails when the windows disagree.
   * - R7
     - Gc could be read per pin, and a single channel moves with the RF-to-LO phase.
     - medium
     - Gc is the magnitude of the complex I and Q differential input current over the RF pin amplitude, in every bench.
     - ``tests/test_baseband.py`` (0, 37 and 90 degrees, half currents, p and n swapped, swapped I and Q with an offset tone, missing channel).
   * - R8
     - The gain budget left out the coil loss.
     - medium
     - Pin Gm is taken from the match with the coil loss included.
     - ``make lnta`` (part of ``make check``) prints the LNTA bench's ``gm_ms`` at each corner: 73.9 mS at tt, 59.9 to 83.2 mS over the corners.
   * - R9
     - An AC-coupled gate swings k vdda, and with vg of 0.3 V every switch was off at each hand-over at slow corners.
     - medium
     - The gates are biased at vcm_bb plus half of vg (``gate_bias``), so the switch threshold keeps its place on the gate swing as vcm_bb moves with temperature, and the default vg is 0.45 V. No corner shows dead time.
     - Benches ``frontend`` and ``iq_phase`` print ``dead_time_ps``, ``overlap_ps`` and the on-time of each gate at each corner's vcm_bb + 0.45 V, and ``make vg-sweep`` records them with Gc and noise against vg at tt and slow_cold.
   * - R10
     - The CI time counted samples and planted faults once.
     - medium
     - Runs are counted as benches times corners times samples, and each planted fault will be aimed at a bench under 2 minutes.
     - ``.ci/run`` prints the CPU time of each bench. The clean-clone run on 1c970de took 27 minutes on 8 cores (184 CPU minutes of benches); the frontend bench still takes 10 to 17 minutes a corner against 8 (pending, case D3).
   * - R11
     - With no LO the divider state was undefined and ``ready`` still rose.
     - low
     - The cross-coupled pair in ``lo_input`` splits CK and CKB to the rails with no LO. ``ready`` is a timer and will be documented so.
     - Bench ``no_lo`` at all five corners (``make lo-states``): CK and CKB stop 34 to 376 mV short of the rails (173 mV at tt) and lo_core draws 1.8 to 10.6 mA. Nothing toggles. Not met (pending, case D5).
   * - P1
     - No corner had slow NMOS with fast PMOS, where the divider's clocked pull-ups are strong against its sense pairs, and nothing ran at the 4.34 GHz band edge.
     - high
     - The divider is checked at sf (1.08 V, -40 and 85 C) and fs_cold at 4.22 and 4.34 GHz.
     - ``make lo-corners``, recorded in ``runs/lo_corners.txt``: no one-hot error at any of its nine corners and frequencies.
   * - P2
     - No load was given for the baseband outputs, so the stability rows could pass with almost none.
     - high
     - Each baseband output is specified for 0.1 to 5 pF to vss and a differential resistance of at least 20 kohm, and benches use the heavy end, stability both ends.
     - Bench ``stability`` at both load ends, with bias and vcm_bb from the bias block, and the frontend, noise and tia_startup benches at the heavy end.
   * - L1
     - At the switch threshold each gate was on for 37% of the period at tt and 43% at slow_cold, so I and Q switches overlapped for 57 to 84 ps, and the noise bench's ideal baseband impedance was 35% high at tt.
     - high
     - The noise bench measures its impedance in a running lo_core (case R1). The divider and drivers now run from vdda (case D1), the driver narrows the pulse mildly, and the gate bias follows vcm_bb (case D8). The frontend bench at vg 0.40 V read 3.6 to 12.4 ps of overlap and no dead time over the five corners; the default vg is 0.45 V.
     - Benches ``frontend`` and ``iq_phase`` (dead time, overlap, on-time), ``make vg-sweep``, ``make noise-impedance``, the note on the switch gate overlap.
   * - L2
     - The I/Q error's sigma of about 1.5 degrees was not attributed by stage.
     - high
     - ``nonquad.stages`` traces every gate edge back through the driver stages, the divider and CK or CKB, and splits the variance over the 30 seeds. With the present chain the row's 30 seeds read a sigma of 0.95 degree (3 sigma -2.81 to +2.86 degrees, third recorded attempt), but 200 seeds read 1.445 degrees (3 sigma -4.22 to +4.45), no narrower than the first chain's 30-seed figures of 1.43 to 1.72. Over the 200 seeds the second driver stage holds 30% of the variance, the third 23%, lo_input 20%, the fourth 19% and the first 16%. Meeting 1.5 degrees needs about eight times less variance. Not met (pending).
     - ``tests/test_stages.py``, bench ``iq_phase`` with samples, the note on the I/Q phase variance by stage.
   * - L3
     - With vdda fed through 1 nH and 0.3 ohm the systematic I/Q error rose from 0.19 to 1.15 degrees at slow_cold, and the switched rails resonated with the feed near the LO.
     - high
     - lo_core carries 38 pF of decoupling on vdda in four branches, each behind 16 ohm of rppd so that the bank damps the feed instead of ringing with it. The frontend, iq_phase, injection and LO-state benches feed vdda through the package model ``supply``.
     - Benches ``frontend`` and ``iq_phase`` at every corner through the package model.
   * - L4
     - The noise bench's operating point fell back to a transient solution, and the stability bench's ``meas`` in a loop could keep an earlier loop's crossing.
     - medium
     - Nodesets on the TIA and op-amp nodes, and the bench fails on a reported fallback or a TIA output more than 10 mV from vcm_bb. Every loop's figures are reset before each ``meas``, and a loop with no crossing fails the bench.
     - Benches ``noise`` and ``stability`` at every corner.
   * - D1
     - With the divider and the switch quad drawn and extracted, lo_core is not one-hot at slow_cold: the wiring adds 13 to 14 fF to each divider output and 8 fF to CK and CKB, and the divider fails on the schematic with 7 and 4 fF more.
     - high
     - The layout cut the output wiring from 22 to 14 fF. The divider has a 14 um pull-up, 10 um sense and 8 um regenerative devices, the input buffer is twice as wide, and the divider and drivers run from vdda instead of a switched rail that lost 30 mV at slow_cold. Only the input buffer's self-biased stage stays behind a supply switch. One-hot at all four core corners with both blocks extracted, and ``signoff/nonquad.toml`` now simulates the drawn divider too.
     - Row ``core_one_hot`` in ``signoff/core.toml``, the one-hot rows of ``signoff/nonquad.toml``, ``make lo-corners``, the note on the divider wire load at slow_cold.
   * - D2
     - The narrowing driver chain stops 20 mV below the slow_cold supply, and in the whole circuit, whose vdda sits a few mV lower, it dropped gate pulses at slow_cold (354 ps of dead time).
     - high
     - With the divider on vdda its outputs reach 1.09 V at slow_cold, and a mild narrowing chain passes the pulse at every corner in the whole circuit behind the package feed. Below the supply range, at 1.04 V, the divider itself is the first to fail.
     - Bench ``frontend`` at every corner, bench ``iq_phase`` at slow_cold, the note on the gate drivers below the corner supply.
   * - D3
     - Letting the truncation error choose the frontend step at its default tolerance read Gc 0.4 dB low at slow_cold.
     - medium
     - Trapezoidal integration with a 100 ps step ceiling and KLU. With ``trtol`` 1 it agreed with the forced 2 ps step within 0.001 dB and 0.01% at slow_cold on the first design; on the present one it took 18 minutes at tt, and the default ``trtol`` now reads Gc within 0.002 dB and power within 0.07% of the forced step at slow_cold in 42% of its time, with the gate overlap 1.0 ps high there.
     - The note on the frontend step control, and the frontend's own two-window check.
   * - D4
     - With mismatch at slow_cold the driver chains lost gate pulses in every sample tried, with either chain.
     - high
     - With the divider on vdda and the present chain, three fixed-seed samples at slow_cold kept every gate pulse and stayed one-hot, with 8.9 to 17.2 ps of overlap and at most 0.8 ps of dead time in the iq_phase testbench, which reads before the gate bias has settled.
     - Bench ``iq_phase`` at slow_cold with samples; ``make iq-phase-200`` at tt, slow_cold and fs_cold (200 seeds each, all one-hot; at slow_cold 90 seeds show gate dead time, case D10).
   * - D5
     - CK and CKB are both low for 5.0 to 8.2 ns after en_lo rises, because the self-biased input stages start with their inputs at 0 V, and with no LO they stop 34 to 376 mV inside the rails.
     - medium
     - Gated output stages, a switch across the first stage, an input precharge and a bias offset were tried, and each failed at one end of the corners. None yet (pending).
     - Benches ``lo_release`` and ``no_lo`` (``make lo-states``), ``tests/test_clocks.py``, the note on the input buffer with no LO and at the release.
   * - D6
     - The noise bench injected the LNTA's converted noise on the far side of the held-on switch, where the termination took about half of it, and once the measured impedance was used the first op-amp alone added 1.6 to the noise factor at tt.
     - high
     - The LNTA noise enters at the TIA inputs, like the signal. The first op-amp's tail current was doubled and its input pair tripled in width, with the Miller capacitors doubled for the same bandwidth.
     - Bench ``noise`` (class shares ``f_*``) and bench ``stability`` at every corner, the note on the noise margin.
   * - D7
     - An unshielded routing channel in the switch quad coupled 15.8 fF between neighbouring gates, unequal by phase, a listed parent cell hid its child's layout, and floating shorted dummies made the operating point singular.
     - medium
     - A vss shield between every two tracks and full-length tracks (gates 49.5 to 49.7 fF, at most 1.5 fF gate to gate), only leaf cells listed with the levels above read by include, and dummies tied to vss.
     - pex and lvs of ``signoff/core.toml``, and each run's cells file, which names the extracted blocks.
   * - P3
     - The locked corners leave out crossings of process, supply, temperature and passives.
     - medium
     - Each block's shortest bench was run at sf at 1.08 V at both temperatures, ff at 1.08 V and 85 C, ss at 1.32 V and -40 C, tt with wcs and bcs passives, ss with bcs passives at both temperatures and ff with wcs passives, first with the first LO chain and again with the present one. Every row held at every crossing both times, and lo_core stayed one-hot with no dead time. On the present design the closest were the common-mode phase margin, 48.9 deg with ss MOS, bcs passives and 85 C, the noise figure, 3.17 dB at sf and 85 C, and the power-down current, 3.73 uA with ff MOS and wcs passives. No row was added.
     - ``make crossed-corners``, recorded in ``runs/crossed_corners.txt``.
   * - D8
     - With a fixed vg the on-time at the threshold spread by 4 to 5% of the period over the corners, more than the 4.3% window between dead time and 20 ps of overlap, because vcm_bb, and with it the threshold, moves from 0.20 to 0.40 V over temperature while the gate swing stays put. A first gate bias network of 22 kohm settled in about 90 ns, slower than the frontend bench's read-out.
     - high
     - ``gate_bias`` puts the gates at vcm_bb plus half of vg, from eight times the bias core current into two 5.6 kohm rppd resistors, which with the four Cg settle with a time constant of about 30 ns at tt and 35 to 60 ns at slow_cold (case S3). The spread fell to about 2% of the period. Over vg from 0.25 to 0.65 V only 0.45 and 0.55 V keep tt and slow_cold both free of dead time and within 20 ps of overlap.
     - Bench ``frontend`` (two read-out windows, dead time, overlap and on-time at every corner), ``make vg-sweep`` (``runs/vg_sweep.txt``), the note on the switch gate overlap.
   * - D9
     - Under a 5 ps step ceiling the truncation error never shortened the I/Q bench's step, and a slow_cold mismatch sample read its I/Q error 0.36 deg away from a forced 0.5 ps step, all of it in the gate-coupling stage.
     - medium
     - The I/Q bench holds trapezoidal steps at 2 ps, which read within 0.03 deg of gear at 1 and 0.5 ps at tt and slow_cold in about 60% of the time. The noise bench's transient, which reads levels and an impedance rather than edges, runs under a 20 ps ceiling and moved its figures by at most 0.1%.
     - The note on the frontend step control; bench ``iq_phase``.
   * - D10
     - With mismatch the gate overlap at tt in the iq_phase bench read 20.6 ps on average with a sigma of 1.6 ps over 200 seeds (16.8 to 25.6 ps, 120 seeds above 20 ps), against 18.7 ps without mismatch in the same bench, which reads before the gate bias has settled; the whole circuit reads 14.2 ps at tt. No seed showed dead time at tt or fs_cold, but at slow_cold 90 of 200 seeds showed dead time at some hand-over, up to 19 ps, where the same bench reads 9.3 ps of overlap without mismatch.
     - medium
     - None yet (pending, in the row of the 200-seed runs). The window is met without mismatch at every corner in the whole circuit; mismatch moves the worst hand-over by a few ps with the same driver mismatch as the I/Q error (case L2), and at slow_cold the 7.9 ps of overlap that the whole circuit has is less than that spread. The bench reads before the gate bias has settled, so the whole circuit's count may differ; it has not been run with mismatch.
     - ``make iq-phase-200`` (``runs/iq_phase_200_tt.txt`` and the sample folders it leaves under ``build/``), the note on the I/Q phase variance by stage.

   * - S1
     - The I/Q spread was put down to gate area, but the kit draws one length deviation of 2 nm sigma for each device instance whatever its width or fingers. At tt one length sigma on the second driver stage's PMOS moves the error by -0.42 deg, on the last stage's PMOS by -0.27, and one threshold sigma on the first stage's NMOS by -0.24; over the four phases these give 1.12 of the 1.445 deg sigma.
     - high
     - lo_input and lo_driver were rebuilt and drawn. Every device that times an edge is written with its fingers as separate instances, as Magic writes them; the driver stages are balanced, so no weak device starts a gate's rising edge; the first driver stage has 8 fingers of 1 um a device, because its threshold times the edge on the divider's slow rise. Both blocks are cells of ``signoff/core.toml`` and have layout keys in ``signoff/nonquad.toml``, so the row is judged on the whole LO chain extracted. The row's 30 seeds read a sigma of 0.694 deg (3 sigma -2.26 to +1.91, against -2.84 to +2.80 before), with the driver stages at 0.16 to 0.21 deg each, the divider at 0.30 and lo_input at 0.44; the row is still missed (fourth attempt, the note on the I/Q phase variance).
     - ``iq_phase`` on its 30 seeds in ``signoff/nonquad.toml`` and ``signoff/core.toml``; the 200-seed records were not repeated on this chain (pending).
   * - S2
     - The LO chain has no margin at slow_cold: a variant with edges about 3% slower lost every gate pulse there, and 90 of 200 mismatch seeds showed gate dead time.
     - high
     - The rebuilt chain, extracted, is one-hot with no dead time at slow_cold (54.8 ps of overlap at the threshold), fs_cold (38.3 ps), fast_hot (29.7 ps) and tt (38.3 ps). The overlap is bounded by the noise figure and by dead time instead of 20 ps; the noise figure read 2.86 to 4.45 dB over the five corners in the clean-clone run on 72c1489 (4.45 dB at slow_hot, with 37.0% on-time), against 7 dB and the 6.0 dB aimed at. At slow_cold with vdda at 1.04 V the chain is not one-hot (case D18), and the 200-seed hand-over record at slow_cold was not repeated.
     - ``make lo-corners`` (``runs/lo_corners.txt``, with 1.04 V at slow_cold), ``iq_phase`` at every corner, bench ``noise``.
   * - S4
     - The LNTA tank resonates at 2156 MHz at tt, about 2073 MHz at slow_cold and 2252 MHz at fast_hot, so at 2140 MHz its output impedance is reactive away from tt, and the reactive RF node rotates the up-converted baseband current into the other channel (37 to 42% of a current injected into the I TIA inputs leaves by Q at the slow corners). The ``lnta`` bench ends the LNTA in 25 ohm and cannot show it.
     - high
     - The model takes the LNTA's complex pin Gm and output impedance (``benches/model/lnta.sp``) and the switched network's RF impedance, complex conversion and baseband impedance with its cross term (``benches/model/network.sp``, a running lo_core driven by the LNTA) from block benches at each corner, and carries the rotation into Gc and the I/Q balance. With the 30 fF wire loads of the analog top the output impedance reads 739-j58 ohm at tt, 504-j407 at slow_cold and 508+j279 at fast_hot. Centring or trimming the tank is left for later, which the datasheet states.
     - Bench ``model`` at every corner, ``frontend`` (``gc_model_error_db``), ``make lo-plus-2mhz`` (``runs/lo_plus_2mhz_tt.txt``, ``runs/lo_plus_2mhz_slow_cold.txt``), ``tests/test_model_frontend.py``.
   * - S5
     - The planned model had no bench for the LNTA's output impedance, the network's RF impedance or the start-up of the LNTA gate bias and of the LO chain with its gate bias, and its gain relation, Gc times the TIA's transimpedance at f, holds only where the TIA's input impedance is small against the network's baseband impedance.
     - high
     - Block benches for each input (``benches/model/``: LNTA, network, TIA, start-up, gate bias recovery), and at LO + f the converted current divided between the network's baseband impedance, with its cross term between I and Q, and each TIA's input impedance, times that TIA's transimpedance (``model.frontend``).
     - Known-answer tests of each relation (``tests/test_model_*.py``), ``gc_model_error_db`` at every corner, bench ``model``.
   * - D11
     - The frontend's model Gc first took the LNTA copy's Norton current as its open-circuit voltage over its output impedance, and read 1.13 dB above the whole circuit at fast_hot (43.1 against 37.8 mS), because the LNTA is not unilateral: with its outputs open its input sees a different load, so the pin voltage of that run is not the pin voltage of the loaded circuit.
     - medium
     - The copy's pin Gm is read into a short across its outputs (a 1 milliohm resistor, opened by ``alter`` for the impedance run), because the mixer's RF impedance of 44 to 150 ohm is close to a short against the tank. On a 45 ns run at fast_hot the error moved from +1.1 to -0.04 dB.
     - Bench ``frontend`` (``gc_model_error_db`` at every corner).
   * - D12
     - The baseband fit took Q lagging I for a tone above the LO, and its known-answer case was written the same way, but with the LO order I+, Q+, I-, Q- a tone above the LO gives I + jQ turning backwards, with Q leading I. The fit at the LO frequency, which every bench used, does not depend on it, so no figure moved; a fit above the LO would have refused the circuit as I and Q swapped.
     - medium
     - ``conversion_gm`` and ``iq_balance`` take Q leading I above the LO, the model uses the same sign, and the case records were regenerated.
     - ``tests/test_baseband.py``, ``tests/test_model_frontend.py``, ``make lo-plus-2mhz``.
   * - D13
     - The sequencer's first slots took the bias start-up of the ``bias_startup`` bench (27 to 43 ns for its own current, with 50 fF on vcm_bb). The model's start-up bench, which enables the bias with every block that it feeds, reads it up in 59 to 144 ns (144 ns at slow_hot), longer than the 3-cycle slot; the LNTA slot of 14 cycles covered the DC blocks, which charge from en_bias and were up long before.
     - medium
     - The slots come from the model bench's start-up figures at the five corners: 5 cycles for the bias, 10 for the TIA and the LNTA's DC blocks (483 ns after en_bias at slow_cold), 2 for the LNTA's cascodes (42 ns worst), and ``ready`` 8 cycles after en_lo. en_lo now rises 692 to 731 ns after the release of pd instead of 1192 to 1231 ns.
     - Bench ``model`` (``wake_up_us`` and every start-up at each corner), bench ``sequencer``, ``make sequencer-spice``.
   * - D14
     - With the tone at LO + 2 MHz the whole circuit reads a Q over I gain imbalance of +0.149 dB at slow_cold (-0.015 dB at tt), which the model, at 0.000 dB, misses by more than the 0.1 dB that its record accepts. The model takes the I/Q balance from the rising edges of the gates only. At slow_cold the Q gates are on for 26.44% of the LO period against 26.09% for I, and the fundamental of a pulse grows as sin(pi d), which alone would give about 0.09 dB; this cause has not been tested.
     - low
     - None yet. The gain and the phase balance agree (32.95 against 32.82 dB, -0.229 against -0.219 deg at slow_cold; 34.40 against 34.41 dB at tt), and the image rejection is a stretch row.
     - ``make lo-plus-2mhz`` (``runs/lo_plus_2mhz_slow_cold.txt``), which exits 1 while the imbalance disagrees.
   * - S3
     - ``iq_phase`` read the gates 20.5 to 28 ns after en_lo while the gate bias still settled. For 5 to 8 ns after the release CK and CKB are both low and all four gates pulse together, which pumps the gate bias node to about 1.0 V, and it recovers with a time constant of 35 to 60 ns at slow_cold; the four gates' own means were also 1 to 4 mV apart, which moves the error by about 0.08 deg per mV. Settled, the overlap was 1 to 3 ps smaller and the error moved by up to 0.27 deg.
     - high
     - The bench starts with en_lo high and runs the chain three times (34 LO periods, 13 periods, then the 10 ns read), each run taking up the previous one's levels at a rising LO zero crossing with each gate's coupling charge set so that its mean sits at the operating point's gate bias. No source is added to the circuit. The post script fails the bench when a gate's mean sits more than 1 mV from vg or vg moves by more than 0.5 mV over the window (``gate_bias_gap_mv``, ``gate_bias_drift_mv``). On seeds 1 and 2 at slow_cold the bench reads +1.040 and -1.452 deg and 7.92 and 14.04 ps of overlap against +1.047 and -1.450 deg and 7.88 and 14.07 ps read after 150 ns. A tt sample takes 56 s of CPU against 90 s before. Re-recorded over 200 seeds at slow_cold: sigma 1.71 deg (2.09 before), 104 seeds with gate dead time, up to 19.1 ps.
     - Bench ``iq_phase`` (``gate_bias_gap_mv``, ``gate_bias_drift_mv``), ``tests/test_post.py``, ``make iq-phase-200`` at slow_cold (``runs/iq_phase_200_slow_cold.txt``); the tt and fs_cold records were taken with the old start and wait for a rerun. The note on the I/Q testbench's gate bias start.
   * - S6
     - The analog top held nine zero-volt sources as current meters between blocks; the noise bench's ``gate_op_gap_mv`` read 0 at every corner by construction; the bias start-up's ramp figure was negative at every corner, and its vcm_bb load was 50 fF against about 1 pF of CMFB gates; ``iq_phase`` and ``lo_core`` end the RF side in 3.75 pF, which is wrong for any current read there.
     - medium
     - The benches that read currents inside the top write ``.probe i(xdut.INSTANCE,TERMINAL)``, which ngspice 45 honours only for top-level instances, and ``nonquad.probes`` writes a copy of the top with the zero-volt sources into the run folder; ``circuits/nonquad.spice`` holds only blocks and wire loads. The noise bench's ``gate_on_gap_mv`` compares the running I+ gate's on level, at which the held phases are set, with the running I- gate's own. The ramp case of ``bias_startup`` is timed from the instant vdda reaches 1.08 V, against 95% of the current that the bias gives with the supply held at 1.08 V, because the current still rises with the supply (11% from 1.08 to 1.2 V at tt), so 95% of the final current measured the rest of the ramp (1230 ns at fast_hot); it reads 0 at every corner, the bias being up 367 to 445 ns before the supply reaches 1.08 V, and the bench prints the literal figure as ``ramp_to_final_ns``. vcm_bb carries the eight CMFB reference devices (1.26 pF at tt) and ib_gate drives ``gate_bias``. ``iq_phase`` and ``lo_core`` keep their 3.75 pF RF node, and no current is read there; the model's network bench is driven by the LNTA.
     - Benches ``frontend``, ``power_down`` (3.72 uA at fast_hot with the probes, as with the meters), ``noise``, ``bias_startup``, ``model``; ``tests/test_probes.py``, ``tests/test_bias_startup.py``; the notes on the current meters in the analog top, the noise bench's gate gap and the bias start-up ramp.
   * - D15
     - The first planted fault of the model drew both LNTA tank capacitors a decade long. The clean-clone CI run on d8b31b0 did not count it as caught: the tank then rings near 725 MHz with a time constant of about 13 ns, so at slow_cold the model's network bench found its windows unsettled (the RF port moved by 1.16% between halves) and stopped with an error, and an error is not a failed row.
     - medium
     - The fault now copies the coupling capacitor's 50 by 50 um into the tank capacitors (3.75 pF for 1.44 pF), a slip of copying the next line. The model bench then runs at every corner and reads 25.6 dB at slow_cold and 26.4 dB at slow_hot against 28. The network bench's settling check is kept as it is.
     - The faults check of ``signoff run signoff/nonquad.toml`` (fault ``tank_cap``); the patched copy run at the five corners.
   * - D16
     - Written one instance a finger, the two-stage input buffer lost the divider at slow_cold: its self-biased first stage has both devices near threshold at its trip point there, so it gave a gain of about 1.1 into the 24/48 um output stage and CK became a sine from 0.09 to 1.06 V.
     - high
     - Three inversions a side: the self-biased first stage, a light second stage (8/16 um) and a 10/20 um output stage on vdda; the cross-coupled pair was removed. With the rebuilt driver, lo_core draws 11.0 mA at tt against 10.4 before.
     - ``iq_phase`` at every corner, ``make lo-corners``; the note on the LO chain written one instance a finger.
   * - D17
     - A driver leaning at every stage toward the device that starts the gate's rising edge widened the gate pulses to 46% of the LO period at tt and 57% at slow_cold (98 and 149 ps of overlap).
     - medium
     - Balanced driver stages; the pulse width comes from the divider and the gate bias.
     - ``iq_phase`` (``on_time_*_pct``, ``overlap_ps``).
   * - D18
     - At slow_cold with vdda at 1.04 V the chain is not one-hot at 4.34 GHz; at 4.22 GHz it is one-hot with no dead time, but the testbench stops with a gate's mean 3.92 mV from vg. The divider's winning output reaches about 0.83 V and the losing output of the active latch, held against its own pull-up, about 0.5 V, and the input buffer's CK and CKB lean low (both low for 17% of the period). Stronger first driver stages, 16 um regenerative devices, 18 um pull-ups and a second input stage with more NMOS each stopped the divider or left it dividing wrongly.
     - high
     - None yet (pending). A divider whose losing output is not held by a device ratio, or an input buffer with gain at slow_cold that does not depend on two stages' trip points agreeing, is the next step.
     - ``make lo-corners`` (``slow_cold_1p04_*``), which exits 1 while the case is open.
   * - D19
     - With pulses on for 30 to 40% of the LO period the I/Q testbench's start, which set the gates' coupling charge for a mean drive of 24%, left a gate's mean 2 to 10 mV from vg at slow_cold after its two short runs, and the post stopped the bench.
     - medium
     - The first run assumes 35%, and a third short run of 13 LO periods was added; the gap read 0.08 mV at slow_cold.
     - ``iq_phase`` (``gate_bias_gap_mv``) at every corner.
   * - D20
     - With no LO the three-stage input buffer leaves CK and CKB at mid-rail at tt, fast_hot and fs_cold (0.53 to 0.70 V), so the divider runs free, and both at vss at slow_cold and slow_hot, where the divider outputs stick between 0.3 and 1.0 V; lo_core draws 3.6 to 11.7 mA. After the release CK and CKB are both low for 16.1 ps at slow_cold against 10.3 ps in steady operation (the two-stage buffer gave 8.2 ns); tt and fs_cold meet the steady figure.
     - medium
     - None yet (pending). An offset of the first stage that holds CK and CKB high with no LO stopped the divider at slow_cold in every value tried.
     - ``make lo-states`` (``runs/lo_states.txt``).
   * - D21
     - In the clean-clone CI run on 72c1489 the model's network bench stopped at slow_hot: its first window's converted current moved by 1.03% between halves against 1%, because the chain's start transient had not died by 17 ns.
     - medium
     - The windows moved 2.5 ns later (first window from 19.5 ns, the injection from 25.5 ns, the second window from 30 ns, the run to 35.8 ns); the bench then reads 33.21 dB and a wake-up of 0.99 us at slow_hot. The settling check is kept as it is.
     - Bench ``model`` at every corner.
   * - D22
     - In the same run the frontend bench at fast_hot did not finish within its 40 minutes, with the whole LO chain extracted and ``make lo-corners`` sharing the machine, so two rows and the model agreement had no value at that corner.
     - medium
     - Every time-out of ``signoff/nonquad.toml`` is doubled (``patience = 2``); the bench's run time stays in the pending list.
     - Bench ``frontend`` at fast_hot in the next clean-clone run.
   * - D23
     - Pin tables gave vg's 13 uA without condition; with pd high the pin sees 11.2 kohm to vss and takes about 40 uA.
     - low
     - Both cases given; the power-down figure excludes vg.
     - None: bench ``power_down`` reads vdda only.
