PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv test check cases lo-corners clean

all: venv
	signoff sim signoff/nonquad.toml frontend --corner tt

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

check: test
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(PY) -m nonquad.cputime build/signoff; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

cases: venv
	$(PY) tests/cases/make_cases.py

clean:
	rm -rf build
