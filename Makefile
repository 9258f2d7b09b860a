#   make            the main job: the hit train at typical, both modes, figures printed
#   make check      the whole test: netlists, measurement tests, signoff run on every configuration
#   make crossings  each block's shortest bench at the crossings of the corners, into notes/crossings.md
SHELL := /bin/bash
CELLS := popfe_preamp popfe_kpair popfe_servo popfe_inj popfe_disc popfe_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 4

.PHONY: all sim netlists test check crossings leakstep-train clean
all: sim

netlists: $(NETLISTS)

# xschem writes the top level's .subckt lines as comments (**.subckt): make them real.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/netlist $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.xschem.txt 2>&1
	@test -s $@ || { cat build/netlist/$*.xschem.txt; echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

sim: netlists
	signoff sim signoff/popfe.toml train --corner tt --at fast=1,0 --at ileak=0 --out build/signoff/train_tt

# The leakage step under the whole 4000 e train (a hit every 2 us for 4.2 ms), at typical, fast mode.
# It takes tens of minutes, so it is a target of its own; notes/leakstep-train.md records its result.
leakstep-train: netlists
	signoff sim signoff/popfe.toml leakstep --corner tt --at fast=1 --at period=2e-6 --out build/signoff/leakstep_train | tee build/leakstep-train.txt

test:
	tclsh tests/run.tcl

check: netlists test
	@rc=0; for c in $(CONFIGS); do \
	  echo "=== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).txt; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).txt | grep -q -E '^SIGNOFF (PASS|OPEN)' || rc=1; \
	done; \
	exit $$rc

# Outside CI: signoff sim at the corners of crossings/popfe_crossings.toml, tabulated by the script.
crossings: netlists
	tclsh crossings/crossings.tcl run crossings/popfe_crossings.toml $(JOBS) notes/crossings.md

clean:
	rm -rf build
