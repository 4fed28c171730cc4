# appraise-rc: make targets. Build output goes under build/ (never committed).

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build
COSIM := $(BUILD)/cosim

COSIM_SRC := $(ROOT)/tb/tm_counter_cosim.sv $(ROOT)/rtl/tm_counter.sv

.PHONY: cosim

# The test-mode counter as a d_cosim library, built by ngspice's own vlnggen
# script (Verilator, no timing: the RTL has no delays; default flags, no
# -march). vlnggen names its output after the first *.v argument; with *.sv
# sources it writes ".so", renamed here. ngspice exits 0 even when the script
# fails, so the library's presence is the check. Benches load it with
# .model dut d_cosim simulation="$ROOT/build/cosim/tm_counter_cosim.so"
cosim: $(COSIM)/tm_counter_cosim.so

$(COSIM)/tm_counter_cosim.so: $(COSIM_SRC)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module tm_counter_cosim $(COSIM_SRC) \
	    > vlnggen.log 2>&1 || true
	@test -f $(COSIM)/.so || { tail -30 $(COSIM)/vlnggen.log; \
	    echo "cosim: vlnggen wrote no library, see $(COSIM)/vlnggen.log"; exit 1; }
	mv $(COSIM)/.so $@
