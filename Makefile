# ------------------------------------------------------------------------------
# Makefile   Rusqa simulation, sign-off and tests
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
CONFIG  := signoff/rusqa.toml
PHASES  := 0,30,60,90,120,150,180,210,240,270,300,330,360
FINE    := -6,-4,-2,0,2,4,6
SAMPLES ?= 30
JOBS    ?= 2
GROUPS  ?= lower,upper,gm,loads,followers,lobuf,ref,other,all

.PHONY: typ phase corners signoff test probes offset-breakdown layout lvs pex model datasheet

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

typ: probes
	signoff sim $(CONFIG) mixer --corner tt | $(PYTHON) -m rusqa.report typ

phase: probes
	$(PYTHON) -m rusqa.sweep --config $(CONFIG) --coarse $(PHASES) --fine=$(FINE) \
	    --csv doc/phase_tt.csv --png doc/phase_tt.png

offset-breakdown:
	$(PYTHON) -m rusqa.breakdown --samples $(SAMPLES) --jobs $(JOBS) --groups $(GROUPS)

corners: probes
	signoff run $(CONFIG)

signoff: corners

probes:
	$(PYTHON) -m rusqa.probes

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m rusqa.probes benches --check
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Not built yet
# ------------------------------------------------------------------------------

layout lvs pex model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1
