# A real block (issue 5): tests/cases/block/datapath.v, its registers built of
# every cedar cell in cells/library.tcl, placed and routed by
# OpenROAD-flow-scripts (sky130hd, cedar through ADDITIONAL_LEFS/LIBS/GDS,
# flow/block/config.mk) and signed off as one merged GDS:
#   make block   the CI run at BLOCK_UTIL, then routing DRC, Magic DRC, KLayout
#                DRC, netgen LVS and OpenSTA at tt and ss (build/block/signoff/)
#                and the same checks on planted faults (build/block/damage/)
#   make sweep   the utilisation sweep with cedar flops and with dfxtp_1:
#                build/block/sweep.rpt and build/block/block.md (with the sign-off
#                of `make block` and `make block-kit` where they were run)
#   make block-kit  the dfxtp_1 block at BLOCK_UTIL through both DRC decks
# ORFS works in build/block/orfs (WORK_HOME); one folder per run, named
# <cedar|kit>_u<utilisation>. A run starts from scratch when any input changed.
BB           := $(B)/block
BLOCK_UTIL   ?= 50
SWEEP_UTILS  ?= 40 45 50 55 60 65 70 75 80 85 90
BLOCK_TOP    := cedar_block
BLOCK_NPROC  := $(shell nproc)
BLOCK_CFG    := $(abspath flow/block/config.mk)
BLOCK_CI     := cedar_u$(BLOCK_UTIL)
BLOCK_RES     = $(BB)/orfs/results/sky130hd/$(BLOCK_TOP)/$(1)
BLOCK_LOGS    = $(BB)/orfs/logs/sky130hd/$(BLOCK_TOP)/$(1)
BLOCK_CORNERS := tt_025C_1v80 ss_100C_1v60
KIT_LIBDIR    = $(KIT_HD)/lib
BLOCK_TLEF    = $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
CEDAR_GDS    := $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
CEDAR_CDL    := $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
BLOCK_SRC    := tests/cases/block/datapath.v flow/block/config.mk flow/block/constraint.sdc \
                $(foreach c,$(CELLS),cells/$(c)/$(c).lef $(foreach k,$(BLOCK_CORNERS),$(B)/$(c)/$(c)__$(k).lib)) \
                $(CEDAR_GDS)
# ORFS is a make of its own: none of this make's flags or variables reach it.
# (`make`, not $(MAKE): a dry run, make -n, must not start the flow.)
ORFS          = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES TMPDIR=/tmp \
                make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK_CFG) NUM_CORES=$(BLOCK_NPROC)

BS := $(BB)/signoff
BD := $(BB)/damage
BLOCK_SIGNOFF := $(BS)/route_drc.rpt $(BS)/drc.rpt $(BS)/klayout.rpt $(BS)/lvs.rpt \
                 $(foreach k,$(BLOCK_CORNERS),$(BS)/sta_$(k).rpt)
BLOCK_DAMAGE  := $(BD)/overlap/route_drc.rpt $(BD)/overlap/drc.rpt $(BD)/overlap/klayout.rpt \
                 $(BD)/netswap/lvs.rpt $(BD)/unconstrained/sta_tt_025C_1v80.rpt \
                 $(foreach c,nocell cell_under cell_at flops_under flops_at,$(BD)/recount/$(c)/$(BLOCK_TOP).pwr.v)
TEST_TARGETS  += $(BLOCK_SIGNOFF) $(BLOCK_DAMAGE)

.PHONY: block sweep check-flow
block: $(BLOCK_SIGNOFF) $(BLOCK_DAMAGE)
	@cat $(BLOCK_SIGNOFF) | grep "^\(route_drc\|drc\|klayout\|lvs\|sta: \S* \(setup\|hold\|cedar\)\)"

check-flow:
	@test -n "$$FLOW_HOME" || { echo "FLOW_HOME is not set: point it at OpenROAD-flow-scripts/flow" >&2; exit 2; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "no Makefile in FLOW_HOME=$$FLOW_HOME" >&2; exit 2; }

$(BB)/regs_%.v: tests/cases/block/regs.tcl cells/library.tcl
	@mkdir -p $(@D)
	tclsh tests/cases/block/regs.tcl $* $@

