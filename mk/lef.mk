# LEF view of each cell, written by Magic from the layout (flow/lef.tcl) into
# build/, and copied to the committed cells/<cell>/<cell>.lef (saying so when
# its content changed; the copy is new, so make knows it was made). OpenROAD then
# reads it beside the kit's technology LEF and reports its warnings. A report
# written though its tool failed is judged by its content (tests/checks/views.tcl);
# one the tool did not write is not left from an earlier run.
OPENROAD ?= openroad
VIEWS        += $(foreach c,$(CELLS),cells/$(c)/$(c).lef)
TEST_TARGETS += $(foreach c,$(CELLS),$(B)/$(c)/openroad_read.rpt $(B)/damage/lef_site/$(c)/openroad_read.rpt)

.PHONY: lef
lef: $(foreach c,$(CELLS),cells/$(c)/$(c).lef $(B)/$(c)/openroad_read.rpt)

define LEF_RULES
$(B)/$(1)/$(1).lef: $(B)/$(1)/$(1).gds flow/lef.tcl
	CEDAR_CELL=$(1) CEDAR_OUT=$(B)/$(1) $(MAGIC) flow/lef.tcl > $(B)/$(1)/lef.log 2>&1 || { tail -5 $(B)/$(1)/lef.log; rm -f $$@; exit 1; }
	@grep -q "^lef: wrote" $(B)/$(1)/lef.log || { tail -5 $(B)/$(1)/lef.log; rm -f $$@; exit 1; }

cells/$(1)/$(1).lef: $(B)/$(1)/$(1).lef
	@cmp -s $$< $$@ || echo "lef: updated $$@"
	cp $$< $$@

$(B)/$(1)/openroad_read.rpt: cells/$(1)/$(1).lef flow/openroad_read.tcl | check-env
	@rm -f $$@
	CEDAR_LEF=cells/$(1)/$(1).lef CEDAR_RPT=$$@ $(OPENROAD) -exit -no_init flow/openroad_read.tcl > $(B)/$(1)/openroad_read.log 2>&1 || true
	@test -s $$@ || { tail -5 $(B)/$(1)/openroad_read.log; exit 1; }

# planted fault: a site no technology LEF defines, which OpenROAD must warn about
$(B)/damage/lef_site/$(1)/$(1).lef: cells/$(1)/$(1).lef tests/cases/lef_damage.tcl
	tclsh tests/cases/lef_damage.tcl $$< $$@ $(1) site

$(B)/damage/lef_site/$(1)/openroad_read.rpt: $(B)/damage/lef_site/$(1)/$(1).lef flow/openroad_read.tcl | check-env
	@rm -f $$@
	CEDAR_LEF=$$< CEDAR_RPT=$$@ $(OPENROAD) -exit -no_init flow/openroad_read.tcl > $$(@D)/openroad_read.log 2>&1 || true
	@test -s $$@ || { tail -5 $$(@D)/openroad_read.log; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call LEF_RULES,$(c))))

# LEF versus layout: pins on the layout's shapes and labels; the planted fault
# moves the data pin off its shape
define LEFCHECK_RULES
$(B)/$(1)/lefcheck.rpt: cells/$(1)/$(1).lef $(B)/$(1)/$(1).gds flow/lefcheck.tcl
	tclsh flow/lefcheck.tcl $$< $(B)/$(1)/$(1).mag $(1) > $$@ 2>&1 || true
	@test -s $$@

$(B)/damage/lef_move/$(1)/$(1).lef: cells/$(1)/$(1).lef tests/cases/lef_damage.tcl
	tclsh tests/cases/lef_damage.tcl $$< $$@ $(1) move @data

$(B)/damage/lef_move/$(1)/lefcheck.rpt: $(B)/damage/lef_move/$(1)/$(1).lef $(B)/$(1)/$(1).gds flow/lefcheck.tcl
	tclsh flow/lefcheck.tcl $$< $(B)/$(1)/$(1).mag $(1) > $$@ 2>&1 || true
	@test -s $$@
endef
$(foreach c,$(CELLS),$(eval $(call LEFCHECK_RULES,$(c))))
TEST_TARGETS += $(foreach c,$(CELLS),$(B)/$(c)/lefcheck.rpt $(B)/damage/lef_move/$(c)/lefcheck.rpt)
