# Planted layout faults beyond the li1 spacing cut (tests/cases/damage.tcl):
# a node's only contact removed must fail LVS; an inner node cut must fail LVS
# and the capture simulation of the damaged extraction. $(3), where given, is
# the CDL the damaged layout is compared with (a fault drawn and described
# alike); by default the cell's own.
define DAMAGE_RULES
$(B)/damage/$(2)/$(1)/$(1).gds: cells/$(1)/$(1).tcl tests/cases/damage.tcl $(LAYOUT_SRC) | check-env
	@mkdir -p $$(@D)
	CEDAR_CELL=$(1) CEDAR_OUT=$$(@D) CEDAR_DAMAGE=$(2) $(MAGIC) flow/build.tcl > $$(@D)/build.log 2>&1
	@grep -q "^build: wrote" $$(@D)/build.log || { tail -5 $$(@D)/build.log; rm -f $$@; exit 1; }

$(B)/damage/$(2)/$(1)/$(1).lvs.spice: $(B)/damage/$(2)/$(1)/$(1).gds flow/extract.tcl
	CEDAR_CELL=$(1) CEDAR_OUT=$$(@D) CEDAR_MODE=lvs $(MAGIC) flow/extract.tcl > $$(@D)/extract_lvs.log 2>&1

$(B)/damage/$(2)/$(1)/$(1).pex.spice: $(B)/damage/$(2)/$(1)/$(1).gds flow/extract.tcl
	CEDAR_CELL=$(1) CEDAR_OUT=$$(@D) CEDAR_MODE=pex $(MAGIC) flow/extract.tcl > $$(@D)/extract_pex.log 2>&1

$(B)/damage/$(2)/$(1)/lvs.rpt: $(B)/damage/$(2)/$(1)/$(1).lvs.spice $(or $(3),cells/$(1)/$(1).cdl) flow/lvs.tcl flow/lvsjson.tcl
	tclsh flow/lvs.tcl $$< $(or $(3),cells/$(1)/$(1).cdl) $(1) $$(@D) > $$@ || true

$(B)/damage/$(2)/$(1)/capture.rpt: $(B)/damage/$(2)/$(1)/$(1).pex.spice cells/$(1)/$(1).v char/capture.tcl
	tclsh char/capture.tcl $(1) tt_025C_1v80 $$< cells/$(1)/$(1).v 40 1 $$@ || true
	@test -s $$@
endef
$(foreach c,$(CELLS),$(foreach f,no_contact node_cut,$(eval $(call DAMAGE_RULES,$(c),$(f)))))
TEST_TARGETS += $(foreach c,$(CELLS),$(B)/damage/no_contact/$(c)/lvs.rpt \
                  $(B)/damage/node_cut/$(c)/lvs.rpt $(B)/damage/node_cut/$(c)/capture.rpt)
damage: $(foreach c,$(CELLS),$(B)/damage/no_contact/$(c)/lvs.rpt $(B)/damage/node_cut/$(c)/capture.rpt)

# planted faults on views: a Verilog model cut short must not compile; a LEF
# with one coordinate changed must differ from the committed copy
define VIEW_DAMAGE
$(B)/damage/views/$(1).v: cells/$(1)/$(1).v
	@mkdir -p $$(@D)
	grep -v '^endmodule' $$< > $$@

$(B)/damage/views/$(1).lef: cells/$(1)/$(1).lef
	@mkdir -p $$(@D)
	sed '0,/^ *RECT /s/RECT \([0-9.]*\)/RECT 1\1/' $$< > $$@
	@! cmp -s $$< $$@
endef
$(foreach c,$(CELLS),$(eval $(call VIEW_DAMAGE,$(c))))
TEST_TARGETS += $(foreach c,$(CELLS),$(B)/damage/views/$(c).v $(B)/damage/views/$(c).lef)
