#------------------------------------------------------------------------------
# Makefile  Fevrin library build and test
#------------------------------------------------------------------------------

CELLS      := fev_inv_2 fev_tap_1 fev_nand2_1 fev_xcbit_1 fev_arb_1 fev_pufsw_1 \
              fev_inv_1 fev_buf_4 fev_conb_1 fev_fill_1 fev_fill_2 fev_dfrtp_1
CHAR_CELLS := $(filter-out fev_tap_1 fev_fill_1 fev_fill_2,$(CELLS))
CORNERS    := tt_025C_3v30 ss_100C_3v00
BUILD      := build
DATASHEETS := $(CELLS:%=$(BUILD)/datasheets/%.md) $(CELLS:%=$(BUILD)/datasheets/%.svg)
JOBS   ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A
KIT_REF  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd

MAKEFLAGS += --jobs=$(JOBS) --no-builtin-rules

LAYOUT_SOURCES := layout/template.tcl layout/generator.tcl layout/build_cell.tcl

.PHONY: all cells tappitch extract lib verilog views block skew bits mismatch datasheets test clean
.DELETE_ON_ERROR:

all: cells tappitch lib verilog block skew mismatch $(DATASHEETS)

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

#------------------------------------------------------------------------------
# Tap pitch and its test rows
#------------------------------------------------------------------------------

TECH := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).tech

tappitch: $(BUILD)/gds/fev_taprows.gds

# The tap's .mag is written with its GDS.
$(BUILD)/tappitch.txt: checks/tappitch.tcl layout/template.tcl $(BUILD)/gds/fev_tap_1.gds
	tclsh checks/tappitch.tcl $(TECH) layout/template.tcl $(BUILD)/mag/fev_tap_1.mag > $@

$(BUILD)/gds/fev_taprows.gds: layout/structures/fev_taprows.tcl $(BUILD)/tappitch.txt \
        $(BUILD)/gds/fev_tap_1.gds $(BUILD)/gds/fev_inv_2.gds $(BUILD)/gds/fev_fill_1.gds
	tclsh layout/structures/fev_taprows.tcl $(BUILD)/tappitch.txt $(BUILD)

#------------------------------------------------------------------------------
# Extraction and characterisation
#------------------------------------------------------------------------------

CHAR_SOURCES := char/characterise.tcl char/logic.tcl char/corners.tcl char/cells.tcl \
                char/sequential.tcl signoff/fevrin.limits.toml

extract: $(BUILD)/extracted/cells.stamp

# One extraction run for all cells: signoff extract shares its work folder.
$(BUILD)/extracted/cells.stamp: $(CELLS:%=$(BUILD)/gds/%.gds) $(CELLS:%=cells/%.spice)
	signoff extract signoff/fevrin.toml $(CELLS)
	touch $@

# Each ngspice run works in a folder of its own, build/char/CORNER/CELL.
define char_rule
$(BUILD)/char/$(1)/$(2)/$(2).result: $(BUILD)/extracted/cells.stamp $(CHAR_SOURCES)
	tclsh char/characterise.tcl $(2) $(1) $(BUILD)/extracted/$(2).spice $$(dir $$@)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CHAR_CELLS),$(eval $(call char_rule,$(corner),$(cell)))))

define corner_rules
$(BUILD)/lib/fevrin__$(1).lib: $(foreach cell,$(CHAR_CELLS),$(BUILD)/char/$(1)/$(cell)/$(cell).result) \
        char/liberty.tcl
	tclsh char/liberty.tcl $(1) $$@ $(BUILD)/lef \
	    $(foreach cell,$(CHAR_CELLS),$(BUILD)/char/$(1)/$(cell)/$(cell).result)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

lib: $(CORNERS:%=$(BUILD)/lib/fevrin__%.lib)

$(CHAR_CELLS:%=$(BUILD)/verilog/%.v): $(BUILD)/verilog/%.v: cells/%.v \
        $(BUILD)/lib/fevrin__tt_025C_3v30.lib char/specify.tcl char/liberty_reader.tcl
	tclsh char/specify.tcl $(BUILD)/lib/fevrin__tt_025C_3v30.lib $< $@

