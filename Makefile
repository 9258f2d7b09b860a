# popfe: charge-sensitive readout channel on SKY130.
#   make netlists   xschem leaf cells -> build/netlist/*.spice
#   make  / make sim  the main job: the hit train at typical, both modes, figures printed
#   make check      the whole test: netlists, signoff run on every configuration, pending list
SHELL := /bin/bash
CELLS := popfe_disc popfe_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all sim netlists check clean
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
	@test -f benches/train.spice || { echo "the train bench is not built yet (see signoff/pending)"; exit 1; }
	signoff sim signoff/popfe.toml train --corner tt

check: netlists
	@rc=0; for c in $(CONFIGS); do \
	  echo "=== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).txt; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).txt | grep -q -E '^SIGNOFF (PASS|OPEN)' || rc=1; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; exit $$rc

clean:
	rm -rf build
