# driverail build and checks

PYTHON ?= python3
CORNER ?= tt
BENCHES = openloop loopgain follower offset step supply function psrr noise bias pairs pair_mismatch
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid tables budget results pytest signoff pending check clean

all: check

# gm/ID tables under build/gmid and the plot in doc/
gmid:
	$(PYTHON) -m driverail.gmid --plot

tables:
	$(PYTHON) -m driverail.gmid

budget:
	$(PYTHON) -m driverail.budget

# run every bench at one corner and print what each one measured
results:
	@for bench in $(BENCHES); do \
		signoff sim signoff/driverail.toml $$bench --corner $(CORNER) || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; only SIGNOFF PASS is signed off
signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# what CI runs
check: tables budget pytest signoff pending

clean:
	rm -rf build
