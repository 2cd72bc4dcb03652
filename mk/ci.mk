# What CI stands on: the dependencies (.ci/deps, listed in the README) and a
# run that reads and writes nothing in HOME.
# planted fault: .ci/deps with its first tool's version changed
$(B)/damage/deps/deps: .ci/deps
	@mkdir -p $(@D)
	sed '0,/^tool /s/^\(tool *[^ ]* *\)\([^ ]*\)/\1\2.1/' $< > $@
	@! cmp -s $< $@
TEST_TARGETS += $(B)/damage/deps/deps

# HOME (flow/homecheck.tcl): one step from nothing in a scratch copy of the
# tree with HOME a new empty folder, under strace; its twin is ngspice in a
# folder without a .spiceinit, which looks in HOME. The copy is of the whole
# tree: made again when any source changes.
$(B)/checks/home/%/report: flow/homecheck.tcl flow/scratch.tcl $$(SOURCES)
	tclsh flow/homecheck.tcl $* $(@D)
TEST_TARGETS += $(B)/checks/home/step/report $(B)/checks/home/bare/report

# planted fault: the normal capture report with its first ngspice sample flipped
$(B)/damage/home/capture.rpt: $(B)/$(firstword $(CELLS))/capture_tt_025C_1v80.rpt
	@mkdir -p $(@D)
	sed '/^ngspice /{s/ngspice 0/ngspice X/;s/ngspice 1/ngspice 0/;s/ngspice X/ngspice 1/}' $< > $@
	@! cmp -s $< $@
TEST_TARGETS += $(B)/damage/home/capture.rpt
