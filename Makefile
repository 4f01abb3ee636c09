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
CROSSED := x_slow_fastpass_hot,x_slow_fastpass_cold,x_fast_slowpass_cold,x_fast_slowpass_hot,x_fast_hot_low,x_slow_cold_top
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
RFSWEEP := 74.9e9,76.4e9,78e9,79.4e9,80.9e9
PHASES  := 0,30,60,90,120,150,180,210,240,270,300,330,360
FINE    := -6,-4,-2,0,2,4,6
SAMPLES ?= 30
JOBS    ?= 2
GROUPS  ?= lower,upper,gm,loads,followers,lobuf,ref,other,all

.PHONY: typ phase corners signoff crossings bandedges rfsweep compression trimcode schematic offset-breakdown test probes gds layout lvs pex picture model model-build datasheet

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

typ: probes gds
	signoff sim $(CONFIG) mixer --corner tt --at vdd=3.3 --at vlo=1.3 --at temp=27

phase: probes gds
	$(PYTHON) -m rusqa.sweep --config $(CONFIG) --coarse $(PHASES) --fine=$(FINE) \
	    --csv doc/phase_tt.csv --png doc/phase_tt.png

offset-breakdown:
	$(PYTHON) -m rusqa.breakdown --samples $(SAMPLES) --jobs $(JOBS) --groups $(GROUPS)

corners: probes gds
	signoff run $(CONFIG)

signoff: corners

# recorded runs, not in CI
crossings: probes gds
	signoff sim benches/crossings.toml mixer startup refloop --corner $(CROSSED) --out build/crossings

bandedges: probes gds
	signoff sim $(CONFIG) mixer --corner $(CORNERS) --at flo=76e9,80e9 --out build/bandedges

# LO tuned so that RF = 2 flo + 200 MHz spans 150 to 162 GHz
rfsweep: probes gds
	signoff sim $(CONFIG) mixer -j $(JOBS) --corner tt --at flo=$(RFSWEEP) --out build/rfsweep

compression: probes gds
	signoff sim $(CONFIG) mixer -j $(JOBS) --corner tt --at pin_dbm=-30,-25 --out build/compression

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
# Schematic column
# ------------------------------------------------------------------------------
# The mixer bench on the schematic at every corner, through a copy of the deck
# whose probes name the core's inner nets as the schematic does. Not in CI.

SCHEM := build/schematic

schematic: probes
	rm -rf $(SCHEM) && mkdir -p $(SCHEM)/benches
	ln -s ../../top $(SCHEM)/top
	ln -s ../../models $(SCHEM)/models
	cp benches/mixer.sp benches/rx.inc $(SCHEM)/benches/
	$(PYTHON) -m rusqa.probes $(SCHEM)/benches --schematic
	printf '%s\n' 'include = "signoff/rusqa.toml"' '' '[[bench]]' 'name    = "mixer_schematic"' \
	    'deck    = "$(SCHEM)/benches/mixer.sp"' 'post    = "python3 -m rusqa.post mixer"' > $(SCHEM)/schematic.toml
	signoff sim $(SCHEM)/schematic.toml mixer_schematic --schematic --corner $(CORNERS) --out $(SCHEM)/run

# ------------------------------------------------------------------------------
# LO trim code 11
# ------------------------------------------------------------------------------
# A copy of the mixer bench with both trim pins on vdd, made in build/, so that
# the product netlists keep their one code. Stress at the top rails at every
# corner and at 3.135 V, -40 C at the corners of the headroom rows. Not in CI.

TRIM      := build/trimcode
TRIM_CONF := $(TRIM)/code11.toml

trimcode: probes gds
	rm -rf $(TRIM) && mkdir -p $(TRIM)/benches
	ln -s ../../top $(TRIM)/top
	ln -s ../../models $(TRIM)/models
	cp benches/mixer.sp benches/probes.inc benches/probes_ctl.inc $(TRIM)/benches/
	sed 's/^\(xrx .*\) 0 vdd rusqa_rx$$/\1 vdd vdd rusqa_rx/' benches/rx.inc > $(TRIM)/benches/rx.inc
	grep -q '^xrx .* vdd vdd rusqa_rx$$' $(TRIM)/benches/rx.inc
	printf '%s\n' 'include = "signoff/rusqa.toml"' '' '[[bench]]' 'name    = "mixer_code11"' \
	    'deck    = "$(TRIM)/benches/mixer.sp"' 'minutes = 100' 'post    = "python3 -m rusqa.post mixer"' > $(TRIM_CONF)
	signoff sim $(TRIM_CONF) mixer_code11 -j 2 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	    --at vdd=3.465 --at vlo=1.365 --out $(TRIM)/top_rails
	signoff sim $(TRIM_CONF) mixer_code11 -j 2 --corner tt,ss_cold,ff_cold \
	    --at vdd=3.135 --at temp=-40 --out $(TRIM)/low_rail
	grep -H -e vce_max_v -e vcb_min_v -e vcb_lower_min_v $(TRIM)/*/spec/mixer_code11/*/run.log

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Reads the tables of finished runs and simulates nothing.

RUN       := build/signoff/rusqa
CORE_RUN  := build/signoff/rusqa_core

datasheet:
	$(PYTHON) -m rusqa.datasheet --run $(RUN) --core-run $(CORE_RUN) --phase doc/phase_tt.csv \
	    --rfsweep build/rfsweep --compression build/compression --out doc/datasheet.rst --plots doc/

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m rusqa.probes benches --check
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# The model and agree benches use build/model when it is newer than the
# model's source, and build their own copy otherwise.

model-build:
	$(PYTHON) -c "from rusqa import model; model.build('build/model')"

# signoff sim exits 1 when a row misses, as model_agreement does at tt, so
# each run is checked for its figure line instead.
model: model-build gds
	mkdir -p build
	signoff sim $(CONFIG) model --corner tt --out build/model-tt | tee build/model-tt.log
	signoff sim $(CONFIG) agree --corner tt --out build/model-tt-agree | tee build/model-tt-agree.log
	grep -q '^model tt: p1db_dbm' build/model-tt.log
	grep -q '^agree tt: cg_error_db' build/model-tt-agree.log

