# The one list of figures not yet met (docs/unmet.md): made from the
# measurements and the goals (char/goals.tcl, char/unmet.tcl), committed, and
# printed by `make test` before its last line. `make release` packs the
# library for a user (flow/release.tcl) and refuses while the list holds a row.
# Both speak of the whole library: not with CELL.
VERSION := $(shell cat VERSION)
RELEASE := $(B)/release/cedar-$(VERSION).tar.gz

ifndef CELL
GOAL_IN := char/goals.tcl cells/library.tcl \
           $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(B)/$(c)/meas_$(k).tcl $(B)/kit/$(call ref_of,$(c))/meas_$(k).tcl) \
             $(foreach k,$(PROBE_CORNERS),$(B)/$(c)/capture_$(k).rpt)) \
           $(foreach c,$(PULSED),$(foreach k,$(MARGIN_CORNERS),$(B)/$(c)/margins_$(k).tcl))
VIEWS += docs/unmet.md

$(B)/unmet.md: $(GOAL_IN) char/unmet.tcl
	tclsh char/unmet.tcl $@

docs/unmet.md: $(B)/unmet.md
	@cmp -s $< $@ || echo "unmet: updated $@"
	cp $< $@

# what a user gets: every cell's LEF, GDS, Verilog and datasheet, the merged
# Liberty of each corner
RELEASE_IN := $(foreach c,$(CELLS),cells/$(c)/$(c).lef $(B)/$(c)/$(c).gds cells/$(c)/$(c).v cells/$(c)/$(c).md) \
              $(foreach k,$(CORNERS),$(B)/lib/cedar__$(k).lib)

.PHONY: release
release: docs/unmet.md $(RELEASE_IN) flow/release.tcl
	tclsh flow/release.tcl $(VERSION) docs/unmet.md $(RELEASE) $(RELEASE_IN)

# the checks: `make release` as a user runs it (refused while the list holds
# a row), and flow/release.tcl on lists and views of tests/cases: a list
# without rows (packs), a list of one row (refused, naming it) and, planted,
# a list without rows but the first cell's LEF left out (the package must be
# found to lack it). A run's tarball is removed first, so none survives from
# an earlier run; where it is a target, a run that wrote none is not built.
$(B)/checks/release/make.rpt: docs/unmet.md $(RELEASE_IN) flow/release.tcl
	@mkdir -p $(@D)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -s --no-print-directory release > $@.tmp 2>&1; \
	  echo "release: make exit $$?" >> $@.tmp; mv $@.tmp $@

# release_run: $(1) report, $(2) list, $(3) views. The package is written
# beside the report, in the folder of the report's name, and made newer than
# it: where a run must pack, the package is a target of its own, made with its
# report, so a run that wrote none leaves it to be made.
define RELEASE_RUN
$(1): $(2) $(3) flow/release.tcl
	@mkdir -p $(basename $(1))
	rm -f $(basename $(1))/cedar-$(VERSION).tar.gz
	tclsh flow/release.tcl $(VERSION) $(2) $(basename $(1))/cedar-$(VERSION).tar.gz $(3) > $(1).tmp 2>&1; \
	  echo "release: exit $$$$?" >> $(1).tmp; mv $(1).tmp $(1); touch -c $(basename $(1))/cedar-$(VERSION).tar.gz
endef
RELEASE_NOVIEW := cells/$(firstword $(CELLS))/$(firstword $(CELLS)).lef
$(eval $(call RELEASE_RUN,$(B)/checks/release/norows.rpt,tests/cases/unmet_norows.md,$(RELEASE_IN)))
$(eval $(call RELEASE_RUN,$(B)/checks/release/onerow.rpt,tests/cases/unmet_onerow.md,$(RELEASE_IN)))
$(eval $(call RELEASE_RUN,$(B)/damage/release/noview.rpt,tests/cases/unmet_norows.md,$(filter-out $(RELEASE_NOVIEW),$(RELEASE_IN))))
$(B)/checks/release/norows/cedar-$(VERSION).tar.gz: $(B)/checks/release/norows.rpt ;
$(B)/damage/release/noview/cedar-$(VERSION).tar.gz: $(B)/damage/release/noview.rpt ;
RELEASE_RUNS := $(B)/checks/release/norows.rpt $(B)/checks/release/norows/cedar-$(VERSION).tar.gz \
                $(B)/checks/release/onerow.rpt \
                $(B)/damage/release/noview.rpt $(B)/damage/release/noview/cedar-$(VERSION).tar.gz

TEST_TARGETS += docs/unmet.md $(B)/checks/release/make.rpt $(RELEASE_RUNS)
# planted faults on the list: a row dropped, a met figure added as a row
$(B)/damage/unmet/%.md: docs/unmet.md tests/cases/unmet_damage.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).md)
	tclsh tests/cases/unmet_damage.tcl $< $@ $*
TEST_TARGETS += $(B)/damage/unmet/drop.md $(B)/damage/unmet/add.md
else
release:
	@echo "release: packs the whole library: run it without CELL" >&2; exit 2
endif

