# Rakkel build and benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists cosim test signoff loop lock-turn blocks plots clean layout flow

all: netlists cosim layout

netlists: $(NETLISTS)

# xschem needs its user folder even with an empty HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $<"; exit 1; }

cosim:
	$(MAKE) -C cosim

# Python packages behind a stamp, so that make test and make loop set up a fresh machine
PYTHON_STAMP := build/python-packages.stamp
$(PYTHON_STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

test: all $(PYTHON_STAMP)
	$(PYTHON) -m pytest -q tests

signoff: all $(PYTHON_STAMP)
	signoff run signoff/rakkel.toml
	signoff run signoff/ring.toml

loop: all $(PYTHON_STAMP)
	signoff sim signoff/rakkel.toml loop --corner typ

# whole PLL and controller on transistors from power-up through lock and its first turns,
# too long for CI (TURN_CORNER=fast|typ|slow)
TURN_CORNER ?= fast
lock-turn: netlists $(PYTHON_STAMP)
	$(MAKE) -C cosim turn
	RAKKEL_CORNER=$(TURN_CORNER) RAKKEL_RUN=build/lock_turn-$(TURN_CORNER) $(PYTHON) benches/lock_turn.py

# controller through the kit's stock OpenROAD flow, in build/flow
flow: $(PYTHON_STAMP)
	RAKKEL_RUN=build/flow $(PYTHON) benches/flow.py

# own block benches, run by hand at one corner each (CORNER=typ|slow|fast)
CORNER ?= typ
BLOCK_BENCHES := bias counter divider ring_step ring_supply detector_counter ctrl_smoke
blocks: all
	@for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  RAKKEL_CORNER=$(CORNER) RAKKEL_RUN=build/blocks/$$bench-$(CORNER) $(PYTHON) benches/$$bench.py || exit 1; \
	done

# drawn ring: GDS and .mag from the kit's device generators, and its schematic for LVS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
# The drawn ring is the first cut, so LVS compares it with the stage, replica and buffer it was drawn
# from, kept in layout/first_cut; the loop's benches use the current stage and replica in
# xschem/ until the next drawing.
RING_NETLISTS := build/layout/first_cut/ring_stage.spice build/layout/first_cut/ring_replica.spice build/layout/first_cut/ring_buffer.spice
layout: build/layout/ring.gds build/layout/ring_schematic.spice

build/layout/first_cut/%.spice: layout/first_cut/%.sch
	@mkdir -p build/layout/first_cut $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/layout/first_cut $< > build/layout/first_cut/$*.log 2>&1
	@test -s $@ || { cat build/layout/first_cut/$*.log; echo "no netlist for $<"; exit 1; }

build/layout/ring.gds: layout/ring.tcl layout/gds_fix.py
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl > build/layout/ring.log 2>&1 </dev/null
	@test -s $@ || { tail -30 build/layout/ring.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/gds_fix.py $@

# wire estimates are ideal capacitors, which the layout replaces
build/layout/ring_schematic.spice: layout/first_cut/ring.spice $(RING_NETLISTS)
	@mkdir -p build/layout
	cat $(RING_NETLISTS) layout/first_cut/ring.spice | grep -vi '^cwire_' > $@

# datasheet plots from a whole signoff run
plots:
	$(PYTHON) doc/plots/make_plots.py build/signoff/rakkel/spec

clean:
	rm -rf build
