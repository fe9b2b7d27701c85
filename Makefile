# ============================================================================
# Makefile  Build, tests and sign-off of Algaro
# ============================================================================

PYTHON  ?= python3
VENV    := build/venv
CONFIG  := signoff/algaro.toml
IVERILOG = iverilog -g2012 -Wall

.PHONY: all cosim netlists check-generated deps test typical signoff crossings drift clean

all: cosim

# ----------------------------------------------------------------------------
# d_cosim models
# ----------------------------------------------------------------------------

cosim: build/rtl/algaro_ctrl.vvp build/benches/tb_decide.vvp

build/rtl/algaro_ctrl.vvp: rtl/algaro_ctrl_cosim.sv rtl/algaro_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -s algaro_ctrl_cosim -o $@ $^

build/benches/tb_decide.vvp: benches/tb_decide.sv rtl/algaro_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -s tb_decide -o $@ $^

# ----------------------------------------------------------------------------
# Generated netlists and decks
# ----------------------------------------------------------------------------

netlists:
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) tests/cases/make_decide_cases.py

check-generated: netlists
	git diff --exit-code -- cells benches tests/cases

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

deps: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

test: deps cosim
	$(VENV)/bin/python -m pytest -q tests

typical: cosim
	signoff sim $(CONFIG) function --corner tt

signoff: cosim
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench once at every crossing corner, and the whole
# circuit calibrated at one supply extreme and deciding at the other. The
# records, misses included, are written to doc/ with the command that made
# them.

RECORDS          := benches/records.toml
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_cold_passives_fast ff_hot_passives_slow
CROSSING_BENCHES := hold cellread drivers step noise

crossings: cosim
	mkdir -p build
	echo "# make crossings: signoff sim $(RECORDS) BENCH --corner C --samples 0" > build/crossings.txt
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(RECORDS) $$bench --corner $$corner --samples 0 2>&1 | grep -v "^Not a sign-off" >> build/crossings.txt; \
	  done; \
	  signoff sim $(RECORDS) comparator --corner $$corner --at kcode=4,12 2>&1 | grep -v "^Not a sign-off" >> build/crossings.txt; \
	done
	cp build/crossings.txt doc/crossings.txt

drift: cosim
	mkdir -p build
	echo "# make drift: signoff sim $(RECORDS) decide_drift --corner C --at kcode=K --samples 0" > build/drift.txt
	for corner in tt ss_cold ff_hot; do \
	  . $(VENV)/bin/activate && signoff sim $(RECORDS) decide_drift --corner $$corner --at kcode=8 --samples 0 2>&1 \
	    | grep -v "^Not a sign-off" >> build/drift.txt; \
	done
	cp build/drift.txt doc/drift.txt

clean:
	rm -rf build
