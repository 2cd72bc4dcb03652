# cedar: every cell, every view. `make` builds the library, `make test` checks it.
# Outputs go to build/; only small views (LEF, Liberty, Verilog, datasheets) are
# committed, and `make` regenerates them.

SHELL   := /bin/bash
CELLS   := $(sort $(notdir $(wildcard cells/cedar_*)))
# the library's corners, and the kit corners only the goals probe (char/corners.tcl)
CORNERS       := $(shell tclsh char/corners.tcl library)
PROBE_CORNERS := $(shell tclsh char/corners.tcl probe)
B       := build
MAGIC   := flow/magic.sh
JOBS    ?= $(shell nproc)
# git (committed copies of the views, scratch copies of the tree) reads no
# set-up from HOME
export GIT_CONFIG_GLOBAL := /dev/null
export CEDAR_JOBS ?= $(JOBS)

LAYOUT_SRC := layout/lib.tcl tech/rules.tcl flow/build.tcl
MODELS     := $(B)/models/sky130.lib
CHAR_SRC   := $(MODELS) char/spice.tcl char/flop.tcl char/corners.tcl cells/library.tcl

.PHONY: all layout drc lvs pex sim measure views damage test clean check-env
.DELETE_ON_ERROR:
# keep what the views are made from (characterisations, reports) in build/
.SECONDARY:

# `make drc CELL=cedar_pdff_1` works on one cell
ifdef CELL
  ifeq ($(wildcard cells/$(CELL)/$(CELL).cdl),)
    $(error no cell '$(CELL)': cells are $(CELLS))
  endif
  CELLS := $(CELL)
endif
SIM_CORNERS := tt_025C_1v80 ss_100C_1v60
# the sources: what git tracks, less the views make writes. Checks that copy
# the whole tree (guards, HOME) are made again when any of them changes.
SOURCES = $(filter-out $(VIEWS),$(wildcard $(shell git ls-files 2>/dev/null)))

# each cell's kit reference (cells/library.tcl), measured beside it
REFS := $(shell tclsh flow/refs.tcl $(CELLS))
ifneq ($(.SHELLSTATUS),0)
  $(error cells/library.tcl has no entry for a cell in cells/)
endif
ref_of = $(patsubst $(1):%,%,$(filter $(1):%,$(REFS)))
KIT_REFS := $(sort $(foreach p,$(REFS),$(lastword $(subst :, ,$(p)))))

# the process kit: PDK names it and PDK_ROOT holds it, read in tech/kit.tcl
# alone. A missing kit stops make here, before any step has run or written.
ifneq ($(MAKECMDGOALS),clean)
  KIT_DIR := $(shell tclsh tech/kit.tcl)
  ifneq ($(.SHELLSTATUS),0)
    $(error no kit (tech/kit.tcl says why, above): nothing was built)
  endif
endif
KIT_HD  := $(KIT_DIR)/libs.ref/sky130_fd_sc_hd
KIT_GDS := $(KIT_HD)/gds/sky130_fd_sc_hd.gds

