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
	@cmp -s $< $@ || { cp $< $@ && echo "unmet: updated $@"; }

# what a user gets: every cell's LEF, GDS, Verilog and datasheet, the merged
# Liberty of each corner
RELEASE_IN := $(foreach c,$(CELLS),cells/$(c)/$(c).lef $(B)/$(c)/$(c).gds cells/$(c)/$(c).v cells/$(c)/$(c).md) \
              $(foreach k,$(CORNERS),$(B)/lib/cedar__$(k).lib)

.PHONY: release
release: docs/unmet.md $(RELEASE_IN) flow/release.tcl
	tclsh flow/release.tcl $(VERSION) docs/unmet.md $(RELEASE) $(RELEASE_IN)

# the checks: `make release` as a user runs it (refused while the list holds
# a row), and the same packing from a list without rows (tests/cases)
$(B)/checks/release/make.rpt: docs/unmet.md $(RELEASE_IN) flow/release.tcl
	@mkdir -p $(@D)
	$(MAKE) -s --no-print-directory release > $@.tmp 2>&1; echo "release: make exit $$?" >> $@.tmp; mv $@.tmp $@

$(B)/checks/release/norows.rpt: tests/cases/unmet_norows.md $(RELEASE_IN) flow/release.tcl
	@mkdir -p $(@D)
	tclsh flow/release.tcl $(VERSION) $< $(@D)/norows/cedar-$(VERSION).tar.gz $(RELEASE_IN) > $@.tmp 2>&1; \
	  echo "release: exit $$?" >> $@.tmp; mv $@.tmp $@

TEST_TARGETS += docs/unmet.md $(B)/checks/release/make.rpt $(B)/checks/release/norows.rpt
# planted faults on the list: a row dropped, a met figure added as a row
$(B)/damage/unmet/%.md: docs/unmet.md tests/cases/unmet_damage.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).md)
	tclsh tests/cases/unmet_damage.tcl $< $@ $*
TEST_TARGETS += $(B)/damage/unmet/drop.md $(B)/damage/unmet/add.md
else
release:
	@echo "release: packs the whole library: run it without CELL" >&2; exit 2
endif