# Cells with no Liberty timing keep their hand-written model as it is.
$(filter-out $(CHAR_CELLS:%=$(BUILD)/verilog/%.v),$(CELLS:%=$(BUILD)/verilog/%.v)): \
        $(BUILD)/verilog/%.v: cells/%.v
	mkdir -p $(dir $@)
	cp $< $@

verilog: $(CELLS:%=$(BUILD)/verilog/%.v)

REFERENCE_TECH := tests/fixtures/s8-magic-techfile-2019-pre-alpha.tech

doc/reports/techtable.md: checks/techtable.tcl $(REFERENCE_TECH)
	tclsh checks/techtable.tcl $(TECH) $(REFERENCE_TECH) $@

# Refresh the committed views from a build.
views: all doc/reports/techtable.md
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/fev_site.lef lef/
	cp $(CORNERS:%=$(BUILD)/lib/fevrin__%.lib) lib/
	cp $(CELLS:%=$(BUILD)/verilog/%.v) cells/

#------------------------------------------------------------------------------
# Datasheets
#------------------------------------------------------------------------------

# The pages are written from the committed views only, so that signoff's
# rebuilt check can hold doc/datasheets to them.
DATASHEET_INPUTS := char/datasheet.tcl char/liberty_reader.tcl char/logic.tcl checks/common.tcl \
                    $(CORNERS:%=lib/fevrin__%.lib) $(CELLS:%=lef/%.lef) lef/fev_site.lef \
                    $(CELLS:%=cells/%.v) doc/reports/balance.md \
                    $(KIT_REF)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(KIT_REF)/lef/sky130_fd_sc_hd.lef

# One run writes every page, so the kit's Liberty is parsed once.
$(DATASHEETS) &: $(DATASHEET_INPUTS)
	tclsh char/datasheet.tcl $(BUILD)/datasheets "$(CELLS)" "$(filter-out $(CHAR_CELLS),$(CELLS))"

# Refresh the committed pages.
datasheets: $(DATASHEETS)
	mkdir -p doc/datasheets
	cp $(DATASHEETS) doc/datasheets/

#------------------------------------------------------------------------------
# Block
#------------------------------------------------------------------------------

FLOW_HOME  ?= /opt/orfs/flow
BLOCK_DIR  := $(abspath $(BUILD))/block
BLOCK_CORES ?= $(JOBS)

# ORFS runs from its own folder and writes only under build/block. Yosys's
# abc hangs on a long TMPDIR, so the flow gets /tmp.
BLOCK_FLOW := $(MAKE) -C $(FLOW_HOME) --no-print-directory \
              DESIGN_CONFIG=$(abspath block/fev_shuttle/config.mk) \
              PLATFORM_DIR=$(abspath platform/fevrin) \
              WORK_HOME=$(BLOCK_DIR) RESULTS_DIR=$(BLOCK_DIR) \
              LOG_DIR=$(BLOCK_DIR)/logs REPORTS_DIR=$(BLOCK_DIR)/reports \
              OBJECTS_DIR=$(BLOCK_DIR)/objects NUM_CORES=$(BLOCK_CORES)

