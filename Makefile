# Rakkel build and benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists cosim test signoff loop blocks plots clean

all: netlists cosim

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

loop: all $(PYTHON_STAMP)
	signoff sim signoff/rakkel.toml loop --corner typ

# own block benches, run by hand at one corner each (CORNER=typ|slow|fast)
CORNER ?= typ
BLOCK_BENCHES := bias counter divider ring_step detector_counter ctrl_smoke
blocks: all
	@for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  RAKKEL_CORNER=$(CORNER) RAKKEL_RUN=build/blocks/$$bench-$(CORNER) $(PYTHON) benches/$$bench.py || exit 1; \
	done

# datasheet plots from a whole signoff run
plots:
	$(PYTHON) doc/plots/make_plots.py build/signoff/rakkel/spec

clean:
	rm -rf build
