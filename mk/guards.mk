# make on bad input (flow/guards.tcl, in a scratch copy of the tree): a kit
# that is not there (PDK=nokit, or PDK_ROOT an empty folder) and an unknown
# cell each stop make at once with a message naming it, nothing written in
# build/ or cells/. Each case's twin runs a Makefile without that guard
# (tests/cases/unguard.tcl), where make goes on, and must fail the check.
# The copy is of the whole tree: made again when any source changes.
GUARD_CASES := nokit emptyroot nocell
TEST_TARGETS += $(foreach c,$(GUARD_CASES),$(B)/guards/$(c)/report $(B)/damage/guards/$(c)/report)

$(B)/guards/%/report: flow/guards.tcl $$(SOURCES)
	tclsh flow/guards.tcl $* $(@D)

$(B)/damage/guards/%/report: flow/guards.tcl tests/cases/unguard.tcl $$(SOURCES)
	tclsh flow/guards.tcl $* $(@D) unguard
