# appraise-rc: make targets. Build output goes under build/ (never committed).
#
#   make sim CORNER=ss TEMP=-40 VDD=1.62 CODE=4 [RC=typ|low|high]
#                      period, period over unit RC, supply current (osc bench)
#   make codes CORNER=ff         the period at all eight codes
#   make testmode CODE=5         the whole circuit with the counter and 32 MHz
#   make psrr CORNER=tt          the period at 1.62 and 1.98 V and the shift (psrr bench)
#   make powerdown CORNER=tt     the off current (en low) and the wake time from either latch
#                                phase, with en falling mid-ramp (powerdown bench)
#   make cosim                   the counter as a d_cosim library (Verilator)
#   make signoff                 the whole sign-off run (signoff run)
#   make layout                  draws the five blocks and the whole IP: build/gds/CELL.gds
#   make extract                 extracts the five blocks and the whole IP (signoff extract):
#                                build/extracted/*.spice
#   make views                   the whole IP's GDS, LEF and extracted netlist, under build/
#   make routes                  the routes' capacitance from the whole IP's extraction
#   make test                    pytest and the blocks' and the whole IP's own sign-off runs
#                                (DRC, LVS, their rows) beside the whole sign-off run (CI;
#                                scripts/run_tests.sh)
#   make model CORNER=ss_cold [MODEL_CODES=4]
#                                the period model at one corner from block runs: each term and T
#                                beside the transistors' T (the model bench; build/model_CORNER/),
#                                and codes 0 to 7 beside the codes bench (MODEL_CODES=4: code 4 alone)
#   make trimproc [JOBS=5] [TEMP=27] [CACHED=1]
#                                the tester's procedure on the model at the five locked corners:
#                                count, code, residual; and trimmed at TEMP (27 C) at each process
#                                and R·C, the filter's R·C error at -40, 27 and 85 C (runs the
#                                model, JOBS at a time; CACHED=1 reads runs left under build/)
# CORNER is a process (tt ss ff sf fs) or a locked corner (tt ss_cold ff_hot
# ss_cold_lowrc ff_hot_highrc); TEMP, VDD and RC default to the corner's own.

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build
COSIM := $(BUILD)/cosim
PYTHON ?= python3
# KLayout's Python (the klayout module) draws the layout; the machine names it PYTHON_EXE.
KLAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORE_CELLS := capbank comparator bias vtoi srlatch

CORNER ?= tt
TEMP   ?=
VDD    ?=
CODE   ?= 4
RC     ?=
JOBS   ?= 5
CACHED ?=

COSIM_SRC := $(ROOT)/tb/tm_counter_cosim.sv $(ROOT)/rtl/tm_counter.sv

.PHONY: sim codes testmode psrr powerdown cosim signoff test trimproc layout extract views routes model core pydeps

# The Python packages of requirements.txt (review R13): every target that runs Python (and
# signoff, whose model bench and start-up post-processing run python3) first makes sure that
# $(PYTHON) imports them, and installs them with pip when it does not; where pip cannot, it
# stops and names the command that installs them. PYTHON is python3 unless given;
# requirements.txt names each package by the name that Python imports.
pydeps:
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null || { \
	    echo "pydeps: '$(PYTHON)' is missing or older than Python 3.11 (the drivers read TOML with tomllib)" >&2; exit 1; }
	@$(PYTHON) -c 'import importlib.util as u, re, sys; \
	    names = [re.split(r"[^A-Za-z0-9_.-]", l.strip())[0] for l in open("requirements.txt") if l.strip() and not l.startswith("#")]; \
	    sys.exit(any(u.find_spec(n) is None for n in names))' || { \
	    echo "pydeps: installing the packages of requirements.txt into $(PYTHON) ($$($(PYTHON) -c 'import sys; print(sys.prefix)'))"; \
	    $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt || { \
	    echo "pydeps: pip could not install them. Install them with: $(PYTHON) -m pip install -r requirements.txt" >&2; \
	    echo "pydeps: (where this Python is managed by the system: python3 -m venv .venv && . .venv/bin/activate, then make again)" >&2; \
	    exit 1; }; }

