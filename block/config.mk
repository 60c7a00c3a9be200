# Central block: ORFS design on the Corvane platform
CORVANE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = corvane
export PLATFORM_DIR = $(CORVANE_ROOT)/build/platform/corvane
export DESIGN_NAME = corvane_block
export DESIGN_NICKNAME = block

export VERILOG_FILES = $(CORVANE_ROOT)/block/corvane_block.v
export SDC_FILE = $(CORVANE_ROOT)/block/constraint.sdc
export PRE_FLOORPLAN_TCL = $(CORVANE_ROOT)/block/pre_floorplan.tcl

# 13 rows of 160 sites; the core's lower edge is one row height above the die's
export DIE_AREA = 0 0 87.36 81.90
export CORE_AREA = 5.28 5.46 82.08 76.44

export OR_SEED = 1
