# Controller libraries for d_cosim

ROOT := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build/cosim
SOURCES := $(ROOT)/rtl/rakkel_ctrl.sv $(ROOT)/rtl/rakkel_ctrl_cosim.sv

# product build and the loop bench's short-settle build
PARAMETERS_cosim :=
PARAMETERS_loop := -GSETTLE_CYCLES=8
# run from power-up through lock, built by make lock-turn alone
PARAMETERS_turn := -GSETTLE_CYCLES=96

.PHONY: all turn clean

all: $(BUILD)/rakkel_ctrl_cosim.so $(BUILD)/rakkel_ctrl_loop.so

turn: $(BUILD)/rakkel_ctrl_turn.so

# vlnggen names its output after the first argument ending in .v and writes
# it to the current folder, so the wrapper is linked in as a .v file and each
# build runs in its own scratch folder. ngspice exits 0 even when the script
# fails, hence the test on the library.
$(BUILD)/rakkel_ctrl_%.so: $(SOURCES) Makefile
	rm -rf $(BUILD)/vlnggen-$*
	mkdir -p $(BUILD)/vlnggen-$*
	ln -s $(ROOT)/rtl/rakkel_ctrl_cosim.sv $(BUILD)/vlnggen-$*/rakkel_ctrl_cosim.v
	cd $(BUILD)/vlnggen-$* && ngspice vlnggen -- --top-module rakkel_ctrl_cosim -Wall $(PARAMETERS_$*) \
	  $(ROOT)/rtl/rakkel_ctrl.sv rakkel_ctrl_cosim.v > vlnggen.log 2>&1
	@test -s $(BUILD)/vlnggen-$*/rakkel_ctrl_cosim.so || { cat $(BUILD)/vlnggen-$*/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(BUILD)/vlnggen-$*/rakkel_ctrl_cosim.so $@

clean:
	rm -rf $(BUILD)
