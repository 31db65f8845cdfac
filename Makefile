# rivtoll build: netlists, logic and plots

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna_input balun cascode_amp cap_bank mixer env_detector comparator bias
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and parallel runs need undo kept in memory
build/%.spice: xschem/%.sch
	@mkdir -p build build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
