# Layouts from their Magic scripts, one folder each under build/layout

BUILD ?= build
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout
layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

# Magic stays at its prompt after a script error and then exits 0 on end of
# input, so the log is searched for the error and the GDS must be new.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl mk/layout.mk
	@test -n "$$PDK_ROOT" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf $(LAYOUT_DIR)/$* $@
	mkdir -p $(LAYOUT_DIR)/$*
	LAYOUT_OUT=$(LAYOUT_DIR)/$* magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/$*.tcl \
		< /dev/null > $(LAYOUT_DIR)/$*/$*.log 2>&1 \
		|| { tail -20 $(LAYOUT_DIR)/$*/$*.log; echo "layout: magic failed on $*" >&2; exit 1; }
	@! grep -n 'Error parsing\|^Error' $(LAYOUT_DIR)/$*/$*.log || { echo "layout: layout/$*.tcl stopped on an error" >&2; exit 1; }
	@test -s $(LAYOUT_DIR)/$*/$*.gds || { echo "layout: magic wrote no $(LAYOUT_DIR)/$*/$*.gds" >&2; exit 1; }
	cp $(LAYOUT_DIR)/$*/$*.gds $@
