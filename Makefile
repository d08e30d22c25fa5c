# Edge unit build and verification targets.

SHELL := /bin/bash
CONFIG := signoff/edge_unit.toml
BLOCKS := px_sense px_comp xor_pulse integrator edge_comp
CORNERS := tt ss_cold ff_hot
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

NETLISTS := $(BLOCKS:%=spice/%.spice)
SEQUENCER := build/rtl/edge_seq.vvp

.PHONY: all netlists rtl test signoff sim-typ corners mc layout drc lvs pex model logic datasheet clean

all: netlists rtl

# NETLISTS
# xschem needs its user folder before netlisting, and in-memory undo so parallel runs do not collide.
netlists: $(NETLISTS)

spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x -o spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# SEQUENCER
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/edge_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# TESTS
test:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# SIMULATIONS
FLAGS_LOG = build/signoff/edge_unit.sim.flags/spec/flags/$(1)/post.log

sim-typ: all
	signoff sim $(CONFIG) flags --corner tt
	python3 benches/table.py $(call FLAGS_LOG,tt)

corners: all
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) flags --corner $$corner && \
	  python3 benches/table.py build/signoff/edge_unit.sim.flags/spec/flags/$$corner/post.log && \
	  signoff sim $(CONFIG) inl --corner $$corner --at vdd=1.6 || exit 1; \
	done

mc: all
	signoff sim $(CONFIG) mc --corner ss_cold --samples 40

# NOT BUILT YET
# Each of these stands in signoff/pending until its part exists.
layout drc lvs pex model logic datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
