# Liberty: NLDM characterisation (char/nldm.tcl) per cell and corner, written
# by views/liberty.tcl into build/ and copied to the committed view in cells/.
# What the checks, the re-simulation, OpenSTA and the block read is build/'s
# (the characterisation of this run), never the committed copy: merged per
# corner, read back by OpenSTA; one arc per cell re-simulated by another bench
# against its table.
NLDM_SRC := char/nldm.tcl $(CHAR_SRC)
KIT_LIB   = $(KIT_HD)/lib/sky130_fd_sc_hd__$(1).lib

# A re-simulation's report, in a recipe: $(1) cell, $(2) corner, $(3) Liberty.
# The report of a bench that ran is kept whatever it found (exit 1: a
# mismatch, which the checks judge); one that could not run leaves none.
resim = tclsh char/resim.tcl $(1) $(2) $(B)/$(1)/$(1).pex.spice $(3) > $@.tmp; rc=$$?; \
  if [ $$rc -le 1 ] && grep -q "^resim: " $@.tmp; then mv $@.tmp $@; else rm -f $@.tmp; exit 1; fi

define LIBERTY_RULES
$(B)/$(1)/char_%.tcl: $(B)/$(1)/$(1).pex.spice $(NLDM_SRC)
	tclsh char/nldm.tcl $(1) $$* $$< $(B)/$(1)/$(1).mag $$@

$(B)/$(1)/$(1)__%.lib: $(B)/$(1)/char_%.tcl views/liberty.tcl
	tclsh views/liberty.tcl cell $(1) $$* $$< $$@

cells/$(1)/$(1)__%.lib: $(B)/$(1)/$(1)__%.lib
	@cmp -s $$< $$@ || echo "liberty: updated $$@"
	cp $$< $$@

$(B)/$(1)/resim_%.rpt: $(B)/$(1)/$(1)__%.lib $(B)/$(1)/$(1).pex.spice char/resim.tcl $(CHAR_SRC)
	$$(call resim,$(1),$$*,$$<)
endef
$(foreach c,$(CELLS),$(eval $(call LIBERTY_RULES,$(c))))

$(B)/lib/cedar__%.lib: $(foreach c,$(CELLS),$(B)/$(c)/$(c)__%.lib) views/liberty.tcl
	tclsh views/liberty.tcl merge $* $@ $(filter %.lib,$^)

# OpenSTA: $(1) report, $(2) merged Liberty, $(3) corner. A run that did not
# end (no "sta: done") leaves no report.
define STA_RUN
$(1): $(2) $(call KIT_LIB,$(3)) flow/sta_check.tcl cells/library.tcl
	@mkdir -p $$(@D)
	CEDAR_LIB=$(2) CEDAR_KITLIB=$(call KIT_LIB,$(3)) CEDAR_CELLS="$(CELLS)" CEDAR_OUT=$$(basename $$@) \
	  sta -no_init -exit flow/sta_check.tcl > $$@.tmp 2>&1 || true
	@grep -q "^sta: done" $$@.tmp || { tail -5 $$@.tmp; rm -f $$@.tmp; exit 1; }
	mv $$@.tmp $$@
endef
$(foreach k,$(CORNERS),$(eval $(call STA_RUN,$(B)/sta/$(k).rpt,$(B)/lib/cedar__$(k).lib,$(k))))

VIEWS        += $(foreach c,$(CELLS),$(foreach k,$(CORNERS),cells/$(c)/$(c)__$(k).lib))
TEST_TARGETS += $(foreach k,$(CORNERS),$(B)/lib/cedar__$(k).lib $(B)/sta/$(k).rpt) \
                $(foreach c,$(CELLS),$(B)/$(c)/resim_tt_025C_1v80.rpt)

.PHONY: liberty
liberty: $(foreach k,$(CORNERS),$(B)/lib/cedar__$(k).lib)

# ---- planted faults (tests/cases), at tt
LIBD := $(B)/damage/liberty
# each cell's Liberty with its delays halved: the re-simulation must name both
# clock-to-Q arcs
define LIBERTY_HALVED
$(LIBD)/halved/$(1)__tt_025C_1v80.lib: $(B)/$(1)/$(1)__tt_025C_1v80.lib tests/cases/halve.tcl
	tclsh tests/cases/halve.tcl $$< $$@

