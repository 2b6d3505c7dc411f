# guided-trip comparator: netlists, logic library, tests and sign-off

BUILD ?= build
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(SIGNOFF_CONFIGS))

.PHONY: all build check tests bench-test function crossings clean

all: build function

include mk/netlist.mk
include mk/logic.mk
include mk/rules.mk
include mk/layout.mk
include mk/plots.mk

build: netlist $(BUILD)/netlist/core.spice cosim layout

# The core is the drawn cell: its netlist carries the three leaves below it.
$(BUILD)/netlist/core.spice: $(BUILD)/netlist/preamp.spice $(BUILD)/netlist/trim_dac.spice \
		$(BUILD)/netlist/hysteresis.spice spice/core.spice
	cat $^ > $@

# typical-corner function bench of the whole comparator
function: build
	signoff sim signoff/comparator.toml function --corner tt

# each block's shortest benches at the crossings, outside CI
CROSSINGS := ff_hot_low ss_cold_high ff_res_high ff_cold_high ss_res_low sf_cold_low fs_cold_low sf_hot_high fs_hot_high
crossings: build
	mkdir -p $(BUILD)/crossings
	sed '/^\[\[fault\]\]/,$$d' signoff/comparator.toml | cat - bench/crossings.toml > $(BUILD)/crossings/crossings.toml
	@for corner in $(CROSSINGS); do \
		for bench in rules function; do \
			signoff sim $(BUILD)/crossings/crossings.toml $$bench --corner $$corner --samples 0 | grep '^row' || exit 1; \
		done; \
		for fast in 1 0; do \
			signoff sim $(BUILD)/crossings/crossings.toml trim --corner $$corner --samples 0 --at fast=$$fast \
				| grep '^trim .*span_mv=' || exit 1; \
		done; \
	done

tests: logic-test rules-test bench-test loop-test model-test flow-test plots-test

# the model bench's arithmetic and the model's delay law
.PHONY: model-test
model-test:
	tclsh tests/bench/run_model_tests.tcl -build $(BUILD)/model-test

# figures read from a flow run
.PHONY: flow-test flow
flow-test:
	tclsh tests/flow/run_tests.tcl

# trim_search through the stock OpenROAD flow, outside sign-off
flow:
	tclsh flow/run.tcl $(BUILD)/flow

bench-test: build
	tclsh tests/bench/run_tests.tcl -build $(BUILD)/bench-test

# loop-gain measurement and clamp search of the stability bench
.PHONY: loop-test
loop-test:
	tclsh tests/bench/run_loop_tests.tcl -build $(BUILD)/loop-test

# Every configuration runs at once, beside the tests, because the
# comparator's takes most of the time and the others fit in its shadow. Each
# writes its own log, printed in turn once all have finished.
CHECK_DIR := $(BUILD)/check

check: build
	@rm -rf $(CHECK_DIR) && mkdir -p $(CHECK_DIR)
	@for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > $(CHECK_DIR)/$$name.log 2>&1; echo $$? > $(CHECK_DIR)/$$name.status ) & \
	done; \
	$(MAKE) --no-print-directory tests; tests=$$?; \
	wait; \
	failed=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat $(CHECK_DIR)/$$name.log; \
		test "$$(cat $(CHECK_DIR)/$$name.status 2>/dev/null)" = 0 || { echo "== signoff run $$config failed"; failed=1; }; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	test $$tests = 0 && test $$failed = 0

clean:
	rm -rf $(BUILD)
