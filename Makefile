# ----------------------------------------------------------------------------
# Makefile  set-up, typical run and sign-off of plume-biquad
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG  := signoff/biquad.toml
BENCHES := resp tune qstep thd noise power well loop
CORNER  ?= typical

.PHONY: all deps test check typical crossings pending clean

all: typical

# ------------------------------------------------------------ set-up
deps: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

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

check: test
	@signoff run $(CONFIG) | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) exit 1 ;; esac

pending:
	@cat signoff/pending

clean:
	rm -rf build
