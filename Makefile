# ------------------------------------------------------------------------------
# Makefile   Rusqa simulation, sign-off and tests
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
CONFIG  := signoff/rusqa.toml
CROSSED := x_slow_fastpass_hot,x_slow_fastpass_cold,x_fast_slowpass_cold,x_fast_slowpass_hot,x_fast_hot_low,x_slow_cold_top
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
PHASES  := 0,30,60,90,120,150,180,210,240,270,300,330,360
FINE    := -6,-4,-2,0,2,4,6

.PHONY: typ phase corners signoff crossings bandedges test probes layout lvs pex model datasheet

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

# recorded runs, not in CI
crossings: probes
	signoff sim benches/crossings.toml mixer startup refloop --corner $(CROSSED) --out build/crossings

bandedges: probes
	signoff sim $(CONFIG) mixer --corner $(CORNERS) --at flo=76e9,80e9 --out build/bandedges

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
