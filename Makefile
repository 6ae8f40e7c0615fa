#------------------------------------------------------------------------------
# Makefile  Fevrin library build and test
#------------------------------------------------------------------------------

CELLS  := fev_inv_2 fev_tap_1
BUILD  := build
JOBS   ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A

MAKEFLAGS += --jobs=$(JOBS) --no-builtin-rules

LAYOUT_SOURCES := layout/template.tcl layout/generator.tcl layout/build_cell.tcl

.PHONY: all cells views test clean
.DELETE_ON_ERROR:

all: cells

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

cells: $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/lef/fev_site.lef

$(BUILD)/template.ok: layout/template.tcl layout/template_check.tcl layout/check_template.tcl
	mkdir -p $(dir $@)
	tclsh layout/check_template.tcl > $@

$(BUILD)/gds/%.gds: layout/cells/%.tcl $(LAYOUT_SOURCES) $(BUILD)/template.ok
	tclsh layout/build_cell.tcl $* $(BUILD)

$(BUILD)/lef/fev_site.lef: layout/site_lef.tcl layout/template.tcl
	mkdir -p $(dir $@)
	tclsh layout/site_lef.tcl $@

# Refresh the committed views from a build.
views: cells
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/fev_site.lef lef/

#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------

test: cells
	status=0; \
	python3 -m pytest -q tests || status=1; \
	signoff run signoff/fevrin.toml || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