$(LIBD)/halved/$(1)_resim.rpt: $(LIBD)/halved/$(1)__tt_025C_1v80.lib $(B)/$(1)/$(1).pex.spice char/resim.tcl $(CHAR_SRC)
	$$(call resim,$(1),tt_025C_1v80,$$<)
endef
$(foreach c,$(CELLS),$(eval $(call LIBERTY_HALVED,$(c))))
TEST_TARGETS += $(foreach c,$(CELLS),$(LIBD)/halved/$(c)_resim.rpt)

# the re-simulation's limit: the first cell's clock-to-Q rise table scaled so
# that this run's re-simulation differs from it just past and just inside it
RESIM_CELL := $(firstword $(CELLS))
define LIBERTY_RESCALED
$(LIBD)/rescaled/$(1)/$(RESIM_CELL)__tt_025C_1v80.lib: $(B)/$(RESIM_CELL)/resim_tt_025C_1v80.rpt $(B)/$(RESIM_CELL)/$(RESIM_CELL)__tt_025C_1v80.lib tests/cases/rescale.tcl
	tclsh tests/cases/rescale.tcl $(1) $$(filter %.rpt %.lib,$$^) $$@

$(LIBD)/rescaled/$(1)/resim.rpt: $(LIBD)/rescaled/$(1)/$(RESIM_CELL)__tt_025C_1v80.lib $(B)/$(RESIM_CELL)/$(RESIM_CELL).pex.spice char/resim.tcl $(CHAR_SRC)
	$$(call resim,$(RESIM_CELL),tt_025C_1v80,$$<)
endef
ifneq ($(RESIM_CELL),)
$(foreach s,past inside,$(eval $(call LIBERTY_RESCALED,$(s))))
TEST_TARGETS += $(foreach s,past inside,$(LIBD)/rescaled/$(s)/resim.rpt)
endif

# each cell's Liberty without its constraint arcs, merged; OpenSTA must name
# each missing check of each cell
define LIBERTY_UNCONSTRAIN
$(B)/damage/unconstrained/$(1)__tt_025C_1v80.lib: $(B)/$(1)/$(1)__tt_025C_1v80.lib tests/cases/unconstrain.tcl
	tclsh tests/cases/unconstrain.tcl $$< $$@
endef
$(foreach c,$(CELLS),$(eval $(call LIBERTY_UNCONSTRAIN,$(c))))

$(LIBD)/unconstrained/cedar__tt_025C_1v80.lib: $(foreach c,$(CELLS),$(B)/damage/unconstrained/$(c)__tt_025C_1v80.lib) views/liberty.tcl
	tclsh views/liberty.tcl merge tt_025C_1v80 $@ $(filter %.lib,$^)
$(eval $(call STA_RUN,$(LIBD)/unconstrained/sta.rpt,$(LIBD)/unconstrained/cedar__tt_025C_1v80.lib,tt_025C_1v80))
TEST_TARGETS += $(LIBD)/unconstrained/sta.rpt

# the merged Liberty with one table of one cell changed (tests/cases/libarcs.tcl):
# read by the negative-setup check (the cases at the characterisation point)
# and by OpenSTA (the cases at every value, which it reads alike at any
# transitions; the slack cases set from this run's report)
LIBARCS_PT  := setup_pt_1ps setup_pt_0 setup_pt_in
LIBARCS_STA := sta_past sta_inside setup_tb_1ps setup_tb_0 setup_tb_in
LIBARCS_IN  := $(B)/lib/cedar__tt_025C_1v80.lib $(B)/sta/tt_025C_1v80.rpt tests/cases/libarcs.tcl char/nldm.tcl
$(foreach c,$(LIBARCS_PT) $(LIBARCS_STA),$(LIBD)/$(c)/cedar__tt_025C_1v80.lib): $(LIBD)/%/cedar__tt_025C_1v80.lib: $(LIBARCS_IN)
	tclsh tests/cases/libarcs.tcl $* $(filter %.lib %.rpt,$^) $@
$(foreach c,$(LIBARCS_STA),$(eval $(call STA_RUN,$(LIBD)/$(c)/sta.rpt,$(LIBD)/$(c)/cedar__tt_025C_1v80.lib,tt_025C_1v80)))
TEST_TARGETS += $(foreach c,$(LIBARCS_PT),$(LIBD)/$(c)/cedar__tt_025C_1v80.lib) \
                $(foreach c,$(LIBARCS_STA),$(LIBD)/$(c)/sta.rpt)
