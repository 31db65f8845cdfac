# rivtoll build: netlists, logic and plots

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna_input balun cascode_amp cap_bank mixer env_detector comparator bias
NETLISTS := $(LEAVES:%=build/%.spice) build/rf_core.spice

.PHONY: all netlists test plots clean
all: netlists

netlists: $(NETLISTS)

# the drawn core with its two leaves, as signoff simulates it
build/rf_core.spice: spice/rf_core.spice build/lna_input.spice build/balun.spice
	cat $^ > $@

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

# datasheet plots, committed with their generator
plots: all
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 tools/plots.py

clean:
	rm -rf build
