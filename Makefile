PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup test signoff sim sweep-msw crossings datasheet clean

all: setup

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/.done

test: setup
	$(PY) -m pytest -q -p no:cacheprovider tests

CONFIG ?= signoff/insband.toml
signoff: setup
	signoff run $(CONFIG)

# one bench at one corner, e.g. make sim BENCH=sp_hb CORNER=ss_hot
BENCH ?= sp_lb
CORNER ?= tt
sim: setup
	signoff sim signoff/insband.toml $(BENCH) --corner $(CORNER) --samples 0

# longer runs outside CI, with their results kept in doc/
sweep-msw: setup
	$(PY) scripts/msw_sweep.py

crossings: setup
	for corner in ff_cold_caplow ff_hot_caplow ss_hot_caplow ff_hot_caphigh; do \
	    for bench in sp_lb sp_hb nf_lb nf_hb ip3_lb ip3_hb; do \
	        signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
	    done; \
	done

# figures and plots of doc/datasheet.rst, from the last signoff runs of both configurations
datasheet: setup
	$(PY) scripts/datasheet_table.py
	$(PY) scripts/plots.py

clean:
	rm -rf build spec
