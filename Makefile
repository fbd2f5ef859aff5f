PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LO_CORNERS := tt_4p22 tt_4p34 slow_cold_4p34 fs_cold_4p22 fs_cold_4p34 \
	sf_cold_4p22 sf_cold_4p34 sf_hot_4p22 sf_hot_4p34

.PHONY: all venv test check lnta cases lo-corners clean

all: venv
	signoff sim signoff/nonquad.toml frontend --corner tt

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

check: test lnta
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

# divider at the band edges and the skewed corners, one corner at a time because
# each designer-mode run empties its folder; every corner must be one-hot
lo-corners: venv
	@mkdir -p runs
	@echo "# lo_core one-hot count and gate edges, written by make lo-corners" > runs/lo_corners.txt
	@printf '%s\n' $(LO_CORNERS) | xargs -I{} sh -c \
		'signoff sim benches/sweeps/lo_corners.toml iq_phase --corner {} --samples 0 2>&1 | grep "^iq_phase {}:" || echo "iq_phase {}: no figures"' \
		| sort >> runs/lo_corners.txt
	@cat runs/lo_corners.txt
	@! grep -v '^#' runs/lo_corners.txt | grep -v 'onehot_errors=0,'

clean:
	rm -rf build
