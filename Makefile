PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup gds test signoff sim sweep-msw crossings datasheet clean

all: setup gds model

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/.done

# drawn core, from its klayout.db script; the mim sizes are read from the schematics
GDS := build/gds/insband_core.gds
$(GDS): layout/core.py ip/idcs.sp ip/gatecap.sp ip/tank.sp $(VENV)/.done
	$(PY) layout/core.py $@

# buffer and bias blocks of the macro, drawn with the core's device helpers
BUFFER_GDS := build/gds/buffer.gds
$(BUFFER_GDS): layout/buffer.py layout/core.py ip/buffer.sp $(VENV)/.done
	$(PY) layout/buffer.py $@

BIAS_GDS := build/gds/bias.gds
$(BIAS_GDS): layout/bias.py layout/core.py ip/bias.sp $(VENV)/.done
	$(PY) layout/bias.py $@

gds: $(GDS) $(BUFFER_GDS) $(BIAS_GDS)

# band logic's routed gds from the stock openroad flow, placed in the macro as the flow leaves it
FLOW_GDS := build/flow/orfs/results/sky130hd/insband_ctrl/base/6_final.gds
CTRL_GDS := build/gds/insband_ctrl.gds
$(FLOW_GDS): flow/config.mk flow/insband_ctrl.sdc rtl/insband_ctrl.sv
	flow/run.sh

$(CTRL_GDS): $(FLOW_GDS)
	mkdir -p $(dir $@)
	cp $< $@

# the whole macro: core, buffer, bias and ctrl with the straps and pins between them
MACRO_GDS := build/gds/insband_macro.gds
$(MACRO_GDS): layout/macro.py layout/core.py layout/buffer.py layout/bias.py $(CTRL_GDS) \
		ip/idcs.sp ip/gatecap.sp ip/tank.sp ip/buffer.sp ip/bias.sp $(VENV)/.done
	$(PY) layout/macro.py $@

gds: $(MACRO_GDS)

# lef abstract of the macro, written by magic from its gds
MACRO_LEF := build/lef/insband_macro.lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
$(MACRO_LEF): $(MACRO_GDS) layout/lef.tcl
	mkdir -p $(dir $@)
	rm -f $@
	MACRO_GDS=$(MACRO_GDS) MACRO_CELL=insband_macro MACRO_LEF=$@ \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/insband_macro.log 2>&1 \
		|| { tail -n 20 build/lef/insband_macro.log; exit 1; }
	test -s $@

.PHONY: lef
lef: $(MACRO_LEF)

# verilog-a model of the whole lna for decks outside sign-off; the model bench compiles its own copy
MODEL := build/model/insband.osdi
$(MODEL): model/insband.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

.PHONY: model
model: $(MODEL)

# doc/img/layout.png is generated here, by scripts/layout_png.py: the macro beside the core alone
.PHONY: layout-png
layout-png: $(MACRO_GDS) $(GDS)
	$(PY) scripts/layout_png.py doc/img/layout.png $(MACRO_GDS) $(GDS)

test: setup
	$(PY) -m pytest -q -p no:cacheprovider tests

CONFIG ?= signoff/insband.toml
signoff: setup gds model lef
	signoff run $(CONFIG)

# one bench at one corner, e.g. make sim BENCH=sp_hb CORNER=ss_hot
BENCH ?= sp_lb
CORNER ?= tt
# into a folder of its own, which keeps the last signoff run for the datasheet and touchstone files
sim: setup gds
	signoff sim signoff/insband.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

# operating point of Msw and M1 on the schematic, e.g. make probes CORNER=ss_hot
.PHONY: probes
probes: setup
	signoff sim benches/probes.toml probes -D config=$(CONFIG) --corner $(CORNER) --schematic --samples 0

# longer runs outside CI, with their results kept in doc/
sweep-msw: setup
	JOBS=$(CORES) $(PY) scripts/msw_sweep.py

crossings: setup
	JOBS=$(CORES) $(PY) scripts/crossings.py

# the off bypass switch under the largest low-band blocker, on the schematic core at ss_hot
.PHONY: msw-blocker
msw-blocker: setup
	signoff sim benches/msw_blocker.toml msw_blocker -D config=$(CONFIG) --schematic --samples 0

# gain across each band beside a blocker, through the verilog-a model fitted at tt by its own run
# of the model_full bench, whose fit holds the compression voltages
.PHONY: blocker-record blocker-check
blocker-record: setup gds
	signoff sim signoff/insband.toml model_full --corner tt --samples 0 --out build/blocker/model
	$(PY) scripts/blocker_record.py --model build/blocker/model/spec/model_full/tt

# the record's drop at -20 dBm against the transistors, on the extracted core at tt
blocker-check: setup gds
	signoff sim benches/blocker_check.toml blocker_check -D config=$(CONFIG) --corner tt --samples 0

# band logic: icarus testbenches, then the stock openroad flow with opensta at slow and fast
.PHONY: logic flow
logic:
	python3 tb/run_logic.py

flow:
	flow/run.sh

# the power bench at every corner of signoff/insband.toml into doc/power.csv
.PHONY: power-corners
power-corners: setup gds
	JOBS=$(CORES) $(PY) scripts/power_corners.py

# mismatch records, outside CI like the sweeps: noise figure at ss_hot and IIP3 at ss_cold into
# doc/yield.csv (62 two-tone runs at 30 samples, about an hour on 3 cores), and the spread of S21, S11
# and power at tt, ss_hot and ff_hot_caphigh into doc/mismatch_table.rst and doc/img/mismatch.png.
# SAMPLES=3 proves the path in minutes; CORES is signoff sim's -j here and in the sweeps
SAMPLES ?=
CORES ?= 3
.PHONY: yield mismatch
yield: setup gds
	$(PY) scripts/yield.py -j $(CORES) $(if $(SAMPLES),--samples $(SAMPLES))

mismatch: setup gds
	$(PY) scripts/mismatch.py -j $(CORES) $(if $(SAMPLES),--samples $(SAMPLES))

# the whole model fit with the model's noise figure and iip3 at the four corners, which no row
# reads, into build/model_full for the datasheet's model table
.PHONY: model-full
model-full: setup gds
	signoff sim signoff/insband.toml model_full --corner tt,ss_hot,ss_cold,ff_cold --samples 0 \
		-j $(CORES) --out build/model_full

# figures and plots of doc/datasheet.rst, from the last signoff runs of both configurations and
# the last make model-full
datasheet: setup
	$(PY) scripts/datasheet_table.py
	$(PY) scripts/plots.py

# s2p files of both bands at every corner into build/touchstone, from the sp benches of the last signoff run
.PHONY: touchstone
touchstone: setup
	$(PY) scripts/touchstone.py

clean:
	rm -rf build spec
