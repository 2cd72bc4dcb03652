# Liberty: NLDM characterisation (char/nldm.tcl) per cell and corner, written
# by views/liberty.tcl; merged per corner; read back by OpenSTA; one arc per
# cell re-simulated by another bench against its table.
NLDM_SRC := char/nldm.tcl $(CHAR_SRC)

define LIBERTY_RULES
$(B)/$(1)/char_%.tcl: $(B)/$(1)/$(1).pex.spice $(NLDM_SRC)
	tclsh char/nldm.tcl $(1) $$* $$< $(B)/$(1)/$(1).mag $$@

$(B)/$(1)/$(1)__%.lib: $(B)/$(1)/char_%.tcl views/liberty.tcl
	tclsh views/liberty.tcl cell $(1) $$* $$< $$@

cells/$(1)/$(1)__%.lib: $(B)/$(1)/$(1)__%.lib
	cmp -s $$< $$@ || cp $$< $$@

$(B)/$(1)/resim_%.rpt: cells/$(1)/$(1)__%.lib $(B)/$(1)/$(1).pex.spice char/resim.tcl $(CHAR_SRC)
	tclsh char/resim.tcl $(1) $$* $(B)/$(1)/$(1).pex.spice $$< > $$@ || true
	@test -s $$@
endef
$(foreach c,$(CELLS),$(eval $(call LIBERTY_RULES,$(c))))

$(B)/lib/cedar__%.lib: $(foreach c,$(CELLS),cells/$(c)/$(c)__%.lib) views/liberty.tcl
	tclsh views/liberty.tcl merge $* $@ $(filter %.lib,$^)

$(B)/sta/%.rpt: $(B)/lib/cedar__%.lib flow/sta_check.tcl
	@mkdir -p $(@D)
	CEDAR_LIB=$< CEDAR_CELLS="$(CELLS)" CEDAR_OUT=$(B)/sta/$* sta -no_init -exit flow/sta_check.tcl > $@ 2>&1 || true

VIEWS        += $(foreach c,$(CELLS),$(foreach k,$(CORNERS),cells/$(c)/$(c)__$(k).lib))
TEST_TARGETS += $(foreach k,$(CORNERS),$(B)/lib/cedar__$(k).lib $(B)/sta/$(k).rpt) \
                $(foreach c,$(CELLS),$(B)/$(c)/resim_tt_025C_1v80.rpt)

.PHONY: liberty
liberty: $(foreach k,$(CORNERS),$(B)/lib/cedar__$(k).lib)

# planted fault: a Liberty with its delays halved must fail the re-simulation
define LIBERTY_DAMAGE
$(B)/damage/lib_halved/$(1)/$(1)__tt_025C_1v80.lib: cells/$(1)/$(1)__tt_025C_1v80.lib tests/cases/halve.tcl
	tclsh tests/cases/halve.tcl $$< $$@

$(B)/damage/lib_halved/$(1)/resim.rpt: $(B)/damage/lib_halved/$(1)/$(1)__tt_025C_1v80.lib $(B)/$(1)/$(1).pex.spice char/resim.tcl
	tclsh char/resim.tcl $(1) tt_025C_1v80 $(B)/$(1)/$(1).pex.spice $$< > $$@ || true
	@test -s $$@
endef
$(foreach c,$(CELLS),$(eval $(call LIBERTY_DAMAGE,$(c))))
TEST_TARGETS += $(foreach c,$(CELLS),$(B)/damage/lib_halved/$(c)/resim.rpt)

# planted fault: each cell's tt Liberty without its constraint arcs, merged;
# OpenSTA's checks on it must fail
define LIBERTY_UNCONSTRAIN
$(B)/damage/unconstrained/$(1)__tt_025C_1v80.lib: cells/$(1)/$(1)__tt_025C_1v80.lib tests/cases/unconstrain.tcl
	tclsh tests/cases/unconstrain.tcl $$< $$@
endef
$(foreach c,$(CELLS),$(eval $(call LIBERTY_UNCONSTRAIN,$(c))))

$(B)/damage/sta/cedar__tt_025C_1v80.lib: $(foreach c,$(CELLS),$(B)/damage/unconstrained/$(c)__tt_025C_1v80.lib) views/liberty.tcl
	tclsh views/liberty.tcl merge tt_025C_1v80 $@ $(filter %.lib,$^)

$(B)/damage/sta/tt_025C_1v80.rpt: $(B)/damage/sta/cedar__tt_025C_1v80.lib flow/sta_check.tcl
	CEDAR_LIB=$< CEDAR_CELLS="$(CELLS)" CEDAR_OUT=$(@D)/net sta -no_init -exit flow/sta_check.tcl > $@ 2>&1 || true

TEST_TARGETS += $(B)/damage/sta/tt_025C_1v80.rpt
