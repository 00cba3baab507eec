# Hesper-Trim build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := input_stage splitter comparator trim_dac ota integrator bias
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))

.DELETE_ON_ERROR:
.PHONY: all netlists layout clean
all: netlists layout

netlists: $(NETLISTS)

# Netlist one schematic; xschem comments out its top subcircuit, so restore it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/home/.xschem build/xschem/raw
	HOME=$(abspath build/xschem/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' -o $(abspath build/xschem/raw) $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/raw/$*.spice > $@

# The core netlist carries its three blocks and their symbols
build/xschem/core.spice: xschem/input_stage.sch xschem/splitter.sch xschem/comparator.sch \
  xschem/input_stage.sym xschem/splitter.sym xschem/comparator.sym

clean:
	rm -rf build

# Drawn core: Magic draws it, then EXTBlock goes over the rppd resistors
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/core.gds build/layout/core_merged.spice

build/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	@grep '^core:' build/layout/magic.log
	klayout -zz -r layout/extblock.py -rd gds=$@

# Extracted core with wiring capacitance, parallel fingers merged for the channel benches
build/layout/core_merged.spice: build/layout/core.gds build/xschem/core.spice layout/extract.tcl layout/merge_fingers.py
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/extract.tcl) > extract.log 2>&1 \
	  || { tail -n 20 extract.log; exit 1; }
	@grep '^extract:' build/layout/extract.log
	$(PYTHON) layout/merge_fingers.py build/layout/core_flat.spice build/xschem/core.spice $@

# Picture of the core for the documents
doc/core_layout.png: build/layout/core.gds layout/core_png.py
	klayout -zz -r layout/core_png.py -rd gds=$< -rd png=$@

# Logic for the transistor benches, run by d_cosim
VVP := build/ctrl_bench.vvp build/cal_bench.vvp
build/ctrl_bench.vvp: rtl/hesper_ctrl.sv benches/hdl/ctrl_bench.sv benches/hdl/bench_clock.svh
	@mkdir -p build
	iverilog -g2012 -I benches/hdl -o $@ $(filter %.sv,$^)
build/cal_bench.vvp: rtl/hesper_ctrl.sv benches/hdl/cal_bench.sv benches/hdl/bench_clock.svh
	@mkdir -p build
	iverilog -g2012 -I benches/hdl -o $@ $(filter %.sv,$^)

rtl: $(VVP)

# Short tests of the project's own measurements and logic
PYTHON := /usr/bin/python3
.PHONY: rtl unit signoff sim test
unit: $(VVP)
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	@mkdir -p build/rtl
	iverilog -g2012 -I benches/hdl -o build/rtl/ctrl_test.vvp rtl/hesper_ctrl.sv benches/hdl/cal_bench.sv tests/rtl/ctrl_test.sv
	vvp -n build/rtl/ctrl_test.vvp

# Logic bench around the model and the reset test, in Icarus
.PHONY: logic
logic:
	bash tests/logic/run_logic.sh

# Sign-off of every configuration, side by side because the core's own run is
# short; SIGNOFF OPEN passes while every miss is on the pending list
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlists layout $(VVP)
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config, log in build/signoff_$$name.log"; \
	    signoff run $$config > build/signoff_$$name.log 2>&1 & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/signoff_$$name.log; \
	    tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off of $$config failed"; status=1; }; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'; \
	exit $$status

sim: netlists layout $(VVP)
	signoff sim signoff/hesper_trim.toml channel --corner tt

test:
	@passed=0; failed=0; \
	for stage in netlists layout rtl unit signoff datasheet; do \
	    echo "== $$stage"; \
	    if $(MAKE) --no-print-directory $$stage; then passed=$$((passed + 1)); else failed=$$((failed + 1)); echo "stage $$stage failed"; fi; \
	done; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

# Logic through the kit's stock OpenROAD flow, worked in build/flow
.PHONY: flow
flow:
	flow/run.sh

# Picture of the routed logic for the documents, after make flow
doc/flow_layout.png: layout/core_png.py
	klayout -zz -r layout/core_png.py -rd gds=build/flow/results/ihp-sg13g2/hesper_ctrl/base/6_final.gds -rd png=$@ -rd size=600

# Start-up robustness: cathode coupling charging at reset release, just after
# the SiPM bias came up and 6 ms after it
.PHONY: robustness
robustness: netlists layout $(VVP)
	signoff sim signoff/hesper_trim.toml calibration --corner tt --samples 0 --at vdef=30 --out build/robustness_switch_on
	signoff sim signoff/hesper_trim.toml calibration --corner tt --samples 0 --at vdef=0.074 --out build/robustness_6ms

# Datasheet tables and plots from the last `make signoff` in this folder
# The sentence goes through the environment, so quotes and backticks in it stay text
DATASHEET_RUN ?= From the last sign-off run in this working copy (build/signoff).
export DATASHEET_RUN
.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/hesper_trim/spec build/signoff/core/spec --run "$$DATASHEET_RUN"

# Model parameters at tt for the logic's bench, fitted by the model bench
.PHONY: model-params
model-params: netlists layout
	rm -rf build/so_model_params
	signoff sim signoff/hesper_trim.toml model --corner tt -j 2 --out build/so_model_params
	test -s build/so_model_params/spec/model/tt/model.params
	{ echo "# Generated by make model-params from the model bench at tt (model/model_run.py); do not edit"; \
	  grep -v '^#' build/so_model_params/spec/model/tt/model.params; } > tests/cases/model_tt.params