BLOCK_SOURCES := $(wildcard platform/fevrin/*.mk platform/fevrin/*.tcl platform/fevrin/*.lyt \
                            platform/fevrin/*.map block/fev_shuttle/*.mk block/fev_shuttle/*.v \
                            block/fev_shuttle/*.sdc block/fev_shuttle/*.tcl) \
                 block/fev_shuttle/stage_nets.py lef/*.lef lib/fevrin__tt_025C_3v30.lib

block: doc/reports/block.md doc/reports/block_timing.md

$(BLOCK_DIR)/6_final.gds: $(BLOCK_SOURCES) $(CELLS:%=$(BUILD)/gds/%.gds)
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_DIR)
	env -u MAKEFLAGS -u MFLAGS TMPDIR=/tmp $(BLOCK_FLOW) --jobs=1 finish \
	    > $(BUILD)/block.log 2>&1 || { tail -40 $(BUILD)/block.log; exit 1; }
	test -s $(BLOCK_DIR)/6_final.odb && test -s $(BLOCK_DIR)/6_final.def
	python3 block/fev_shuttle/stage_nets.py $(BLOCK_DIR)/6_final.def lef/fev_pufsw_1.lef \
	    > $(BLOCK_DIR)/stage_nets.md

# The budget is the one-sided stage-net load that uses the whole switch
# skew limit at ss, from the skew testbench's sensitivity.
STAGE_BUDGET_AF := 28
TECH_LEF        := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

# OpenRCX gives the figures that are judged, and Magic extracts the same
# routed wires a second time from the DEF to check them.
doc/reports/block.md: $(BLOCK_DIR)/6_final.gds checks/block_extract.tcl checks/block_magic.tcl \
        checks/block_report.tcl checks/spef.tcl checks/common.tcl
	rm -rf $(BLOCK_DIR)/extract $(BLOCK_DIR)/magic
	FEV_ODB=$(BLOCK_DIR)/6_final.odb FEV_OUTPUT=$(BLOCK_DIR)/extract \
	    openroad -exit -no_init -no_splash checks/block_extract.tcl > $(BUILD)/block_extract.log 2>&1 \
	    || { tail -20 $(BUILD)/block_extract.log; exit 1; }
	FEV_DEF=$(BLOCK_DIR)/6_final.def FEV_TECH_LEF=$(TECH_LEF) \
	    FEV_OUTPUT=$(BLOCK_DIR)/magic magic -dnull -noconsole -T $(TECH) checks/block_magic.tcl \
	    > $(BUILD)/block_magic.log 2>&1 < /dev/null || { tail -20 $(BUILD)/block_magic.log; exit 1; }
	test -s $(BLOCK_DIR)/magic/fev_shuttle.ext
	tclsh checks/block_report.tcl $(BUILD)/block/extract/connectivity.txt \
	    $(BUILD)/block/extract/fev_shuttle.spef $(BUILD)/block/magic/fev_shuttle.ext \
	    $(STAGE_BUDGET_AF) $@ > $(BUILD)/stage_misses.txt

# The routed block is timed at the slow corner on its extracted parasitics.
doc/reports/block_timing.md: doc/reports/block.md checks/block_sta.tcl checks/timing_report.tcl \
        lib/fevrin__ss_100C_3v00.lib
	rm -rf $(BLOCK_DIR)/sta_ss
	FEV_ODB=$(BLOCK_DIR)/6_final.odb FEV_LIB=lib/fevrin__ss_100C_3v00.lib \
	    FEV_SDC=$(BLOCK_DIR)/6_final.sdc FEV_SPEF=$(BLOCK_DIR)/extract/fev_shuttle.spef \
	    FEV_OUTPUT=$(BLOCK_DIR)/sta_ss \
	    openroad -exit -no_init -no_splash checks/block_sta.tcl > $(BUILD)/block_sta.log 2>&1 \
	    || { tail -20 $(BUILD)/block_sta.log; exit 1; }
	tclsh checks/timing_report.tcl $(BLOCK_DIR)/sta_ss ss_100C_3v00 $@

#------------------------------------------------------------------------------
# Skew of the routed chain
#------------------------------------------------------------------------------

# At half the chain's step no skew moved by more than 0.007 ps.
SKEW_DIR     := $(BUILD)/skew
SKEW_STEP_PS := 4
BIAS_STEP_PS := 1
SKEW_SOURCES := checks/skew_run.tcl checks/chain_netlist.tcl checks/spef.tcl checks/common.tcl \
                char/corners.tcl signoff/fevrin.limits.toml

# The cross-check plants 100 aF on OT of stage 8 at the slow corner, and the
# bias check 2 ps at T at the typical corner.
CROSS_CORNER := ss_100C_3v00
CROSS_PLANT  := 8 OT 100
BIAS_CORNER  := tt_025C_3v30
BIAS_PLANT   := 2

skew: doc/reports/skew.md

$(SKEW_DIR)/netlist/chain.map: doc/reports/block.md $(BUILD)/extracted/cells.stamp \
        checks/chain_netlist.tcl checks/spef.tcl checks/common.tcl
	rm -rf $(dir $@)
	tclsh checks/chain_netlist.tcl $(BLOCK_DIR)/extract/fev_shuttle.spef $(BUILD)/extracted $(dir $@)

# Each ngspice run has a folder of its own.
define skew_rules
$(SKEW_DIR)/$(1)/chain/run.txt: $(SKEW_DIR)/netlist/chain.map $(SKEW_SOURCES)
	rm -rf $$(dir $$@)
	tclsh checks/skew_run.tcl chain $(1) $$< $(SKEW_DIR)/netlist/chain.spice $$(dir $$@) $(SKEW_STEP_PS)

$(SKEW_DIR)/$(1)/bias/run.txt: $(SKEW_DIR)/$(1)/chain/run.txt
	rm -rf $$(dir $$@)
	tclsh checks/skew_run.tcl bias $(1) $(SKEW_DIR)/netlist/chain.map $(SKEW_DIR)/netlist/cut.spice \
	    $$(dir $$@) $(BIAS_STEP_PS) $(SKEW_DIR)/$(1)/chain/arrivals.txt
endef
$(foreach corner,$(CORNERS),$(eval $(call skew_rules,$(corner))))

$(SKEW_DIR)/check/chain/run.txt: $(SKEW_DIR)/netlist/chain.map $(SKEW_SOURCES)
	rm -rf $(dir $@)
	tclsh checks/skew_run.tcl chain $(CROSS_CORNER) $< $(SKEW_DIR)/netlist/chain.spice $(dir $@) \
	    $(SKEW_STEP_PS) $(CROSS_PLANT)

$(SKEW_DIR)/check/bias/run.txt: $(SKEW_DIR)/$(BIAS_CORNER)/chain/run.txt
	rm -rf $(dir $@)
	tclsh checks/skew_run.tcl bias $(BIAS_CORNER) $(SKEW_DIR)/netlist/chain.map \
	    $(SKEW_DIR)/netlist/cut.spice $(dir $@) $(BIAS_STEP_PS) \
	    $(SKEW_DIR)/$(BIAS_CORNER)/chain/arrivals.txt $(BIAS_PLANT)

$(SKEW_DIR)/check/bench/run.txt: $(BUILD)/extracted/cells.stamp benches/skew.sp checks/skew_run.tcl \
        signoff/fevrin.toml signoff/fevrin.limits.toml
	rm -rf $(dir $@)
	tclsh checks/skew_run.tcl bench $(CROSS_CORNER) $(dir $@)

SKEW_RUNS := $(SKEW_DIR)/check/chain/run.txt \
             $(foreach corner,$(CORNERS),$(SKEW_DIR)/$(corner)/chain/run.txt) \
             $(SKEW_DIR)/check/bench/run.txt \
             $(foreach corner,$(CORNERS),$(SKEW_DIR)/$(corner)/bias/run.txt) \
             $(SKEW_DIR)/check/bias/run.txt

doc/reports/skew.md: $(SKEW_RUNS) checks/skew_report.tcl
	tclsh checks/skew_report.tcl $(SKEW_DIR) signoff/fevrin.limits.toml $@ $(BUILD)/skew_misses.txt \
	    $(CROSS_CORNER) $(BIAS_CORNER)

#------------------------------------------------------------------------------
# Bit array mismatch and noise
#------------------------------------------------------------------------------

# Seeds 1 to 16 are released once without noise; seeds 1 to 8 are also
# bisected for their offsets and released with noise, and seed 1 calibrates
# the noise in nudge units.
BITS_DIR          := $(BUILD)/mismatch/bits
BITS_CORNER       := tt_025C_3v30
BITS_VALUE_SEEDS  := $(shell seq 1 16)
BITS_NOISE_SEEDS  := $(shell seq 1 8)
BITS_CALIBRATION  := 1
BITS_MAP          := $(BITS_DIR)/netlist/bits.map
BITS_NETLIST      := $(BITS_DIR)/netlist/array.spice
BITS_SOURCES      := checks/bits_run.tcl checks/bits_netlist.tcl checks/skew_run.tcl \
                     checks/chain_netlist.tcl checks/common.tcl char/corners.tcl \
                     signoff/fevrin.limits.toml

bits: $(BUILD)/mismatch/bits.md

$(BITS_MAP): doc/reports/block.md $(BUILD)/extracted/cells.stamp checks/bits_netlist.tcl \
        checks/chain_netlist.tcl checks/common.tcl lib/fevrin__tt_025C_3v30.lib
	rm -rf $(dir $@)
	tclsh checks/bits_netlist.tcl $(BLOCK_DIR)/extract/fev_shuttle.spef $(BUILD)/extracted \
	    lib/fevrin__tt_025C_3v30.lib $(dir $@)

# Each ngspice run has a folder of its own.
$(BITS_DIR)/setup/run.txt: $(BITS_MAP) $(BITS_SOURCES)
	rm -rf $(dir $@)
	tclsh checks/bits_run.tcl setup $(BITS_CORNER) $(BITS_MAP) $(BITS_NETLIST) $(dir $@)

$(BITS_DIR)/values/seed_%/run.txt: $(BITS_MAP) $(BITS_SOURCES)
	rm -rf $(dir $@)
	tclsh checks/bits_run.tcl values $(BITS_CORNER) $(BITS_MAP) $(BITS_NETLIST) $(dir $@) $* \
	    $(if $(filter $*,$(BITS_NOISE_SEEDS)),1,0)

$(BITS_DIR)/noise/seed_%/run.txt: $(BITS_DIR)/setup/run.txt
	rm -rf $(dir $@)
	tclsh checks/bits_run.tcl noise $(BITS_CORNER) $(BITS_MAP) $(BITS_NETLIST) $(dir $@) $* \
	    $(BITS_DIR)/setup/bits.txt

$(BITS_DIR)/calibration/run.txt: $(BITS_DIR)/setup/run.txt \
        $(BITS_DIR)/values/seed_$(BITS_CALIBRATION)/run.txt
	rm -rf $(dir $@)
	tclsh checks/bits_run.tcl calibration $(BITS_CORNER) $(BITS_MAP) $(BITS_NETLIST) $(dir $@) \
	    $(BITS_CALIBRATION) $(BITS_DIR)/setup/bits.txt $(BITS_DIR)/values/seed_$(BITS_CALIBRATION)/bits.txt

# The long noisy runs are listed first, so that they start first.
BITS_RUNS := $(BITS_DIR)/calibration/run.txt \
             $(BITS_NOISE_SEEDS:%=$(BITS_DIR)/noise/seed_%/run.txt) \
             $(BITS_DIR)/setup/run.txt \
             $(BITS_VALUE_SEEDS:%=$(BITS_DIR)/values/seed_%/run.txt)

$(BUILD)/mismatch/bits.md: $(BITS_RUNS) checks/bits_report.tcl checks/skew_report.tcl
	tclsh checks/bits_report.tcl $(BITS_DIR) 1-$(words $(BITS_VALUE_SEEDS)) \
	    1-$(words $(BITS_NOISE_SEEDS)) $(BITS_CALIBRATION) $@ $(BUILD)/bits_time.txt

#------------------------------------------------------------------------------
# Mismatch of the routed chain
#------------------------------------------------------------------------------

# Every instance is the routed chain with the kit's mismatch drawn from its
# own seed. At a 20 ps step no stage difference moved by more than 0.06 ps
# from a 2 ps step, and the bisected offset did not move from a 1 ps step at
# 10 ps.
MISMATCH_DIR     := $(BUILD)/mismatch/chain
MISMATCH_SEEDS   := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
MISMATCH_CORNER  := tt_025C_3v30
MISMATCH_STEP_PS := 20
OFFSET_STEP_PS   := 10
MISMATCH_SOURCES := checks/mismatch_run.tcl $(SKEW_SOURCES) checks/skew_report.tcl

# The model is checked on two challenges of the fixed set (by index) for
# each of four seeds, and the arbiter's noise is measured on one seed.
MISMATCH_CHECKS := 1:2,3 5:4,5 9:6,7 13:8,9
NOISE_SEED      := 1

mismatch: doc/reports/mismatch.md

define mismatch_rules
$(MISMATCH_DIR)/seed_$(1)/chain/run.txt: $(SKEW_DIR)/netlist/chain.map $(MISMATCH_SOURCES)
	rm -rf $$(dir $$@)
	tclsh checks/mismatch_run.tcl chain $(MISMATCH_CORNER) $$< $(SKEW_DIR)/netlist/chain.spice \
	    $$(dir $$@) $(MISMATCH_STEP_PS) $(1)

$(MISMATCH_DIR)/seed_$(1)/bias/run.txt: $(MISMATCH_DIR)/seed_$(1)/chain/run.txt
	rm -rf $$(dir $$@)
	tclsh checks/mismatch_run.tcl bias $(MISMATCH_CORNER) $(SKEW_DIR)/netlist/chain.map \
	    $(SKEW_DIR)/netlist/cut.spice $$(dir $$@) $(OFFSET_STEP_PS) $(1) \
	    $(MISMATCH_DIR)/seed_$(1)/chain/chain.txt
endef
$(foreach seed,$(MISMATCH_SEEDS),$(eval $(call mismatch_rules,$(seed))))

define mismatch_check_rule
$(MISMATCH_DIR)/seed_$(1)/check/run.txt: $(SKEW_DIR)/netlist/chain.map $(MISMATCH_SOURCES)
	rm -rf $$(dir $$@)
	tclsh checks/mismatch_run.tcl check $(MISMATCH_CORNER) $$< $(SKEW_DIR)/netlist/chain.spice \
	    $$(dir $$@) $(MISMATCH_STEP_PS) $(1) $(subst $(comma), ,$(2))
endef
comma := ,
$(foreach check,$(MISMATCH_CHECKS),$(eval $(call mismatch_check_rule,$(word 1,$(subst :, ,$(check))),$(word 2,$(subst :, ,$(check))))))

$(MISMATCH_DIR)/seed_$(NOISE_SEED)/noise/run.txt: $(MISMATCH_DIR)/seed_$(NOISE_SEED)/bias/run.txt
	rm -rf $(dir $@)
	tclsh checks/mismatch_run.tcl noise $(MISMATCH_CORNER) $(SKEW_DIR)/netlist/chain.map \
	    $(SKEW_DIR)/netlist/cut.spice $(dir $@) $(NOISE_SEED) \
	    $(MISMATCH_DIR)/seed_$(NOISE_SEED)/chain/chain.txt $(MISMATCH_DIR)/seed_$(NOISE_SEED)/bias/bias.txt

# The noise run is the longest, so it is listed first to start early.
MISMATCH_RUNS := $(MISMATCH_DIR)/seed_$(NOISE_SEED)/noise/run.txt \
                 $(foreach seed,$(MISMATCH_SEEDS),$(MISMATCH_DIR)/seed_$(seed)/bias/run.txt) \
                 $(foreach check,$(MISMATCH_CHECKS),$(MISMATCH_DIR)/seed_$(word 1,$(subst :, ,$(check)))/check/run.txt)

# The nominal chain and bias are the skew study's runs at the same corner.
# The bit array's part is appended from its own fragment.
doc/reports/mismatch.md: $(MISMATCH_RUNS) checks/mismatch_report.tcl \
        $(SKEW_DIR)/$(MISMATCH_CORNER)/bias/run.txt $(BUILD)/mismatch/bits.md
	tclsh checks/mismatch_report.tcl $(MISMATCH_DIR) $(SKEW_DIR) $(MISMATCH_CORNER) \
	    "$(MISMATCH_SEEDS)" "$(MISMATCH_CHECKS)" $(NOISE_SEED) $@ $(BUILD)/mismatch_time.txt \
	    $(BUILD)/mismatch/bits.md

#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------

# The balance report reads the report.json of the signoff run just made, so
# it comes after that run and never from a second one.
test: all
	status=0; \
	python3 -m pytest -q tests || status=1; \
	signoff run signoff/fevrin.toml || status=1; \
	tclsh checks/balance_report.tcl $(BUILD)/signoff/fevrin signoff/fevrin.limits.toml \
	    doc/reports/balance.md > $(BUILD)/balance_misses.txt || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