# one ORFS run: $(1) flops, $(2) utilisation, $(3) route (the sweep) or final
# (through extraction, for sign-off). The marker is written even when the flow
# stops, so the sweep records the failure; the log ends with the time taken.
# HOME is a folder of the run's own: yosys writes its history there and reads
# ~/.inputrc, yosys-abc ~/.abc.rc.
define BLOCK_RUN
$(BB)/runs/$(1)_u$(2).$(3): $(BB)/regs_$(1).v $(BLOCK_SRC) | check-env check-flow
	@mkdir -p $(BB)/runs
	rm -rf $(foreach d,results logs reports objects,$(BB)/orfs/$(d)/sky130hd/$(BLOCK_TOP)/$(1)_u$(2)) $(BB)/runs/$(1)_u$(2).$(3).home
	@mkdir -p $(BB)/runs/$(1)_u$(2).$(3).home
	@start=$$$$(date +%s); \
	  HOME=$(abspath $(BB)/runs/$(1)_u$(2).$(3).home) $(ORFS) BLOCK_FLOPS=$(1) BLOCK_UTIL=$(2) \
	    $(if $(filter final,$(3)),$(abspath $(call BLOCK_LOGS,$(1)_u$(2)))/6_report.log,route) \
	    > $(BB)/runs/$(1)_u$(2).$(3).log 2>&1; rc=$$$$?; \
	  echo "orfs: exit $$$$rc seconds $$$$(( $$$$(date +%s) - start ))" | tee -a $(BB)/runs/$(1)_u$(2).$(3).log
	@touch $$@
	@# the results the flow wrote take the marker's time: made by this run, not older than it
	@find $(BB)/orfs/results/sky130hd/$(BLOCK_TOP)/$(1)_u$(2) -type f -exec touch -c -r $$@ {} + 2>/dev/null || true
endef
$(foreach f,cedar kit,$(foreach u,$(sort $(SWEEP_UTILS) $(BLOCK_UTIL)),$(eval $(call BLOCK_RUN,$(f),$(u),route))))
$(eval $(call BLOCK_RUN,cedar,$(BLOCK_UTIL),final))

# ---- sign-off of the CI run
R := $(call BLOCK_RES,$(BLOCK_CI))
$(BS)/route_drc.rpt: $(BB)/runs/$(BLOCK_CI).final flow/block/route_drc.tcl
	@mkdir -p $(@D)
	BLOCK_ODB=$(R)/6_final.odb BLOCK_OUT=$@ BLOCK_ROUTE_LOG=$(call BLOCK_LOGS,$(BLOCK_CI))/5_2_route.log \
	  openroad -exit -no_init flow/block/route_drc.tcl > $(BS)/route_drc.log 2>&1 || { tail -3 $(BS)/route_drc.log; exit 1; }

# merge: $(1) folder, $(2) DEF
define BLOCK_MERGE
$(1)/$(BLOCK_TOP).gds: $(2) $(CEDAR_GDS) flow/block/merge.tcl
	@mkdir -p $(1)
	BLOCK_TOP=$(BLOCK_TOP) BLOCK_DEF=$(2) BLOCK_TLEF=$(BLOCK_TLEF) BLOCK_GDS_IN="$(KIT_GDS) $(abspath $(CEDAR_GDS))" \
	  BLOCK_OUT=$$@ $(MAGIC) flow/block/merge.tcl > $(1)/merge.log 2>&1
	@grep -q "^merge: wrote" $(1)/merge.log || { tail -5 $(1)/merge.log; rm -f $$@; exit 1; }
	@! grep "^merge: no layout" $(1)/merge.log

$(1)/drc.rpt: $(1)/$(BLOCK_TOP).gds flow/block/drc.tcl
	BLOCK_TOP=$(BLOCK_TOP) BLOCK_GDS=$$< $(MAGIC) flow/block/drc.tcl > $(1)/drc.log 2>&1
	grep -A400 "^drc:" $(1)/drc.log | grep -v "^No errors found" > $$@

