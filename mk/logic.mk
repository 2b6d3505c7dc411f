# trim_search logic: d_cosim library, Icarus testbench and the logic bench's runner tests

BUILD ?= build

LOGIC_RTL := rtl/trim_search.sv
LOGIC_COSIM_WRAPPER := bench/cosim/trim_search_cosim.sv
LOGIC_COSIM_DIR := $(BUILD)/cosim
LOGIC_COSIM_LIB := $(LOGIC_COSIM_DIR)/trim_search_cosim.so
LOGIC_COSIM_WORK := $(LOGIC_COSIM_DIR)/trim_search_cosim.work
LOGIC_TEST_DIR := $(BUILD)/logic

.PHONY: cosim logic-test

cosim: $(LOGIC_COSIM_LIB)

# vlnggen names its output after the first argument ending in ".v", so with .sv
# sources it writes ".so" and "_obj_dir" in the current folder. We run it in a
# private folder and rename the library. It also quits with status 0 when
# Verilator fails, so the library's presence is the only test of success.
$(LOGIC_COSIM_LIB): $(LOGIC_RTL) $(LOGIC_COSIM_WRAPPER) mk/logic.mk
	rm -rf $(LOGIC_COSIM_WORK) $@
	mkdir -p $(LOGIC_COSIM_WORK)
	cd $(LOGIC_COSIM_WORK) && ngspice vlnggen -- -Wall -j 1 --top-module trim_search_cosim \
		$(abspath $(LOGIC_RTL) $(LOGIC_COSIM_WRAPPER)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; echo "cosim: ngspice vlnggen failed" >&2; exit 1; }
	test -f $(LOGIC_COSIM_WORK)/.so \
		|| { cat $(LOGIC_COSIM_WORK)/vlnggen.log; echo "cosim: vlnggen wrote no library" >&2; exit 1; }
	mv $(LOGIC_COSIM_WORK)/.so $@

logic-test:
	tests/logic/run_trim_search_tb.sh $(LOGIC_TEST_DIR)
	tclsh tests/logic/run_logic_tests.tcl -build $(LOGIC_TEST_DIR)/runner
