# ==============================================================================
# Makefile  builds netlists, the co-simulation library and runs the benches
# ==============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := ladder tap_select input_switch boost preamp interp_string half_string \
            comparator gain_loop bias clock_driver
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists clean

all: netlists

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Logic: co-simulation library, smoke deck, synthesis and power
# ------------------------------------------------------------------------------

RTL          := rtl/flash_logic.sv rtl/calibration_sequencer.sv rtl/thermometer_encoder.sv
COSIM_TOP    := cosim/flash_logic_cosim.v
COSIM_DIR    := $(BUILD)/cosim
COSIM_LIB    := $(COSIM_DIR)/flash_logic_cosim.so
SMOKE_DIR    := $(COSIM_DIR)/smoke
LOGIC_DIR    := $(BUILD)/logic
LOGIC_NET    := $(LOGIC_DIR)/flash_logic.v
HD_LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
TOGGLE_RATES := 0.1 0.5

.PHONY: cosim cosim-smoke logic logic-power

cosim: $(COSIM_LIB)

# ngspice takes options up to the --, and vlnggen builds in the working folder
# and quits without an error status, so the rule checks the library itself.
$(COSIM_LIB): $(COSIM_TOP) $(RTL) cosim/port_order.txt
	@rm -rf $@ $(COSIM_DIR)/flash_logic_cosim_obj_dir
	@mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -- vlnggen --top-module flash_logic_cosim \
	    $(abspath $(COSIM_TOP) $(RTL)) > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen built no library, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	@cat $(COSIM_DIR)/flash_logic_cosim_obj_dir/inputs.h $(COSIM_DIR)/flash_logic_cosim_obj_dir/outputs.h \
	    | grep VL_DATA | diff - cosim/port_order.txt \
	    || { echo "Verilator reordered the d_cosim ports"; rm -f $@; exit 1; }

# The sign-off tool fills in $ROOT itself; here sed does it for a plain run.
cosim-smoke: $(COSIM_LIB)
	@mkdir -p $(SMOKE_DIR)
	sed 's|\$$ROOT|$(CURDIR)|g' spice/logic_cosim.spice > $(SMOKE_DIR)/logic_cosim.spice
	sed -e 's|\$$ROOT/spice/logic_cosim.spice|$(CURDIR)/$(SMOKE_DIR)/logic_cosim.spice|' \
	    -e 's|\$$ROOT|$(CURDIR)|g' benches/blocks/cosim_smoke.sp > $(SMOKE_DIR)/cosim_smoke.sp
	ngspice -b $(SMOKE_DIR)/cosim_smoke.sp > $(SMOKE_DIR)/cosim_smoke.log 2>&1
	@grep -a -E '^[a-z_0-9]+ += |Transient analysis time' $(SMOKE_DIR)/cosim_smoke.log

logic: $(LOGIC_NET)