# The drivers simulate the drawn cells' extracted netlists: drawn and extracted once, again
# when the script, a drawn cell's schematic or its configuration changes.
CORE_DONE := $(BUILD)/extracted/.core-done
core: $(CORE_DONE)
$(CORE_DONE): $(wildcard layout/*.py) $(wildcard cells/*.spice) top/appraise_rc.spice \
              $(foreach c,$(CORE_CELLS),signoff/$(c).toml)
	$(MAKE) extract

sim: core pydeps
	$(PYTHON) scripts/sim.py --corner "$(CORNER)" --temp "$(TEMP)" --vdd "$(VDD)" --code "$(CODE)" --rc "$(RC)"

codes: core pydeps
	$(PYTHON) scripts/codes.py --corner "$(CORNER)" --temp "$(TEMP)" --vdd "$(VDD)" --rc "$(RC)"

psrr: core pydeps
	$(PYTHON) scripts/psrr.py --corner "$(CORNER)" --temp "$(TEMP)" --vdd "$(VDD)" --rc "$(RC)"

powerdown: core pydeps
	$(PYTHON) scripts/powerdown.py --corner "$(CORNER)" --temp "$(TEMP)" --vdd "$(VDD)" --rc "$(RC)"

testmode: cosim core pydeps
	$(PYTHON) scripts/testmode.py --corner "$(CORNER)" --temp "$(TEMP)" --vdd "$(VDD)" --code "$(CODE)" --rc "$(RC)"

signoff: cosim views pydeps
	signoff run signoff/appraise_rc.toml

test: cosim views pydeps
	PYTHON="$(PYTHON)" bash scripts/run_tests.sh

# The five blocks, each from its script layout/CELL.py (klayout.db, with layout/kit.py), and
# the whole IP from layout/appraise_rc.py; the GDS is never committed. The whole IP's LVS
# reference is the top netlist less its route capacitors (LVS compares devices and nets; the
# routes' capacitance is the drawn wiring itself): build/lvs/appraise_rc.spice.
layout:
	@$(KLAYOUT_PY) -c "import klayout.db" 2>/dev/null || { \
	    echo "layout: $(KLAYOUT_PY) has no klayout module (set PYTHON_EXE or KLAYOUT_PY)" >&2; exit 1; }
	@for c in $(CORE_CELLS) appraise_rc; do echo "$(KLAYOUT_PY) layout/$$c.py"; \
	    $(KLAYOUT_PY) layout/$$c.py || exit 1; done
	@for c in $(CORE_CELLS) appraise_rc; do test -s $(BUILD)/gds/$$c.gds || { \
	    echo "layout: build/gds/$$c.gds was not written" >&2; exit 1; }; done
	@mkdir -p $(BUILD)/lvs
	sed '/^[cC]/d' top/appraise_rc.spice > $(BUILD)/lvs/appraise_rc.spice

# Magic extraction and netgen match of each drawn block, as the sign-off run simulates it, and
# of the whole IP (signoff/ip.toml), whose flat netlist gives the routes.
extract: layout
	@for c in $(CORE_CELLS); do echo "signoff extract signoff/$$c.toml $$c"; \
	    signoff extract signoff/$$c.toml $$c || exit 1; done
	signoff extract signoff/ip.toml appraise_rc
	@for c in $(CORE_CELLS) appraise_rc; do test -s $(BUILD)/extracted/$$c.spice || { \
	    echo "extract: build/extracted/$$c.spice was not written" >&2; exit 1; }; done
	touch $(CORE_DONE)

# The whole IP's views: its GDS (make layout), its extracted netlist (make extract) and its LEF
# (Magic's lef write, scripts/lef.tcl), all under build/.
views: extract
	@command -v magic >/dev/null 2>&1 || { echo "views: magic is not on PATH" >&2; exit 1; }
	@mkdir -p $(BUILD)/views
	IP_GDS=$(BUILD)/gds/appraise_rc.gds IP_LEF=$(BUILD)/views/appraise_rc.lef \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    scripts/lef.tcl > $(BUILD)/views/lef.log 2>&1 || { tail -20 $(BUILD)/views/lef.log; exit 1; }
	@grep -q "^MACRO appraise_rc" $(BUILD)/views/appraise_rc.lef 2>/dev/null || { \
	    tail -20 $(BUILD)/views/lef.log; echo "views: Magic wrote no LEF" >&2; exit 1; }
	@echo "views: build/gds/appraise_rc.gds build/views/appraise_rc.lef build/extracted/appraise_rc.spice"

# The routes' capacitance, each net: the whole IP's extraction less the blocks' own.
routes: views
	$(PYTHON) scripts/routes.py

model: core pydeps
	$(PYTHON) scripts/model.py --corner "$(CORNER)" --temp "$(TEMP)" --vdd "$(VDD)" --rc "$(RC)" $(if $(MODEL_CODES),--codes "$(MODEL_CODES)")

trimproc: core pydeps
	$(PYTHON) scripts/trimproc.py --jobs "$(JOBS)" --temp "$(TEMP)" $(if $(CACHED),--cached)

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
