# driverail build and checks

PYTHON ?= python3
CORNER ?= tt
BENCHES = openloop loopgain follower offset step supply function psrr noise
SCHEMATIC_BENCHES = bias pairs pair_mismatch
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid tables budget layout layout-plot results pytest signoff pending check clean

all: check

# gm/ID tables under build/gmid and the plot in doc/
gmid:
	$(PYTHON) -m driverail.gmid --plot

tables:
	$(PYTHON) -m driverail.gmid

budget:
	$(PYTHON) -m driverail.budget

# drawn core into build/gds, and its picture in doc/
layout:
	$(PYTHON) layout/driverail_core.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/driverail_core.gds doc/driverail_core_layout.png

# run every bench at one corner and print what each one measured
results: layout
	@for bench in $(BENCHES); do \
		signoff sim signoff/driverail.toml $$bench --corner $(CORNER) || exit 1; \
	done
	@for bench in $(SCHEMATIC_BENCHES); do \
		signoff sim signoff/schematic.toml $$bench --corner $(CORNER) || exit 1; \
	done
	signoff sim signoff/core.toml core_gm --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; only SIGNOFF PASS is signed off
signoff: layout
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
check: tables budget layout pytest signoff pending

clean:
	rm -rf build
