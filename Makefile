PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LO_CORNERS := tt_4p22 tt_4p34 slow_cold_4p34 slow_cold_1p04_4p22 slow_cold_1p04_4p34 \
	fs_cold_4p22 fs_cold_4p34 sf_cold_4p22 sf_cold_4p34 sf_hot_4p22 sf_hot_4p34

.PHONY: all venv test check lnta cases layout lo-corners iq-phase-200 crossed-corners noise-impedance power-down-devices lo-states vg-sweep sequencer-spice lo-plus-2mhz clean

all: venv layout
	signoff sim signoff/nonquad.toml frontend --corner tt

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

check: test layout lnta
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(PY) -m nonquad.cputime build/signoff; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# pin Gm of the LNTA block at each corner, printed beside the sign-off rows
lnta: venv
	@for corner in tt slow_cold slow_hot fast_hot fs_cold; do \
		signoff sim signoff/nonquad.toml lnta --corner $$corner 2>&1 | grep "^lnta $$corner:" \
			|| { echo "lnta $$corner: no figures"; exit 1; }; \
	done

cases: venv
	$(PY) tests/cases/make_cases.py

# drawn LO chain and switch quad, written to build/layout by KLayout's Python
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/core.py build/layout

# divider at the band edges and the skewed corners, two corners at a time, each
# in its own folder because a designer-mode run empties its folder; every corner
# must be one-hot
lo-corners: venv
	@mkdir -p runs
	@echo "# lo_core one-hot count and gate edges, written by make lo-corners" > runs/lo_corners.txt
	@printf '%s\n' $(LO_CORNERS) | xargs -P 2 -I{} sh -c \
		'signoff sim benches/sweeps/lo_corners.toml iq_phase --corner {} --samples 0 -j 1 --out build/signoff/lo_corners_{} 2>&1 | grep "^iq_phase {}:" || echo "iq_phase {}: no figures"' \
		| sort >> runs/lo_corners.txt
	@cat runs/lo_corners.txt
	@! grep -v '^#' runs/lo_corners.txt | grep -v 'onehot_errors=0,'

# I/Q phase error of 200 fixed-seed samples at each corner, about 6 CPU hours a
# corner, each corner in its own record so that a corner can be run alone; the
# corners run side by side with IQ_200_JOBS cores each, and a sample that printed
# no figure is counted as failed
IQ_200_CORNERS := tt slow_cold fs_cold
IQ_200_JOBS ?= 2

iq-phase-200: venv
	@mkdir -p runs
	@printf '%s\n' $(IQ_200_CORNERS) | xargs -P 3 -I{} sh -c \
		'signoff sim signoff/nonquad.toml iq_phase --corner {} --samples 200 -j $(IQ_200_JOBS) \
			--out build/signoff/iq200_{} > build/iq200_{}.log 2>&1; echo $$? > build/iq200_{}.status'
	@status=0; for corner in $(IQ_200_CORNERS); do \
		record=runs/iq_phase_200_$$corner.txt; \
		echo "# iq_phase error_deg over 200 fixed-seed samples at $$corner, whole LO chain and switch quad drawn and extracted, the rest schematic, written by make iq-phase-200" > $$record; \
		line=$$($(PY) -m nonquad.stages --summary build/signoff/iq200_$$corner/spec/iq_phase 200 1.5 2>&1); \
		echo "iq_phase_200 $$corner: $$line signoff_status=$$(cat build/iq200_$$corner.status)" >> $$record; \
		$(PY) -m nonquad.stages build/signoff/iq200_$$corner/spec/iq_phase 2>&1 | sed 's/^/# /' >> $$record; \
		cat $$record; \
		grep -v '^#' $$record | grep -q 'verdict=met ' || status=1; \
	done; exit $$status

# each block's shortest bench at the crossings of process, supply, temperature and
# passives that the locked corners leave out, judged against the locked rows
CROSSED := sf_cold,sf_hot,ff_low_hot,ss_high_cold,tt_wcs,tt_bcs,ss_bcs_cold,ss_bcs_hot,ff_wcs_hot
CROSSED_BENCHES := bias_startup lnta iq_phase stability tia_startup noise power_down

