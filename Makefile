# ------------------------------------------------------------------------------
# Makefile   Rusqa simulation, sign-off and tests
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
CONFIG  := signoff/rusqa.toml
PHASES  := 0,30,60,90,120,150,180,210,240,270,300,330,360
FINE    := -6,-4,-2,0,2,4,6

.PHONY: typ phase corners signoff test probes layout lvs pex model datasheet

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

typ: probes
	signoff sim $(CONFIG) mixer --corner tt --at vdd=3.3 --at vlo=1.3 --at temp=27

phase: probes
	$(PYTHON) -m rusqa.sweep --config $(CONFIG) --coarse $(PHASES) --fine=$(FINE) \
	    --csv doc/phase_tt.csv --png doc/phase_tt.png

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