# the deck's markers, then which cells they lie on (flow/block/klayout_where.tcl)
$(1)/klayout.rpt: $(1)/$(BLOCK_TOP).gds flow/klayout_drc.tcl flow/block/klayout_where.tcl
	tclsh flow/klayout_drc.tcl $$< $(BLOCK_TOP) $(1)/klayout.lyrdb > $$@ || true
	@test -s $$@
	if [ -f $(1)/klayout.lyrdb ]; then tclsh flow/block/klayout_where.tcl $(1)/klayout.lyrdb $(2) \
	  $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef $(foreach c,$(CELLS),cells/$(c)/$(c).lef) >> $$@; fi
endef
$(eval $(call BLOCK_MERGE,$(BS),$(R)/6_final.def))
$(R)/6_final.def $(R)/6_final.odb $(R)/6_final.v $(R)/6_final.spef $(R)/6_1_fill.sdc: $(BB)/runs/$(BLOCK_CI).final ;

$(BS)/$(BLOCK_TOP).pwr.v: $(BB)/runs/$(BLOCK_CI).final flow/block/netlist.tcl
	@mkdir -p $(@D)
	BLOCK_ODB=$(R)/6_final.odb BLOCK_OUT=$@ openroad -exit -no_init flow/block/netlist.tcl > $(BS)/netlist.log 2>&1 || { tail -3 $(BS)/netlist.log; exit 1; }

$(BS)/$(BLOCK_TOP).spice: $(BS)/$(BLOCK_TOP).gds flow/block/extract.tcl
	@mkdir -p $(BS)/ext
	cd $(BS)/ext && BLOCK_TOP=$(BLOCK_TOP) BLOCK_GDS=$(abspath $<) BLOCK_OUT=$(abspath $@) \
	  $(abspath $(MAGIC)) $(abspath flow/block/extract.tcl) > extract.log 2>&1
	@test -s $@

$(BS)/lvs.rpt: $(BS)/$(BLOCK_TOP).spice $(BS)/$(BLOCK_TOP).pwr.v $(CEDAR_CDL) flow/block/lvs.tcl flow/lvsjson.tcl
	tclsh flow/block/lvs.tcl $< $(BS)/$(BLOCK_TOP).pwr.v $(BLOCK_TOP) $(BS)/lvs $(CEDAR_CDL) > $@ || true
	@test -s $@

# sta: $(1) report, $(2) corner, $(3) cedar Liberty files (this run's, in
# build/). A run that did not end ("sta: <corner> done") leaves no report.
define BLOCK_STA
$(1): $(BB)/runs/$(BLOCK_CI).final $(3) flow/block/sta.tcl cells/library.tcl
	@mkdir -p $$(@D)
	BLOCK_CORNER=$(2) BLOCK_LIBS="$(KIT_LIBDIR)/sky130_fd_sc_hd__$(2).lib $(3)" BLOCK_V=$(R)/6_final.v \
	  BLOCK_SDC=$(R)/6_1_fill.sdc BLOCK_SPEF=$(R)/6_final.spef BLOCK_TOP=$(BLOCK_TOP) BLOCK_CELLS="$(CELLS)" \
	  sta -no_init -exit flow/block/sta.tcl > $$@.tmp 2>&1 || true
	@grep -q "^sta: $(2) done" $$@.tmp || { tail -5 $$@.tmp; rm -f $$@.tmp; exit 1; }
	mv $$@.tmp $$@
endef
$(foreach k,$(BLOCK_CORNERS),$(eval $(call BLOCK_STA,$(BS)/sta_$(k).rpt,$(k),$(foreach c,$(CELLS),$(B)/$(c)/$(c)__$(k).lib))))

# ---- planted faults on copies of the CI run, each must be caught
# a cedar cell moved onto a kit logic cell: routing DRC, Magic and KLayout
# (the DEF is written beside the odb and takes its time: not a grouped target,
# whose dependents a dry run, make -n, does not see out of date)
$(BD)/overlap/$(BLOCK_TOP).odb: $(BB)/runs/$(BLOCK_CI).final tests/cases/block/overlap.tcl
	@mkdir -p $(BD)/overlap
	rm -f $@ $(BD)/overlap/$(BLOCK_TOP).def
	BLOCK_ODB=$(R)/6_final.odb BLOCK_OUT=$(BD)/overlap openroad -exit -no_init tests/cases/block/overlap.tcl > $(BD)/overlap/overlap.log 2>&1
	@grep "^overlap:" $(BD)/overlap/overlap.log
	touch -c -r $@ $(BD)/overlap/$(BLOCK_TOP).def
