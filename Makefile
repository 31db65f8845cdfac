# rivtoll build: netlists, logic and plots

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna_input balun cascode_amp cap_bank mixer env_detector comparator bias
NETLISTS := $(LEAVES:%=build/%.spice) build/rf_core.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all deps netlists layout test plots crossings model-drop flow clean
all: deps netlists layout

# Python packages that the benches, tests and plots import, installed only where missing
PIP_INSTALL := -m pip install --quiet --no-cache-dir --disable-pip-version-check
deps:
	@python3 -c 'import numpy, pytest, klayout.db' 2>/dev/null || python3 $(PIP_INSTALL) numpy pytest klayout
	@$(KLAYOUT_PYTHON) -c 'import klayout.db' 2>/dev/null || $(KLAYOUT_PYTHON) $(PIP_INSTALL) klayout

netlists: $(NETLISTS)

# the drawn core with its two leaves, as signoff simulates it
build/rf_core.spice: spice/rf_core.spice build/lna_input.spice build/balun.spice
	cat $^ > $@

# drawn core: Magic in batch, then the resistor marks that Magic leaves out
layout: build/layout/rf_core.gds

build/layout/rf_core.gds: layout/rf_core.tcl layout/mark_resistors.py | deps
	@mkdir -p build/layout
	@# the generators draw over any cell already on disk, so start from an empty folder
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rf_core.tcl > magic.log 2>&1 < /dev/null
	@! grep -q 'Error' build/layout/magic.log || { grep 'Error' build/layout/magic.log; rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) layout/mark_resistors.py $@

# sign-off of every configuration, then the measurement tests
test: all
	python3 -m pytest -q tests
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

# xschem needs a writable ~/.xschem, and parallel runs need undo kept in memory
build/%.spice: xschem/%.sch
	@mkdir -p build build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the drawn core as signoff extracts it, for the datasheet plots
build/extracted/rf_core.spice: build/layout/rf_core.gds build/rf_core.spice signoff/rf_core.toml
	signoff extract signoff/rf_core.toml rf_core

# datasheet plots, committed with their generator; the first run adds the chain bench at tt (about 6 minutes)
plots: all build/extracted/rf_core.spice
	@python3 -c 'import matplotlib' 2>/dev/null || python3 $(PIP_INSTALL) matplotlib
	python3 tools/plots.py

# each block's shortest bench and the chain at the crossings of the ranges, outside CI
CROSSING_JOBS ?= 8
CROSSINGS := ss_cold_hv,ff_hot_lv,ff_cold_wcs,ff_hot_lv_wcs,ss_hot_bcs,ss_cold_bcs
CROSSING_RUN := signoff sim benches/crossings.toml s11 balun stability cm_loop cm_startup headroom chain --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings
crossings: all
	status=0; $(CROSSING_RUN) || status=$$?; \
	python3 tools/crossings.py build/crossings "$(CROSSING_RUN)" $$status doc/crossings.md && exit $$status

# the model's gain drop at -31.5 dBm against one chain transient a corner, outside CI
DROP_RUN := signoff sim benches/model_drop.toml drop --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/model_drop
# the commit is read before the runs start
DROP_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)
model-drop: all
	$(DROP_RUN)
	python3 tools/model_drop.py build/model_drop "$(DROP_RUN)" "$(DROP_COMMIT)" doc/model_drop.md

# the trim logic through the stock OpenROAD flow to a routed block, apart from all
flow:
	sh flow/run.sh

clean:
	rm -rf build
