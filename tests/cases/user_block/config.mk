#------------------------------------------------------------------------------
# config.mk  ORFS design configuration of user_lfsr
#------------------------------------------------------------------------------

export DESIGN_NAME  = user_lfsr
export PLATFORM     = fevrin
export PLATFORM_DIR ?= $(abspath $(DESIGN_DIR)/../../../platform/fevrin)

export VERILOG_FILES = $(DESIGN_DIR)/user_lfsr.v
export SDC_FILE      = $(DESIGN_DIR)/user_lfsr.sdc

# Floorplan
# The die starts at the origin and the core ten sites and one row in, so
# the platform's tracks fall on the cells' own. The core holds 15 rows of
# 150 sites.
export DIE_AREA  = 0 0 81.6 69.19
export CORE_AREA = 4.8 4.07 76.8 65.12

export PLACE_DENSITY = 0.60
