# Margins (use case 3, char/margins.tcl), after extraction, for every cell
# with a pulse (cells/library.tcl), at the library's corners and the probed
# ones: the pulse (and whether it counts) against the latch's minimum write
# width, the keeper's fight and the charge the kept node holds
# (margins_<corner>.tcl, read by the datasheet and the goals); and the same
# figures checked by char/verify_margins.tcl, decks and criteria of its own
# (each search's bracket on both sides, the pulses and fights measured
# another way: verify_<corner>.rpt). Each writes its file whole (a failed
# run leaves none, or an older one make still calls out of date).
MARGIN_CORNERS := $(CORNERS) $(PROBE_CORNERS)
PULSED := $(shell tclsh flow/pulsed.tcl $(CELLS))
MARGIN_SRC := char/margins.tcl $(CHAR_SRC)
VERIFY_SRC := char/verify_margins.tcl $(MARGIN_SRC)

define MARGIN_RULES
$(B)/$(1)/margins_%.tcl: $(B)/$(1)/$(1).pex.spice cells/$(1)/$(1).cdl $(MARGIN_SRC)
	tclsh char/margins.tcl $(1) $$* $$< cells/$(1)/$(1).cdl $$@

$(B)/$(1)/verify_%.rpt: $(B)/$(1)/margins_%.tcl $(B)/$(1)/$(1).pex.spice cells/$(1)/$(1).cdl $(VERIFY_SRC)
	tclsh char/verify_margins.tcl $(1) $$* $(B)/$(1)/$(1).pex.spice cells/$(1)/$(1).cdl $$< $$@

cells/$(1)/$(1).md: $(foreach k,$(MARGIN_CORNERS),$(B)/$(1)/margins_$(k).tcl)
endef
$(foreach c,$(PULSED),$(eval $(call MARGIN_RULES,$(c))))

# The planted fault of cedar_pdff_1 with P1 made so weak that the pulse
# collapses (tests/cases/damage.tcl, p1_shrunk): a copy drawn and described
# (tests/cases/resize.tcl) alike, so its LVS matches; against the cell's own
# CDL its LVS must name P1's length (lvs_original.rpt; lvs.tcl exits 1 on a
# mismatch, 2 when it could not compare: then no report); its pulses at
# ss_100C_1v60, its margin and its capture must fail.
P1 := $(B)/damage/p1_shrunk/cedar_pdff_1
$(P1)/cedar_pdff_1.cdl: cells/cedar_pdff_1/cedar_pdff_1.cdl tests/cases/resize.tcl tests/cases/damage.tcl
	tclsh tests/cases/resize.tcl $< $@ cedar_pdff_1 p1_shrunk

$(eval $(call DAMAGE_RULES,cedar_pdff_1,p1_shrunk,$(P1)/cedar_pdff_1.cdl))

$(P1)/lvs_original.rpt: $(P1)/cedar_pdff_1.lvs.spice cells/cedar_pdff_1/cedar_pdff_1.cdl flow/lvs.tcl flow/lvsjson.tcl
	tclsh flow/lvs.tcl $< cells/cedar_pdff_1/cedar_pdff_1.cdl cedar_pdff_1 $(P1)/lvs_original > $@.tmp; [ $$? -le 1 ] && mv $@.tmp $@

$(P1)/margins_%.tcl: $(P1)/cedar_pdff_1.pex.spice $(P1)/cedar_pdff_1.cdl $(MARGIN_SRC)
	tclsh char/margins.tcl cedar_pdff_1 $* $< $(P1)/cedar_pdff_1.cdl $@

.PHONY: margins
margins: $(foreach c,$(PULSED),$(foreach k,$(MARGIN_CORNERS),$(B)/$(c)/margins_$(k).tcl $(B)/$(c)/verify_$(k).rpt))
ifneq ($(filter cedar_pdff_1,$(CELLS)),)
damage: $(P1)/lvs.rpt $(P1)/lvs_original.rpt $(P1)/capture.rpt $(P1)/margins_ss_100C_1v60.tcl \
        $(B)/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl $(B)/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt \
        $(B)/damage/margins_inside/cedar_pdff_1/verify_ss_100C_1v60.rpt
endif
TEST_TARGETS += margins

# the verify step's twin: a margins result that misreports every figure
# (margins), and one whose write brackets moved by half a bisection step,
# inside the verifier's step (margins_inside), which it must pass
define MISREPORT_RULES
$(B)/damage/$(1)/cedar_pdff_1/margins_ss_100C_1v60.tcl: $(B)/cedar_pdff_1/margins_ss_100C_1v60.tcl tests/cases/misreport.tcl char/corners.tcl
	tclsh tests/cases/misreport.tcl $$< $$@ $(2)

$(B)/damage/$(1)/cedar_pdff_1/verify_ss_100C_1v60.rpt: $(B)/damage/$(1)/cedar_pdff_1/margins_ss_100C_1v60.tcl $(B)/cedar_pdff_1/cedar_pdff_1.pex.spice $(VERIFY_SRC)
	tclsh char/verify_margins.tcl cedar_pdff_1 ss_100C_1v60 $(B)/cedar_pdff_1/cedar_pdff_1.pex.spice cells/cedar_pdff_1/cedar_pdff_1.cdl $$< $$@
endef
$(eval $(call MISREPORT_RULES,margins,))
$(eval $(call MISREPORT_RULES,margins_inside,inside))
