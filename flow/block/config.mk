# OpenROAD-flow-scripts design config for the cedar block (tests/cases/block).
# One template for every run: make variables choose the flops and utilisation,
#   BLOCK_FLOPS  cedar (every cedar cell, from cells/library.tcl) | kit (dfxtp_1)
#   BLOCK_UTIL   core utilisation in percent
# Run as: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs path to this file>
#         BLOCK_FLOPS=cedar BLOCK_UTIL=50 <target>
# (mk/block.mk does). The sky130hd platform's files are used where they lie;
# cedar joins through ADDITIONAL_LEFS / ADDITIONAL_LIBS / ADDITIONAL_GDS (the
# Liberty and GDS this run built, in build/).
CEDAR_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_FLOPS ?= cedar
BLOCK_UTIL  ?= 50
CEDAR_CELLS := $(sort $(notdir $(wildcard $(CEDAR_ROOT)/cells/cedar_*)))

export DESIGN_NAME     = cedar_block
export DESIGN_NICKNAME = cedar_block
export PLATFORM        = sky130hd
export FLOW_VARIANT    = $(BLOCK_FLOPS)_u$(BLOCK_UTIL)
export WORK_HOME      ?= $(CEDAR_ROOT)/build/block/orfs

export VERILOG_FILES = $(CEDAR_ROOT)/tests/cases/block/datapath.v \
                       $(CEDAR_ROOT)/build/block/regs_$(BLOCK_FLOPS).v
export SDC_FILE      = $(CEDAR_ROOT)/flow/block/constraint.sdc

export ADDITIONAL_LEFS = $(foreach c,$(CEDAR_CELLS),$(CEDAR_ROOT)/cells/$(c)/$(c).lef)
export ADDITIONAL_LIBS = $(foreach c,$(CEDAR_CELLS),$(CEDAR_ROOT)/build/$(c)/$(c)__tt_025C_1v80.lib)
export ADDITIONAL_GDS  = $(foreach c,$(CEDAR_CELLS),$(CEDAR_ROOT)/build/$(c)/$(c).gds)

export CORE_UTILIZATION = $(BLOCK_UTIL)
# the detailed router's seed, fixed: the same routing on every run
export OR_SEED = 1
# the placer's target density follows the utilisation: its lower bound plus a
# margin for the buffers timing repair adds
export PLACE_DENSITY_LB_ADDON ?= 0.10

# timing is repaired at tt and ss at once (setup and hold, both corners); the
# platform's tt Liberty and the kit's ss Liberty (the kit: tech/kit.tcl)
CEDAR_KIT_DIR      := $(shell tclsh $(CEDAR_ROOT)/tech/kit.tcl)
export CORNERS      = tt ss
export TT_LIB_FILES = $(LIB_FILES)
export SS_LIB_FILES = $(CEDAR_KIT_DIR)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
                      $(foreach c,$(CEDAR_CELLS),$(CEDAR_ROOT)/build/$(c)/$(c)__ss_100C_1v60.lib)
# routed parasitics differ from the global-route estimate the repair sees:
# over-fix hold a little
export HOLD_SLACK_MARGIN ?= 0.05
