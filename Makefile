# ------------------------------------------------------------------------------
# Makefile   Rusqa simulation, sign-off and tests
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
CONFIG  := signoff/rusqa.toml
CORE    := signoff/rusqa_core.toml
GDS     := build/layout/rusqa_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
PHASES  := 0,30,60,90,120,150,180,210,240,270,300,330,360
FINE    := -6,-4,-2,0,2,4,6

.PHONY: typ phase corners signoff test probes gds layout lvs pex picture model datasheet

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

typ: probes
	signoff sim $(CONFIG) mixer --corner tt | $(PYTHON) -m rusqa.report typ

phase: probes
	$(PYTHON) -m rusqa.sweep --config $(CONFIG) --coarse $(PHASES) --fine=$(FINE) \
	    --csv doc/phase_tt.csv --png doc/phase_tt.png

corners: probes
	signoff run $(CONFIG)

signoff: corners

probes:
	$(PYTHON) -m rusqa.probes

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

gds:
	$(KLAYOUT) -r layout/core.py

layout: gds
	$(PYTHON) layout/drc.py $(GDS) rusqa_core build/layout/drc

lvs: gds
	signoff run $(CORE) --only lvs

pex: gds
	signoff extract $(CORE)
	signoff run $(CONFIG)

picture: gds
	$(KLAYOUT) -r layout/picture.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m rusqa.probes benches --check
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Not built yet
# ------------------------------------------------------------------------------

model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1