$(BD)/overlap/$(BLOCK_TOP).def: $(BD)/overlap/$(BLOCK_TOP).odb ;

$(BD)/overlap/route_drc.rpt: $(BD)/overlap/$(BLOCK_TOP).odb flow/block/route_drc.tcl
	BLOCK_ODB=$< BLOCK_OUT=$@ openroad -exit -no_init flow/block/route_drc.tcl > $(BD)/overlap/route_drc.log 2>&1 || { tail -3 $(BD)/overlap/route_drc.log; exit 1; }

$(eval $(call BLOCK_MERGE,$(BD)/overlap,$(BD)/overlap/$(BLOCK_TOP).def))

# two data wires crossed in the routed netlist: LVS
$(BD)/netswap/$(BLOCK_TOP).pwr.v: $(BS)/$(BLOCK_TOP).pwr.v tests/cases/block/netswap.tcl cells/library.tcl
	tclsh tests/cases/block/netswap.tcl $< $@ $(firstword $(CELLS))

$(BD)/netswap/lvs.rpt: $(BS)/$(BLOCK_TOP).spice $(BD)/netswap/$(BLOCK_TOP).pwr.v $(CEDAR_CDL) flow/block/lvs.tcl flow/lvsjson.tcl
	tclsh flow/block/lvs.tcl $< $(BD)/netswap/$(BLOCK_TOP).pwr.v $(BLOCK_TOP) $(BD)/netswap/lvs $(CEDAR_CDL) > $@ || true
	@test -s $@

# planted counts on copies of the routed netlist, either side of the block's
# gates (tests/cases/block/recount.tcl): the first cedar cell made dfxtp_1,
# kept one time short of its gate and at it; one flop short and at it
define BLOCK_RECOUNT
$(BD)/recount/$(1)/$(BLOCK_TOP).pwr.v: $(BS)/$(BLOCK_TOP).pwr.v tests/cases/block/recount.tcl tests/cases/block/gates.tcl cells/library.tcl
	@mkdir -p $$(@D)
	tclsh tests/cases/block/recount.tcl $(1) $$< $$@
endef
$(foreach c,nocell cell_under cell_at flops_under flops_at,$(eval $(call BLOCK_RECOUNT,$(c))))

# cedar's Liberty without its constraint arcs (mk/liberty.mk): STA at tt
$(eval $(call BLOCK_STA,$(BD)/unconstrained/sta_tt_025C_1v80.rpt,tt_025C_1v80,$(foreach c,$(CELLS),$(B)/damage/unconstrained/$(c)__tt_025C_1v80.lib)))

# ---- control: the same block with dfxtp_1 flops, merged and checked by both
# DRC decks (not in CI): what the decks say of the kit's cells alone
BLOCK_KIT := kit_u$(BLOCK_UTIL)
$(eval $(call BLOCK_RUN,kit,$(BLOCK_UTIL),final))
$(call BLOCK_RES,$(BLOCK_KIT))/6_final.def: $(BB)/runs/$(BLOCK_KIT).final ;
$(eval $(call BLOCK_MERGE,$(BB)/control,$(call BLOCK_RES,$(BLOCK_KIT))/6_final.def))
.PHONY: block-kit
block-kit: $(BB)/control/drc.rpt $(BB)/control/klayout.rpt
	@grep "^\(drc\|klayout\):" $^

# ---- the sweep: every utilisation with cedar flops and with dfxtp_1 (the CI
# run stands for its own point); `make -j sweep` runs the points side by side
SWEEP_RUNS := $(foreach f,cedar kit,$(foreach u,$(SWEEP_UTILS),$(f)_u$(u)))
sweep: $(foreach v,$(SWEEP_RUNS),$(BB)/runs/$(v).$(if $(filter $(BLOCK_CI) $(BLOCK_KIT),$(v)),final,route)) flow/block/sweep.tcl
	tclsh flow/block/sweep.tcl $(BB)/orfs $(BB)/runs $(BS) $(BB)/control $(BB)/sweep.rpt $(BB)/block.md $(SWEEP_RUNS)
