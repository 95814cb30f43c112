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
BIQUAD_BENCHES := $(shell python3 -c "import tomllib; print(*(b['name'] for b in tomllib.load(open('$(CONFIG)', 'rb'))['bench']))")
CORNER  ?= typical

.PHONY: all deps layout test check typical crossings crossings-op crossings-powerup settle-mismatch noise-cases model-records pending clean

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
# Every bench of the biquad sign-off at one corner, once each without
# mismatch (the sign-off runs the samples). signoff sim exits non-zero when a
# row misses, so its status is not taken; the target lists the missed rows at
# the end and fails only when a bench gave no figure at all.
TYPICAL_LOG := build/typical-$(CORNER).log
JOBS        ?= 4

typical: deps layout
	@mkdir -p build
	@signoff sim $(CONFIG) $(BIQUAD_BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/typical-$(CORNER) \
		| tee $(TYPICAL_LOG); \
	echo; echo "rows missed at $(CORNER):"; \
	grep "^row .*, missed" $(TYPICAL_LOG) || echo "  none"; \
	if grep -q "gave no value\|exited with" $(TYPICAL_LOG); then \
		echo; echo "benches that gave no figure:"; grep "gave no value\|exited with" $(TYPICAL_LOG); exit 1; \
	fi

# ------------------------------------------------------------ crossings
# Every run is recorded under build/crossings, and a run that fails does not
# stop the others; the target fails afterwards if any run exited non-zero.
crossings: deps
	@$(PYTHON) benches/crossings.py run --jobs 4; status=$$?; \
	$(PYTHON) benches/crossings.py table | tee build/crossings/table.txt; \
	exit $$status

# The operating point of every biquad deck and the block benches, at each
# crossing, under build/crossings-op.
crossings-op: deps
	@$(PYTHON) benches/crossings.py run --op --jobs 4; status=$$?; \
	$(PYTHON) benches/crossings.py table --op | tee build/crossings-op/table.txt; \
	exit $$status

# The biquad decks solved from the power-up state (benches/powerup.py) at
# the cold crossings, and noise and thd at every crossing, under
# build/crossings-powerup.
crossings-powerup: deps
	@$(PYTHON) benches/crossings.py run --powerup --jobs 4; status=$$?; \
	$(PYTHON) benches/crossings.py table --powerup | tee build/crossings-powerup/table.txt; \
	exit $$status

# ------------------------------------------------------------ settle mismatch
# The sign-off rows run the first three samples. This run covers 30, outside
# CI, and rewrites the table of doc/settle_mismatch.rst, naming the run as RUN.
SETTLE_SAMPLES ?= 30
SETTLE_OUT     := build/settle-mismatch
RUN            ?= make settle-mismatch at commit $(shell git rev-parse --short HEAD)

settle-mismatch: deps
	signoff sim $(CONFIG) recovery_mismatch --corner slow_cold --samples $(SETTLE_SAMPLES) --out $(SETTLE_OUT) -j 2
	$(PYTHON) doc/samples.py $(SETTLE_OUT) recovery_mismatch doc/settle_mismatch.rst "$(RUN)"

# ------------------------------------------------------------ shot-term cases
# The noise bench at fast_hot on the schematic and on the extracted DDCCTA.
# Its tables replace the two cases of tests/test_measure.py.
NOISE_CASES := tests/cases/noise_fast_hot

noise-cases: deps
	@for netlist in schematic extracted; do \
		flag=$$([ $$netlist = schematic ] && echo --schematic); \
		signoff sim $(CONFIG) noise --corner fast_hot $$flag --out build/noise-$$netlist -j 1 || exit 1; \
		rm -rf $(NOISE_CASES)/$$netlist; mkdir -p $(NOISE_CASES)/$$netlist; \
		cp build/noise-$$netlist/spec/noise/fast_hot/{noise_*.txt,run.log} $(NOISE_CASES)/$$netlist/; \
	done

# ------------------------------------------------------------ model records
# The model bench at the three corners and over temperature, the resp bench
# over temperature, the noise bench, and the thd and bpthd benches over their
# amplitude at typical, then the long records
# through each run's fitted model: the f0 by Q grid, THD against amplitude,
# f0 against temperature and the dynamic range, written to doc/records with
# their plots, naming the run as RECORDS_RUN. signoff sim exits non-zero
# when a row misses, as thd_lp does at the largest inputs, so its status is
# not taken; records.py refuses any run whose tables are missing.
RECORDS_OUT  := build/records
RECORDS_RUN  ?= make model-records at commit $(shell git rev-parse --short HEAD)
RECORDS_TEMP := -40,-10,27,55,85
RECORDS_VAMP := 0.2,0.4,0.6,0.7,0.8,0.9
RECORDS_BP_VAMP := 0.025,0.05,0.075,0.1,0.15

model-records: deps layout
	-signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot --out $(RECORDS_OUT)/corners -j 3
	-signoff sim $(CONFIG) model --corner typical --at temp=$(RECORDS_TEMP) --out $(RECORDS_OUT)/temperature -j 3
	-signoff sim $(CONFIG) resp --corner typical --at temp=-40,27,85 --out $(RECORDS_OUT)/resp-temperature -j 3
	-signoff sim $(CONFIG) noise --corner typical --out $(RECORDS_OUT)/noise -j 1
	-signoff sim $(CONFIG) thd --corner typical --at vamp=$(RECORDS_VAMP) --out $(RECORDS_OUT)/thd -j 3
	-signoff sim $(CONFIG) bpthd --corner typical --at vamp=$(RECORDS_BP_VAMP) --out $(RECORDS_OUT)/bpthd -j 3
	$(PYTHON) model/records.py $(RECORDS_OUT) "$(RECORDS_RUN)"
	$(PYTHON) doc/plots.py codes doc/records "$(RECORDS_RUN)"
	$(PYTHON) doc/plots.py thd doc/records "$(RECORDS_RUN)"
	$(PYTHON) doc/plots.py temperature doc/records "$(RECORDS_RUN)"
	$(PYTHON) doc/plots.py noise $(RECORDS_OUT)/noise/spec/noise/typical "$(RECORDS_RUN)"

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
