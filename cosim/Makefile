# Controller library for d_cosim

ROOT := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build/cosim
SCRATCH := $(BUILD)/vlnggen
SOURCES := $(ROOT)/rtl/rakkel_ctrl.sv $(ROOT)/rtl/rakkel_ctrl_cosim.sv
LIBRARY := $(BUILD)/rakkel_ctrl_cosim.so

.PHONY: all clean

all: $(LIBRARY)

# vlnggen names its output after the first argument ending in .v and writes
# it to the current folder, so the wrapper is linked in as a .v file and the
# build runs in a scratch folder. ngspice exits 0 even when the script fails,
# hence the test on the library.
$(LIBRARY): $(SOURCES)
	rm -rf $(SCRATCH)
	mkdir -p $(SCRATCH)
	ln -s $(ROOT)/rtl/rakkel_ctrl_cosim.sv $(SCRATCH)/rakkel_ctrl_cosim.v
	cd $(SCRATCH) && ngspice vlnggen -- --top-module rakkel_ctrl_cosim -Wall \
	  $(ROOT)/rtl/rakkel_ctrl.sv rakkel_ctrl_cosim.v > vlnggen.log 2>&1
	@test -s $(SCRATCH)/rakkel_ctrl_cosim.so || { cat $(SCRATCH)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(SCRATCH)/rakkel_ctrl_cosim.so $@

clean:
	rm -rf $(BUILD)
