# Pin access on the sky130hd routing grid (flow/pinaccess.tcl): every signal
# pin of every cedar LEF needs two on-grid li1-met1 access points. The kit
# cells below are reported beside cedar for comparison and never fail the run.
# `make pinaccess` prints the report and fails naming the cell and pin; the
# report itself is always written, for the checks to read.
PINACCESS_KIT  := dfxtp_1,nand2_1,inv_1
PINACCESS_ARGS  = -tlef $(KIT_HD)/techlef/sky130_fd_sc_hd__nom.tlef \
                  -tracks $(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
PINACCESS_LEFS := $(foreach c,$(CELLS),cells/$(c)/$(c).lef)
TEST_TARGETS   += $(B)/pinaccess.rpt $(B)/damage/pinaccess/pinaccess.rpt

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

# planted fault: the data pin's li1 shrunk until no mcon fits on it
define PINACCESS_DAMAGE
$(B)/damage/pinaccess/$(1)/$(1).lef: cells/$(1)/$(1).lef tests/cases/lef_damage.tcl
	tclsh tests/cases/lef_damage.tcl $$< $$@ $(1) shrink @data
endef
$(foreach c,$(CELLS),$(eval $(call PINACCESS_DAMAGE,$(c))))

$(B)/damage/pinaccess/pinaccess.rpt: $(foreach c,$(CELLS),$(B)/damage/pinaccess/$(c)/$(c).lef) flow/pinaccess.tcl | check-env
	tclsh flow/pinaccess.tcl $(PINACCESS_ARGS) $(filter %.lef,$^) > $@ 2>&1 || true
	@grep -q "^pinaccess: \(PASS\|FAIL\)" $@ || { cat $@; rm -f $@; exit 1; }
