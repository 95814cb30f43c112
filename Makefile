# ----------------------------------------------------------------------------
# Makefile  set-up, typical run and sign-off of plume-biquad
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# The layout needs the klayout module, which the EDA Python carries.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CONFIG  := signoff/biquad.toml
CONFIGS := signoff/biquad.toml signoff/ddccta.toml
BENCHES := resp tune qstep thd noise power well loop
CORNER  ?= typical

.PHONY: all deps layout test check typical crossings pending clean

all: typical

# ------------------------------------------------------------ set-up
deps: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------ layout
layout:
	$(LAYOUT_PYTHON) layout/ddccta.py

# ------------------------------------------------------------ typical figures
typical: deps
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# ------------------------------------------------------------ crossings
# Every run is recorded under build/crossings, and a run that fails does not
# stop the others; the target fails afterwards if any run exited non-zero.
crossings: deps
	@$(PYTHON) benches/crossings.py run --jobs 4; status=$$?; \
	$(PYTHON) benches/crossings.py table | tee build/crossings/table.txt; \
	exit $$status

# ------------------------------------------------------------ sign-off
test: deps
	$(PYTHON) -m pytest -q tests

check: test layout
	@status=0; \
	for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		signoff run $$config | tee $$log; run=$${PIPESTATUS[0]}; \
		last=$$(tail -n 1 $$log); \
		case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$run -eq 0 ] || status=1 ;; *) status=1 ;; esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
