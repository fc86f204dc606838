ENGINE_DIR := build/engine
ENGINE_SOURCES := rtl/cal_engine.sv rtl/cal_engine_cosim.sv
ENGINE_LIB := $(ENGINE_DIR)/cal_engine_cosim.so

.PHONY: engine
engine: $(ENGINE_LIB)

# vlnggen names the library after the first source that ends in .v, so the
# wrapper is copied under that name. Verilator still reads it as SystemVerilog.
$(ENGINE_LIB): $(ENGINE_SOURCES)
	rm -rf $(ENGINE_DIR)
	mkdir -p $(ENGINE_DIR)
	cp rtl/cal_engine_cosim.sv $(ENGINE_DIR)/cal_engine_cosim.v
	cp rtl/cal_engine.sv $(ENGINE_DIR)/cal_engine.sv
	cd $(ENGINE_DIR) && ngspice vlnggen -- --top-module cal_engine_cosim cal_engine_cosim.v cal_engine.sv
	test -f $@

# the detector's verilog-a model for the model bench, compiled and never committed
MODEL_OSDI := build/model/scitrip.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/scitrip.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# gm/id tables for the sizing scripts, built and never committed
GMID_DIR := build/gmid

.PHONY: tables
tables:
	mkdir -p $(GMID_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(GMID_DIR)/
	cd $(GMID_DIR) && PDK=ihp-sg13g2 ngspice -b ../../sizing/gmid_sweep.sp > sweep.log 2>&1
	for device in nmos pmos; do for corner in tt slow fast; do \
		test -s $(GMID_DIR)/$${device}_$${corner}.tab || exit 1; done; done

# resistor array, written from the unit counts in the script
.PHONY: ladder
ladder:
	python3 sizing/ladder.py --out analog/ladder.sp

# drawn resistor array, tap tree, reference and start-up, placed from the kit's PCells, and the core
# that joins them, never committed
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
GDS_DIR := build/gds
DEVICES_GDS := build/layout/devices.gds

.PHONY: layout
layout: deps
	mkdir -p $(GDS_DIR) $(dir $(DEVICES_GDS))
	$(KLAYOUT_PYTHON) layout/kit.py devices $(DEVICES_GDS)
	python3 layout/core.py $(DEVICES_GDS) $(GDS_DIR)
	python3 layout/reference.py $(DEVICES_GDS) $(GDS_DIR)
	python3 layout/startup.py $(DEVICES_GDS) $(GDS_DIR)
	python3 layout/assembly.py $(GDS_DIR)

# the drawn core as the detector's benches simulate it
EXTRACTED_DIR := build/extracted

.PHONY: extracted
extracted: layout
	signoff extract -D core_netlist= --to $(EXTRACTED_DIR)/magic signoff/core.toml core
	python3 layout/simulated.py $(EXTRACTED_DIR)/magic/core.spice $(EXTRACTED_DIR)/core_sim.spice

.PHONY: layout-png
layout-png: layout
	for cell in ladder tap_tree reference startup core; do \
		$(KLAYOUT_PYTHON) layout/kit.py picture $(GDS_DIR)/$$cell.gds doc/layout_$$cell.png || exit 1; done

# operating-point tables of the reference and ota, from the last run of signoff/crossings.toml
.PHONY: optable-doc
optable-doc:
	python3 doc/operating_points.py build/signoff/crossings

# README's table of results, from the last sign-off runs in build/signoff
.PHONY: results-doc
results-doc:
	python3 doc/results.py signoff/scitrip.toml signoff/crossings.toml signoff/core.toml

# input-referred noise at the code-8 trip, an estimate outside CI; every corner runs, and a corner
# that fails fails the target
.PHONY: noise-estimate
noise-estimate: engine
	failed=0; for corner in tt slow fast; do \
		signoff sim signoff/estimates/noise.toml noise --corner $$corner || failed=1; done; exit $$failed

# python packages the tests and the layout scripts import
.PHONY: deps
deps:
	python3 -m pip install --quiet pytest numpy gdstk

# whole circuit at the typical corner: calibration, then the flag of every code
FUNCTION_LOG := build/signoff/scitrip.sim.function/spec/function/tt/run.log
FUNCTION_POST := build/signoff/scitrip.sim.function/spec/function/tt/post.log

.PHONY: main
main: engine extracted
	signoff sim signoff/scitrip.toml function --corner tt
	grep -E '^(die_c|flag_code[0-9]+) = ' $(FUNCTION_LOG)
	cat $(FUNCTION_POST)

# slow supply ramps of the core, the whole circuit on a 10 ms ramp with two mismatch seeds at slow,
# and the reference against the engine's wait at fast, kept out of CI for their length. Every run
# is made, and a failure is reported at the end.
SLOW_CONFIG := signoff/slow/ramps.toml
SLOW_LOG := build/slow_ramps.log

.PHONY: slow-ramps
slow-ramps: engine
	mkdir -p build
	: > $(SLOW_LOG)
	status=0; \
	for corner in tt slow fast; do for bench in ramp_10ms ramp_100ms; do \
		signoff sim $(SLOW_CONFIG) $$bench --corner $$corner >> $(SLOW_LOG) 2>&1 || status=1; done; done; \
	signoff sim $(SLOW_CONFIG) ready_wait --corner fast >> $(SLOW_LOG) 2>&1 || status=1; \
	signoff sim $(SLOW_CONFIG) circuit_10ms --corner slow --samples 2 -j 1 >> $(SLOW_LOG) 2>&1 || status=1; \
	cat $(SLOW_LOG); exit $$status

# unit tests of the project's own measurement code, then sign-off on every configuration
.PHONY: test
test: deps engine model extracted
	python3 -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending
