# Pin access on the sky130hd routing grid (flow/pinaccess.tcl): every signal
# pin of every cedar LEF needs two on-grid li1-met1 access points. The kit
# cells below are reported beside cedar for comparison and never fail the run.
# `make pinaccess` prints the report and fails naming the cell and pin; the
# report itself is always written, for the checks to read (they judge its
# lines; a run that gave no verdict leaves no report).
PINACCESS_KIT  := dfxtp_1,nand2_1,inv_1
PINACCESS_ARGS  = -tlef $(KIT_HD)/techlef/sky130_fd_sc_hd__nom.tlef \
                  -tracks $(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
PINACCESS_LEFS := $(foreach c,$(CELLS),cells/$(c)/$(c).lef)

.PHONY: pinaccess
pinaccess: $(B)/pinaccess.rpt
	@cat $<
	@grep -q "^pinaccess: PASS" $<

$(B)/pinaccess.rpt: $(PINACCESS_LEFS) flow/pinaccess.tcl | check-env
	@test -n "$$FLOW_HOME" || { echo "FLOW_HOME is not set: point it at OpenROAD-flow-scripts/flow" >&2; exit 2; }
	@mkdir -p $(@D)
	tclsh flow/pinaccess.tcl $(PINACCESS_ARGS) \
	  -kit $(KIT_HD)/lef/sky130_fd_sc_hd.lef $(PINACCESS_KIT) \
	  $(PINACCESS_LEFS) > $@ 2>&1 || true
	@grep -q "^pinaccess: \(PASS\|FAIL\)" $@ || { cat $@; rm -f $@; exit 1; }

# planted faults on one cell's data pin, the other cells' LEFs intact:
#   shrink    its li1 shrunk until no mcon fits on it (must fail)
#   points_1  its li1 cut down to one access point, one short of the two the
#             check asks (must fail), and points_2 to exactly two (must pass)
PINACCESS_CELL := $(firstword $(CELLS))
PINACCESS_REST := $(filter-out cells/$(PINACCESS_CELL)/%,$(PINACCESS_LEFS))
PINACCESS_CASES := shrink points_1 points_2
TEST_TARGETS   += $(B)/pinaccess.rpt $(foreach d,$(PINACCESS_CASES),$(B)/damage/pinaccess/$(d)/pinaccess.rpt)

$(B)/damage/pinaccess/shrink/$(PINACCESS_CELL).lef: cells/$(PINACCESS_CELL)/$(PINACCESS_CELL).lef tests/cases/lef_damage.tcl
	tclsh tests/cases/lef_damage.tcl $< $@ $(PINACCESS_CELL) shrink @data

$(B)/damage/pinaccess/points_%/$(PINACCESS_CELL).lef: cells/$(PINACCESS_CELL)/$(PINACCESS_CELL).lef $(B)/pinaccess.rpt tests/cases/lef_damage.tcl
	tclsh tests/cases/lef_damage.tcl $< $@ $(PINACCESS_CELL) keep @data $* $(B)/pinaccess.rpt

$(B)/damage/pinaccess/%/pinaccess.rpt: $(B)/damage/pinaccess/%/$(PINACCESS_CELL).lef $(PINACCESS_REST) flow/pinaccess.tcl | check-env
	tclsh flow/pinaccess.tcl $(PINACCESS_ARGS) $(filter %.lef,$^) > $@ 2>&1 || true
	@grep -q "^pinaccess: \(PASS\|FAIL\)" $@ || { cat $@; rm -f $@; exit 1; }