crossed-corners: venv
	@mkdir -p runs
	@status=0; signoff sim benches/sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) \
		--samples 0 --out build/signoff/crossed > build/crossed.log 2>&1 || status=$$?; \
	{ echo "# block benches at the crossed corners, written by make crossed-corners"; \
		echo "# signoff sim exit status $$status"; \
		grep -E '^[a-z_0-9]+ [a-z_0-9]+: ' build/crossed.log | sort; echo; \
		grep -E '^row ' build/crossed.log; echo; \
		cat build/signoff/crossed/spec/table.md; } > runs/crossed_corners.txt; \
	cat runs/crossed_corners.txt; exit $$status

# baseband impedance of the running circuit from a 20 MHz injection into the I TIA
# inputs, against the noise bench's at the same corner; both must agree within 20%
NOISE_IMPEDANCE_CORNERS := tt slow_cold slow_hot

noise-impedance: venv
	@mkdir -p runs
	@echo "# injection and noise bench, schematic with the drawn LO chain and switch quad extracted, written by make noise-impedance" > runs/noise_impedance.txt
	@status=0; signoff sim benches/sweeps/noise_impedance.toml injection noise \
		--corner $$(echo $(NOISE_IMPEDANCE_CORNERS) | tr ' ' ',') \
		--out build/signoff/nz_impedance > build/nz_impedance.log 2>&1 || status=$$?; \
	echo "# signoff sim exit status $$status" >> runs/noise_impedance.txt; \
	grep -E "^(injection|noise) [a-z_]+: " build/nz_impedance.log | sort >> runs/noise_impedance.txt \
		|| echo "# no figures" >> runs/noise_impedance.txt
	@status=0; $(PY) -m nonquad.noise runs/noise_impedance.txt $(NOISE_IMPEDANCE_CORNERS) \
		> build/nz_impedance_check.txt || status=1; \
	sed 's/^/# /' build/nz_impedance_check.txt >> runs/noise_impedance.txt; \
	cat runs/noise_impedance.txt; exit $$status

# every device above 10 nA in power-down at fast_hot
power-down-devices: venv
	@mkdir -p runs
	@status=0; signoff sim signoff/nonquad.toml power_down --corner fast_hot \
		--out build/signoff/power_down_devices > build/power_down_devices.log 2>&1 || status=$$?; \
	{ echo "# power_down at fast_hot, every device above 10 nA, written by make power-down-devices"; \
		echo "# signoff sim exit status $$status"; \
		grep -E '^(power_down|row) ' build/power_down_devices.log; \
		grep -E '^over 10 nA' build/signoff/power_down_devices/spec/power_down/fast_hot/command.log; \
	} > runs/power_down_devices.txt; cat runs/power_down_devices.txt; exit $$status

# after en_lo is released with the LO running, ck and ckb may be below half the
# supply together no longer than at their crossings in steady operation; with no
# LO, ck and ckb must sit within 60 mV of the rails and the divider outputs must
# move by less than 100 mV, at the five corners
lo-states: venv
	@mkdir -p runs
	@status=0; signoff sim benches/sweeps/lo_states.toml lo_release --corner slow_cold,fs_cold,tt \
		--out build/signoff/lo_release > build/lo_release.log 2>&1 || status=$$?; \
	signoff sim benches/sweeps/lo_states.toml no_lo --corner tt,slow_cold,slow_hot,fast_hot,fs_cold \
		--out build/signoff/no_lo > build/no_lo.log 2>&1 || status=$$?; \
	{ echo "# lo_core after en_lo with the LO running and with no LO, written by make lo-states"; \
		echo "# signoff sim exit status $$status"; \
		grep -hE '^(lo_release|no_lo) ' build/lo_release.log build/no_lo.log | sort; \
	} > runs/lo_states.txt; cat runs/lo_states.txt; \
	awk '/^lo_release / {split($$0, f, /both_low_release_ps=|both_low_steady_ps=/); \
			if (f[2] + 0 > f[3] + 0) bad=1} \
		/^no_lo / {split($$0, f, /rail_gap_mv=|divider_swing_mv=/); \
			if (f[2] + 0 > 60 || f[3] + 0 > 100) bad=1} \
		END {exit bad}' runs/lo_states.txt || status=1; exit $$status

