# driverail build and checks

CORNER ?= tt

# Run Python from the project's venv, built from requirements.txt when missing.
# PATH puts it first, so that the post scripts and the model command that signoff starts find it too.
VENV = build/venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND = Agg
BENCHES = openloop loopgain follower offset step short_circuit supply function psrr noise powerdown powerdown_leak en_glitch_on en_glitch_off model
SCHEMATIC_BENCHES = bias pairs pair_mismatch output_current release
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv gmid tables budget layout layout-plot lef model results crossings pytest signoff pending check clean

all: check

# Python packages
venv: $(VENV)/bin/python

# Remove a half-built venv, so that the next make starts it afresh
$(VENV)/bin/python:
	rm -rf $(VENV)
	@echo "make: building $(VENV) from requirements.txt"
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip || { rm -rf $(VENV); exit 1; }
	$(VENV)/bin/python -m pip install -q -r requirements.txt || { rm -rf $(VENV); exit 1; }

# gm/ID tables under build/gmid and the plot in doc/
gmid: venv
	$(PYTHON) -m driverail.gmid --plot

tables: venv
	$(PYTHON) -m driverail.gmid

budget: venv
	$(PYTHON) -m driverail.budget

# drawn blocks and the top cell into build/gds, and their pictures in doc/
BLOCKS = driverail_bias driverail_core driverail_output

layout: venv
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done
	$(PYTHON) layout/driverail.py

layout-plot: layout
	@for block in $(BLOCKS); do \
		$(PYTHON_EXE) layout/plot_layout.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; \
	done
	$(PYTHON_EXE) layout/plot_layout.py --upper build/gds/driverail.gds doc/driverail_layout.png

# LEF abstract of the top cell, written by Magic from its GDS
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lef: layout
	@test -f $(MAGICRC) || { echo "make: no Magic setup at $(MAGICRC)"; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null

# Verilog-A model, compiled by OpenVAF for ngspice
model: build/model/driverail.osdi

build/model/driverail.osdi: model/driverail.va
	@mkdir -p build/model
	openvaf model/driverail.va -o $@

# run every bench at one corner and print what each one measured; go on past a bench
# that misses a row or fails, name them all at the end, and exit non-zero
results: layout model
	@failed=""; \
	for bench in $(BENCHES); do \
		signoff sim signoff/driverail.toml $$bench --corner $(CORNER) || failed="$$failed $$bench"; \
	done; \
	for bench in $(SCHEMATIC_BENCHES); do \
		signoff sim signoff/schematic.toml $$bench --corner $(CORNER) || failed="$$failed $$bench"; \
	done; \
	signoff sim signoff/core.toml core_gm --corner $(CORNER) || failed="$$failed core_gm"; \
	signoff sim signoff/bias.toml bias_units --corner $(CORNER) || failed="$$failed bias_units"; \
	signoff sim signoff/output.toml output_quiescent --corner $(CORNER) || failed="$$failed output_quiescent"; \
	signoff sim signoff/top.toml supply --corner $(CORNER) || failed="$$failed top supply"; \
	if [ -n "$$failed" ]; then \
		echo "results: a row missed or a run failed in:$$failed (the rows known to miss are in signoff/pending)"; \
		exit 1; \
	fi

# crossings outside CI, each block's shortest bench once at every crossing
CROSSINGS = ss_cold_high_supply ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives
PASSIVE_CROSSINGS = ss_cold_low_passives ff_hot_high_passives
CROSSING_RUNS = $(foreach corner,$(CROSSINGS),$(foreach bench,bias pairs supply output_current follower core_gm,$(bench).$(corner))) \
	$(foreach corner,$(PASSIVE_CROSSINGS),$(foreach bench,loopgain step,$(bench).$(corner))) \
	$(foreach corner,$(CROSSINGS),$(foreach bench,powerdown en_glitch_on en_glitch_off,$(bench).$(corner)))

crossings: layout
	@mkdir -p build/crossings
	@failed=""; \
	for run in $(CROSSING_RUNS); do \
		bench=$${run%%.*}; corner=$${run#*.}; config=crossings/driverail.toml; \
		[ $$bench = core_gm ] && config=crossings/core.toml; \
		at=""; [ $$bench = powerdown ] && at="--at vset=0.15,vdd/2,vdd-0.15"; \
		echo "signoff sim $$config $$bench --corner $$corner $$at"; \
		signoff sim $$config $$bench --corner $$corner $$at --out build/crossings/$$run \
			> build/crossings/$$run.log 2>&1 || failed="$$failed $$run"; \
		cat build/crossings/$$run.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi
	@echo "crossings: every run finished, logs in build/crossings"

pytest: venv
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; only SIGNOFF PASS is signed off
signoff: layout lef model
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# what CI runs
check: tables budget layout lef model pytest signoff pending

clean:
	rm -rf build

# temperature sweeps outside CI, typical process at both ends of the supply range
.PHONY: sweeps

sweeps: layout
	@mkdir -p build/sweeps
	@benches=$$($(PYTHON) -m driverail.sweeps --benches) || exit 1; \
	failed=""; \
	for bench in $$benches; do \
		command=$$($(PYTHON) -m driverail.sweeps --command $$bench) || exit 1; \
		echo "$$command"; \
		start=$$(date +%s); \
		$$command > build/sweeps/$$bench.log 2>&1 || failed="$$failed $$bench"; \
		cat build/sweeps/$$bench.log; \
		echo "$$bench took $$(( $$(date +%s) - start )) s"; \
	done; \
	$(PYTHON) -m driverail.sweeps build/sweeps || failed="$$failed table"; \
	if [ -n "$$failed" ]; then echo "sweeps failed:$$failed"; exit 1; fi
	@echo "sweeps: every run finished, table in doc/temperature_sweeps.rst"

# datasheet plots and key-parameter table from finished sign-off runs, with extra runs at tt
.PHONY: datasheet
RUN ?= build/signoff/driverail
RUN_SCHEMATIC ?= build/signoff/schematic
RUN_CORE ?= build/signoff/core
RUN_BIAS ?= build/signoff/bias
RUN_OUTPUT ?= build/signoff/output
RUN_TOP ?= build/signoff/top
DATASHEET_RUNS ?= build/datasheet

datasheet: layout
	@mkdir -p $(DATASHEET_RUNS)
	@$(PYTHON) -m driverail.datasheet --extra $(DATASHEET_RUNS) --commands > $(DATASHEET_RUNS)/commands
	@while read -r command; do \
		echo "$$command"; \
		$$command < /dev/null || echo "datasheet: a row missed or a run failed above, the plots need every figure"; \
	done < $(DATASHEET_RUNS)/commands
	$(PYTHON) -m driverail.datasheet --run $(RUN) --schematic-run $(RUN_SCHEMATIC) --core-run $(RUN_CORE) \
		--bias-run $(RUN_BIAS) --output-run $(RUN_OUTPUT) --top-run $(RUN_TOP) \
		--extra $(DATASHEET_RUNS)

# phase margin against load capacitance outside CI, at tt and the corner of least margin
.PHONY: loadcap

# Go on past signoff's verdict, because loads beyond the rated one may miss the row; the script fails on a point without a figure
loadcap: layout model
	@command=$$($(PYTHON) -m driverail.loadcap --command build/loadcap) || exit 1; \
	echo "$$command"; \
	$$command > build/loadcap.log 2>&1; \
	cat build/loadcap.log
	$(PYTHON) -m driverail.loadcap build/loadcap