$(LOGIC_NET): flow/synth.ys $(RTL)
	@mkdir -p $(LOGIC_DIR)
	ln -sfn $(HD_LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib $(LOGIC_DIR)/typical.lib
	yosys -q -l $(LOGIC_DIR)/synth.log flow/synth.ys > /dev/null

logic-power: $(LOGIC_NET)
	PDK_ROOT=$(PDK_ROOT) sta -no_splash -exit flow/leakage.tcl
	@for rate in $(TOGGLE_RATES); do \
	    PDK_ROOT=$(PDK_ROOT) LOGIC_TOGGLE_RATE=$$rate sta -no_splash -exit flow/power.tcl; \
	done

# ------------------------------------------------------------------------------
# Layout: the interior slice in Magic and its picture
# ------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE_GDS  := $(BUILD)/layout/slice.gds
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: $(SLICE_GDS)

# Magic in batch mode exits without an error status when the script fails,
# so the rule checks that the GDS was written.
$(SLICE_GDS): layout/slice.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl < /dev/null > $(@D)/slice.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@, see $(@D)/slice.log"; exit 1; }

layout-plot: $(SLICE_GDS)
	$(PYTHON_EXE) layout/plot_slice.py $(SLICE_GDS) doc/slice_layout.png

# ------------------------------------------------------------------------------
# Logic flow: OpenROAD on sky130hd, one core unless FLOW_CORES is set
# ------------------------------------------------------------------------------

.PHONY: flow plots

flow:
	flow/run_flow.sh $(BUILD)/flow

# Datasheet curves from the runs of the last sign-off
plots:
	$(PYTHON) -m flash5.plots $(BUILD)/signoff/flash/spec doc

# ==============================================================================
# Set-up, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
SIGNOFF := signoff/flash.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build test signoff check converter ci

# What continuous integration runs
ci: setup check

# The EDA tools and the kit come with the machine; only Python packages are
# installed here.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice xschem magic verilator yosys sta openroad iverilog signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f "$$FLOW_HOME/Makefile" || { echo "FLOW_HOME names no OpenROAD flow"; exit 1; }

build: netlists cosim logic layout

test: build
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; a FAIL or ERROR in any of them fails.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	    log=$(BUILD)/$$(basename $$config .toml).signoff.log; \
	    signoff run $$config 2>&1 | tee $$log; \
	    tail -n 1 $$log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "---- signoff/pending"; grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'; \
	exit $$status

check: test signoff

RUN_FOLDER := $(BUILD)/signoff/flash.sim.converter/spec/converter/$(CORNER)

# The main job: the whole converter at one corner, its codes and figures
converter: setup build
	signoff sim $(SIGNOFF) converter --corner $(CORNER)
	@echo "---- codes, from $(RUN_FOLDER)/codes.txt"
	@cat $(RUN_FOLDER)/codes.txt

# ==============================================================================
# Corner sweeps
# ==============================================================================

SWEEPS              := $(BUILD)/sweeps
CROSSED             := signoff/sweeps/crossed.toml
CROSSED_CORNERS     := ss_cold_1v98 ff_hot_1v62 ss_cold_rc_low ff_hot_rc_high
CROSSED_BENCHES     := gain_loop tap_select input_switch comparator powerdown ripple
CROSSED_RUNS        := $(foreach bench,$(CROSSED_BENCHES),$(CROSSED_CORNERS:%=$(SWEEPS)/crossed/$(bench)/%))
MISMATCH_RUNS       := $(SWEEPS)/mismatch/calibration/ss_cold $(SWEEPS)/mismatch/calibration/ff_hot \
                       $(SWEEPS)/mismatch/gain_loop/ff_hot
SAMPLES_calibration := 3
SAMPLES_gain_loop   := 5
TIMED               := /usr/bin/time -f 'user_s = %U\nsystem_s = %S\nwall_s = %e\nexit_status = %x'

.PHONY: crossed mismatch

# Each run is one bench at one corner, single-threaded and in its own folder,
# so make -j 2 runs two side by side.  A run that fails still leaves its .time
# file, which the table reports, and make goes on to the next run.
crossed: $(CROSSED_RUNS:%=%.time)
	$(PYTHON) -m flash5.sweeps $(CROSSED) $(SWEEPS)/crossed.txt $(CROSSED_RUNS)

mismatch: $(MISMATCH_RUNS:%=%.time)
	$(PYTHON) -m flash5.sweeps $(SIGNOFF) $(SWEEPS)/mismatch.txt $(MISMATCH_RUNS)

# Only the comparator's row takes samples at a crossed corner
$(SWEEPS)/crossed/%.time: $(CROSSED) | build
	@mkdir -p $(@D)
	-$(TIMED) -o $@ signoff sim -j 1 --out $(SWEEPS)/crossed/$* $(CROSSED) $(*D) --corner $(*F) \
	    $(if $(filter comparator,$(*D)),,--samples 0)

$(SWEEPS)/mismatch/%.time: | build
	@mkdir -p $(@D)
	-$(TIMED) -o $@ signoff sim -j 1 --out $(SWEEPS)/mismatch/$* $(SIGNOFF) $(*D) --corner $(*F) \
	    --samples $(SAMPLES_$(*D))