# gc, power, gate dead time and overlap, and the noise figure against the vg pin
VG_VALUES := 0.25,0.35,0.45,0.55,0.65
VG_JOBS ?= 8

vg-sweep: venv
	@mkdir -p runs
	@status=0; signoff sim signoff/nonquad.toml frontend noise --corner tt,slow_cold \
		--at vgate=$(VG_VALUES) -j $(VG_JOBS) --out build/signoff/vg_sweep > build/vg_sweep.log 2>&1 || status=$$?; \
	{ echo "# frontend and noise against vg, schematic with the drawn LO chain and switch quad extracted, written by make vg-sweep"; \
		echo "# signoff sim exit status $$status"; \
		grep -E '^(frontend|noise) ' build/vg_sweep.log | sort; echo; \
		grep -E '^row ' build/vg_sweep.log; \
	} > runs/vg_sweep.txt; cat runs/vg_sweep.txt; exit $$status

# the routed sequencer written as spice for the macro's netlist, from the flow's
# final netlist, and simulated on transistors from the release of pd at three corners
SEQUENCER_FLOW := build/signoff/sequencer_flow
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

sequencer-spice: venv
	@mkdir -p runs
	signoff sim signoff/nonquad.toml sequencer_flow -j 1 --out $(SEQUENCER_FLOW) > build/sequencer_flow.log 2>&1
	$(PY) -m nonquad.gates $$(find $(SEQUENCER_FLOW) -name 6_final.v | head -n 1) $(STDCELLS) circuits/sequencer.spice
	@status=0; signoff sim benches/sweeps/sequencer_spice.toml sequencer_spice --corner tt,slow_cold,fast_hot \
		-j 3 --out build/signoff/sequencer_spice > build/sequencer_spice.log 2>&1 || status=$$?; \
	{ echo "# routed sequencer on transistors, enables in ns after the release of pd, written by make sequencer-spice"; \
		echo "# signoff sim exit status $$status"; \
		grep -E '^sequencer_spice ' build/sequencer_spice.log | sort; \
	} > runs/sequencer_spice.txt; cat runs/sequencer_spice.txt; exit $$status

# the whole circuit with the tone at lo + 2 mhz, two baseband periods after settling,
# about two hours a corner on one core; each corner's log is kept in build/ and
# compared with the model bench of the same corner
LO2_CORNERS := tt slow_cold

build/lo_plus_2mhz_%.log: benches/lo_plus_2mhz.sp benches/sweeps/lo_plus_2mhz.toml
	@mkdir -p build
	@status=0; signoff sim benches/sweeps/lo_plus_2mhz.toml lo_plus_2mhz --corner $* -j 1 \
		--out build/signoff/lo2_$* > $@.part 2>&1 || status=$$?; \
	echo "# signoff sim exit status $$status" >> $@.part; mv $@.part $@

lo-plus-2mhz: venv $(foreach corner,$(LO2_CORNERS),build/lo_plus_2mhz_$(corner).log)
	@mkdir -p runs
	@status=0; for corner in $(LO2_CORNERS); do \
		signoff sim signoff/nonquad.toml model --corner $$corner -j 1 \
			--out build/signoff/lo2_model_$$corner > build/lo2_model_$$corner.log 2>&1 || status=1; \
		$(PY) -m model.compare $$corner build/signoff/lo2_$$corner/spec/lo_plus_2mhz/$$corner/post.log \
			build/signoff/lo2_model_$$corner/spec/model/$$corner/command.log \
			> runs/lo_plus_2mhz_$$corner.txt || status=1; \
		grep "^# signoff sim exit status" build/lo_plus_2mhz_$$corner.log >> runs/lo_plus_2mhz_$$corner.txt; \
		cat runs/lo_plus_2mhz_$$corner.txt; \
		grep -q ' no (' runs/lo_plus_2mhz_$$corner.txt && status=1; \
	done; exit $$status

clean:
	rm -rf build
