#------------------------------------------------------------------------------
# config.mk  ORFS design configuration of fev_shuttle
#------------------------------------------------------------------------------

export DESIGN_NAME     = fev_shuttle
export DESIGN_NICKNAME = fev_shuttle
export PLATFORM        = fevrin

export FEVRIN_BLOCK = $(FEVRIN_ROOT)/block/fev_shuttle

export VERILOG_FILES = $(FEVRIN_BLOCK)/fev_shuttle.v
export SDC_FILE      = $(FEVRIN_BLOCK)/fev_shuttle.sdc

# Floorplan
# The die starts at the origin, so the platform's tracks fall on the cells'
# own. The core starts ten sites and one row in, and holds 20 rows.
export DIE_AREA  = 0 0 105.6 89.54
export CORE_AREA = 4.8 4.07 100.8 85.47

# Fixed groups
export PRE_FLOORPLAN_TCL     = $(FEVRIN_BLOCK)/keep.tcl
export POST_TAPCELL_TCL      = $(FEVRIN_BLOCK)/place_groups.tcl
export POST_DETAIL_ROUTE_TCL = $(FEVRIN_BLOCK)/cross_routes.tcl

# Power straps
# The capture row is wider than the 24 um between straps at the platform's
# pitch, so the straps of each rail are 96 um apart here.
export FEVRIN_STRAP_PITCH = 96.0

export PLACE_DENSITY = 0.60
