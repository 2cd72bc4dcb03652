# A step made to fail turns the run red (flow/redrun.tcl): in a scratch copy
# with the first cell's chain copied from this run, a view generator, the
# characteriser at one corner and the extraction each made to fail; the
# checks that read their outputs must fail there, and pass in the same copy
# with the scripts intact (the control).
REDRUN_CASES := view char extract
REDRUN_CELL  := $(firstword $(CELLS))
# what the copies take from this run
REDRUN_IN    := $(MODELS) $(foreach x,gds mag pex.spice,$(B)/$(REDRUN_CELL)/$(REDRUN_CELL).$(x)) \
                $(B)/$(REDRUN_CELL)/char_ss_100C_1v60.tcl $(B)/$(REDRUN_CELL)/$(REDRUN_CELL)__ss_100C_1v60.lib \
                $(B)/$(REDRUN_CELL)/capture_tt_025C_1v80.rpt \
                cells/$(REDRUN_CELL)/$(REDRUN_CELL).v cells/$(REDRUN_CELL)/$(REDRUN_CELL)__ss_100C_1v60.lib

define REDRUN_RULES
$(B)/redrun/$(1)/sabotaged/report: flow/redrun.tcl flow/scratch.tcl $(REDRUN_IN) $$$$(SOURCES)
	tclsh flow/redrun.tcl $(1) $$(@D)

$(B)/redrun/$(1)/control/report: flow/redrun.tcl flow/scratch.tcl $(REDRUN_IN) $$$$(SOURCES)
	tclsh flow/redrun.tcl $(1) $$(@D) control
endef
$(foreach c,$(REDRUN_CASES),$(eval $(call REDRUN_RULES,$(c))))

ifneq ($(REDRUN_CELL),)
TEST_TARGETS += $(foreach c,$(REDRUN_CASES),$(B)/redrun/$(c)/sabotaged/report $(B)/redrun/$(c)/control/report)
endif
