# Leaf cell netlists from the xschem schematics

BUILD ?= build
NETLIST_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NETLIST_XSCHEM := $(NETLIST_ROOT)/xschem
NETLIST_DIR := $(BUILD)/netlist
NETLIST_CELLS := bias preamp trim_dac hysteresis second_stage output_buffer

.PHONY: netlist
netlist: $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)

# xschem exits 0 after most errors, and a missing symbol only leaves a comment,
# so the output is checked before it replaces the old netlist. Every net of a
# leaf has a label, so an xschem name such as net3 means a pin missed its label.
$(NETLIST_DIR)/%.spice: $(NETLIST_XSCHEM)/%.sch $(NETLIST_XSCHEM)/%.sym $(NETLIST_XSCHEM)/xschemrc $(NETLIST_ROOT)/mk/netlist.mk
	@test -n "$$PDK_ROOT" || { echo "netlist: PDK_ROOT is not set" >&2; exit 1; }
	@test -n "$$HOME" || { echo "netlist: HOME is not set" >&2; exit 1; }
	mkdir -p $(NETLIST_DIR) "$$HOME/.xschem"
	rm -f $@ $@.tmp
	xschem -n -s -q -x --rcfile $(NETLIST_XSCHEM)/xschemrc \
		--tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(NETLIST_DIR)) -N $(notdir $@).tmp $< > $(NETLIST_DIR)/$*.log 2>&1 \
		|| { cat $(NETLIST_DIR)/$*.log; echo "netlist: xschem failed on $<" >&2; exit 1; }
	@test -s $@.tmp || { cat $(NETLIST_DIR)/$*.log; echo "netlist: xschem wrote no netlist for $*" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@.tmp || { echo "netlist: $@.tmp has no .subckt $*" >&2; exit 1; }
	@grep -q '^\.ends' $@.tmp || { echo "netlist: $@.tmp has no .ends" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@.tmp || { echo "netlist: $< uses a symbol that was not found" >&2; exit 1; }
	@! grep -nwE 'net[0-9]+' $@.tmp || { echo "netlist: $< has an unlabelled net" >&2; exit 1; }
	@! grep -nE '^\.(end|control|include|lib|model|param|option)([[:space:]]|$$)' $@.tmp \
		|| { echo "netlist: $@.tmp holds more than the subcircuit" >&2; exit 1; }
	mv $@.tmp $@
