# ============================================================================
# Makefile  Build, tests and sign-off of Algaro
# ============================================================================

PYTHON  ?= python3
VENV    := build/venv
CONFIG  := signoff/algaro.toml
IVERILOG = iverilog -g2012 -Wall

.PHONY: all cosim netlists check-generated deps test typical signoff clean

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

clean:
	rm -rf build
