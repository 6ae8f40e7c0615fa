#------------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts platform for the Fevrin library
#------------------------------------------------------------------------------

export PROCESS = 130

# Project and kit
export FEVRIN_ROOT  ?= $(abspath $(PLATFORM_DIR)/../..)
export FEVRIN_BUILD ?= $(FEVRIN_ROOT)/build
export PDK_ROOT     ?= /opt/pdk
export PDK          ?= sky130A

#------------------------------------------------------------------------------
# Technology and cells
#------------------------------------------------------------------------------

# The kit's technology LEF is read in place. ORFS takes one file as SC_LEF,
# so that is the site LEF, which must come before any macro that names
# fev_site, and the cell LEFs follow as ADDITIONAL_LEFS.
export FEVRIN_CELL_LEFS := $(filter-out %/fev_site.lef,$(sort $(wildcard $(FEVRIN_ROOT)/lef/*.lef)))

export TECH_LEF = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF   = $(FEVRIN_ROOT)/lef/fev_site.lef
export ADDITIONAL_LEFS += $(FEVRIN_CELL_LEFS)
export LIB_FILES = $(FEVRIN_ROOT)/lib/fevrin__tt_025C_3v30.lib $(ADDITIONAL_LIBS)

# Only the library's cells are merged at stream-out. build/gds also holds
# test structures such as fev_taprows, which no user block may carry.
export GDS_FILES = $(patsubst $(FEVRIN_ROOT)/lef/%.lef,$(FEVRIN_BUILD)/gds/%.gds,$(FEVRIN_CELL_LEFS)) \
                   $(ADDITIONAL_GDS)

# Synthesis never picks the PUF, arbiter and bit cells, which are only
# instantiated by hand, nor the tie cell outside tie insertion.
export DONT_USE_CELLS += fev_pufsw_1 fev_arb_1 fev_xcbit_1 fev_conb_1

export FILL_CELLS = fev_fill_1 fev_fill_2

#------------------------------------------------------------------------------
# Synthesis
#------------------------------------------------------------------------------

export TIEHI_CELL_AND_PORT    = fev_conb_1 HI
export TIELO_CELL_AND_PORT    = fev_conb_1 LO
export MIN_BUF_CELL_AND_PORTS = fev_buf_4 A X

export ABC_DRIVER_CELL = fev_buf_4
export ABC_LOAD_IN_FF  = 5

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

export PLACE_SITE   = fev_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export FEVRIN_STRAP_PITCH  ?= 48.0
export FEVRIN_STRAP_OFFSET ?= 12.0

export TAP_CELL_NAME       = fev_tap_1
export TAPCELL_TCL        ?= $(PLATFORM_DIR)/tapcell.tcl
export FEVRIN_TAP_DISTANCE ?= 29.28

#------------------------------------------------------------------------------
# Place and route
#------------------------------------------------------------------------------

export PLACE_DENSITY ?= 0.50

export MIN_ROUTING_LAYER     ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER     ?= met5
export FASTROUTE_TCL         ?= $(PLATFORM_DIR)/fastroute.tcl

#------------------------------------------------------------------------------
# Stream out
#------------------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/fevrin.lyt
export GDS_LAYER_MAP     = $(PLATFORM_DIR)/fevrin.map

export PWR_NETS_VOLTAGES ?= VPWR 3.3
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER     ?= met1