# Fragments in mk/ add views (VIEWS), targets the checks read (TEST_TARGETS)
# and their own rules.
VIEWS        := $(foreach c,$(CELLS),cells/$(c)/$(c).md cells/$(c)/$(c).v) tests/README.md
TEST_TARGETS := all drc lvs sim damage
# (prerequisites written $$(X) are read once every fragment has added to X)
.SECONDEXPANSION:
include $(sort $(wildcard mk/*.mk))

all: views

views: $(VIEWS)

# the tools no Debian package gives here (.ci/deps), and tclsh
TOOLS := tclsh $(shell awk '$$1 == "tool" { print $$2 }' .ci/deps)
check-env:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "$$t is not on PATH (see README, Dependencies)" >&2; exit 2; }; done

# the kit's ngspice models, trimmed to the devices cells use
$(MODELS): char/models.tcl | check-env
	tclsh char/models.tcl $@

# ---- per-cell rules
define CELL_RULES
$(B)/$(1)/$(1).gds: cells/$(1)/$(1).tcl $(LAYOUT_SRC) | check-env
	@mkdir -p $(B)/$(1)
	CEDAR_CELL=$(1) CEDAR_OUT=$(B)/$(1) $(MAGIC) flow/build.tcl > $(B)/$(1)/build.log 2>&1 || { tail -5 $(B)/$(1)/build.log; exit 1; }
	@grep -q "^build: wrote" $(B)/$(1)/build.log || { grep -A5 "^build:" $(B)/$(1)/build.log; rm -f $$@; exit 1; }

$(B)/$(1)/drc.rpt: $(B)/$(1)/$(1).gds flow/arrays.tcl
	CEDAR_CELL=$(1) CEDAR_OUT=$(B)/$(1) $(MAGIC) flow/arrays.tcl > $(B)/$(1)/arrays.log 2>&1
	grep -A200 "^drc:" $(B)/$(1)/arrays.log | grep -v "Copying\|Generating\|DRC style" > $$@

$(B)/$(1)/klayout.rpt: $(B)/$(1)/drc.rpt flow/klayout_drc.tcl
	{ tclsh flow/klayout_drc.tcl $(B)/$(1)/$(1)_taps.gds $(1)_taps $(B)/$(1)/taps.lyrdb; \
	  tclsh flow/klayout_drc.tcl $(B)/$(1)/$(1)_array.gds $(1)_array $(B)/$(1)/array.lyrdb; } > $$@ || true

$(B)/$(1)/$(1).lvs.spice: $(B)/$(1)/$(1).gds flow/extract.tcl
	CEDAR_CELL=$(1) CEDAR_OUT=$(B)/$(1) CEDAR_MODE=lvs $(MAGIC) flow/extract.tcl > $(B)/$(1)/extract_lvs.log 2>&1

$(B)/$(1)/lvs.rpt: $(B)/$(1)/$(1).lvs.spice cells/$(1)/$(1).cdl flow/lvs.tcl flow/lvsjson.tcl
	tclsh flow/lvs.tcl $$< cells/$(1)/$(1).cdl $(1) $(B)/$(1) > $$@ || true

$(B)/$(1)/$(1).pex.spice: $(B)/$(1)/$(1).gds flow/extract.tcl
	CEDAR_CELL=$(1) CEDAR_OUT=$(B)/$(1) CEDAR_MODE=pex $(MAGIC) flow/extract.tcl > $(B)/$(1)/extract_pex.log 2>&1

$(B)/$(1)/meas_%.tcl: $(B)/$(1)/$(1).pex.spice $(B)/$(1)/char_%.tcl char/measure.tcl $(CHAR_SRC)
	tclsh char/measure.tcl $(1) $$* $$< $(B)/$(1)/$(1).mag $$@ $(B)/$(1)/char_$$*.tcl

cells/$(1)/$(1).v: views/verilog.tcl cells/library.tcl
	tclsh views/verilog.tcl $(1) $$@

$(B)/$(1)/capture_%.rpt: $(B)/$(1)/$(1).pex.spice cells/$(1)/$(1).v char/capture.tcl $(CHAR_SRC)
	tclsh char/capture.tcl $(1) $$* $$< cells/$(1)/$(1).v 40 1 $$@ || true
	@test -s $$@

$(B)/$(1)/maxcap_%.rpt: $(B)/$(1)/$(1).pex.spice cells/$(1)/$(1).v char/capture.tcl $(CHAR_SRC)
	tclsh char/capture.tcl $(1) $$* $$< cells/$(1)/$(1).v 40 1 $$@ maxcap || true
	@test -s $$@

# ---- planted faults on copies (tests/cases), each must be caught
$(B)/damage/li_spacing/$(1)/$(1).gds: cells/$(1)/$(1).tcl tests/cases/damage.tcl $(LAYOUT_SRC) | check-env
	@mkdir -p $$(@D)
	CEDAR_CELL=$(1) CEDAR_OUT=$$(@D) CEDAR_DAMAGE=li_spacing $(MAGIC) flow/build.tcl > $$(@D)/build.log 2>&1
	@grep -q "^build: wrote" $$(@D)/build.log || { tail -5 $$(@D)/build.log; rm -f $$@; exit 1; }

$(B)/damage/li_spacing/$(1)/drc.rpt: $(B)/damage/li_spacing/$(1)/$(1).gds flow/arrays.tcl
	CEDAR_CELL=$(1) CEDAR_OUT=$$(@D) $(MAGIC) flow/arrays.tcl > $$(@D)/arrays.log 2>&1
	grep -A200 "^drc:" $$(@D)/arrays.log | grep -v "Copying\|Generating\|DRC style" > $$@

$(B)/damage/li_spacing/$(1)/klayout.rpt: $(B)/damage/li_spacing/$(1)/drc.rpt flow/klayout_drc.tcl
	tclsh flow/klayout_drc.tcl $$(@D)/$(1)_taps.gds $(1)_taps $$(@D)/taps.lyrdb > $$@ || true

$(B)/damage/swap/$(1)/$(1).cdl: cells/$(1)/$(1).cdl tests/cases/swap.tcl
	tclsh tests/cases/swap.tcl $$< $$@ $(1) @clock @data body

$(B)/damage/swap/$(1)/lvs.rpt: $(B)/$(1)/$(1).lvs.spice $(B)/damage/swap/$(1)/$(1).cdl flow/lvs.tcl flow/lvsjson.tcl
	tclsh flow/lvs.tcl $$< $(B)/damage/swap/$(1)/$(1).cdl $(1) $$(@D) > $$@ || true

$(B)/damage/swap/$(1)/$(1).pex.spice: $(B)/$(1)/$(1).pex.spice tests/cases/swap.tcl
	tclsh tests/cases/swap.tcl $$< $$@ $(1) @clock @data body

$(B)/damage/swap/$(1)/capture.rpt: $(B)/damage/swap/$(1)/$(1).pex.spice cells/$(1)/$(1).v char/capture.tcl
	tclsh char/capture.tcl $(1) tt_025C_1v80 $$< cells/$(1)/$(1).v 40 1 $$@ || true
	@test -s $$@

$(B)/$(1)/$(1).png: $(B)/$(1)/$(1).gds flow/png.py
	flow/klayout.sh -zz -r flow/png.py -rd gds=$$< -rd cell=$(1) -rd out=$$@

cells/$(1)/$(1).md: $(B)/$(1)/$(1).png $(foreach k,$(CORNERS),$(B)/$(1)/meas_$(k).tcl) \
		$(foreach k,$(CORNERS),$(B)/kit/$(call ref_of,$(1))/meas_$(k).tcl) $(foreach k,$(PROBE_CORNERS),$(B)/$(1)/capture_$(k).rpt) \
		char/report.tcl char/goals.tcl $(B)/$(1)/lvs.rpt $(B)/$(1)/klayout.rpt
	tclsh char/report.tcl $(1) $$@
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

# ---- the kit's reference cells, read from its GDS and extracted the same way
define KIT_RULES
$(B)/kit/$(1)/sky130_fd_sc_hd__$(1).mag: flow/kit.tcl | check-env
	@mkdir -p $(B)/kit/$(1)
	CEDAR_KIT_CELLS=$(1) CEDAR_OUT=$(B)/kit/$(1) $(MAGIC) flow/kit.tcl > $(B)/kit/$(1)/kit.log 2>&1
	@grep -q "^kit: wrote" $(B)/kit/$(1)/kit.log || { cat $(B)/kit/$(1)/kit.log | tail -5; exit 1; }

$(B)/kit/$(1)/sky130_fd_sc_hd__$(1).pex.spice: $(B)/kit/$(1)/sky130_fd_sc_hd__$(1).mag flow/extract.tcl
	CEDAR_CELL=sky130_fd_sc_hd__$(1) CEDAR_OUT=$(B)/kit/$(1) CEDAR_MODE=pex $(MAGIC) flow/extract.tcl > $(B)/kit/$(1)/extract_pex.log 2>&1

$(B)/kit/$(1)/meas_%.tcl: $(B)/kit/$(1)/sky130_fd_sc_hd__$(1).pex.spice char/measure.tcl $(CHAR_SRC)
	tclsh char/measure.tcl sky130_fd_sc_hd__$(1) $$* $$< $(B)/kit/$(1)/sky130_fd_sc_hd__$(1).mag $$@
endef
$(foreach k,$(KIT_REFS),$(eval $(call KIT_RULES,$(k))))

layout:  $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
sim:     $(foreach c,$(CELLS),$(foreach k,$(SIM_CORNERS) $(PROBE_CORNERS),$(B)/$(c)/capture_$(k).rpt) \
           $(foreach k,$(CORNERS),$(B)/$(c)/maxcap_$(k).rpt))
damage:  $(foreach c,$(CELLS),$(B)/damage/li_spacing/$(c)/klayout.rpt $(B)/damage/swap/$(c)/lvs.rpt $(B)/damage/swap/$(c)/capture.rpt)
drc:     $(foreach c,$(CELLS),$(B)/$(c)/drc.rpt $(B)/$(c)/klayout.rpt)
lvs:     $(foreach c,$(CELLS),$(B)/$(c)/lvs.rpt)
pex:     $(foreach c,$(CELLS),$(B)/$(c)/$(c).pex.spice)
measure: $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(B)/$(c)/meas_$(k).tcl))

# every check reports even when a build step fails: the sub-make keeps going
# and the checks name what is missing. `checked` is everything the checks
# read: tests/run.tcl asks make (-n) which of it this run did not build, and a
# check that reads such a file fails.
.PHONY: checked
checked: $(TEST_TARGETS)
test:
	-$(MAKE) -k checked
	tclsh tests/run.tcl

# the listing of the checks (tests/run.tcl --list)
tests/README.md: tests/run.tcl $(wildcard tests/checks/*.tcl tests/cases/*.tcl tests/cases/*/*.tcl) char/goals.tcl cells/library.tcl char/corners.tcl docs/unmet.md .ci/deps
	tclsh tests/run.tcl --list > $@.tmp && mv $@.tmp $@

clean:
	rm -rf $(B)
