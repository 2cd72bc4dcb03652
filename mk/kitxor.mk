# No kit look-alikes: each cedar cell's diffusion, poly, li1 and met1 against
# every kit cell of the same width (flow/kit_xor.py). The planted fault is a
# kit flop saved under a cedar name, which the check must call equal.

define KITXOR_RULES
$(B)/$(1)/kit_xor.rpt: $(B)/$(1)/$(1).gds flow/kit_xor.py | check-env
	flow/klayout.sh -b -r flow/kit_xor.py -rd gds=$$< -rd cell=$(1) -rd kit=$(KIT_GDS) > $$@ 2>&1 || true
	@test -s $$@
endef
$(foreach c,$(CELLS),$(eval $(call KITXOR_RULES,$(c))))

$(B)/damage/kit_copy/cedar_copy.gds: tests/cases/kit_copy.py | check-env
	@mkdir -p $(@D)
	flow/klayout.sh -b -r tests/cases/kit_copy.py -rd kit=$(KIT_GDS) -rd src=sky130_fd_sc_hd__dfxtp_1 -rd name=cedar_copy -rd out=$(abspath $@)

$(B)/damage/kit_copy/kit_xor.rpt: $(B)/damage/kit_copy/cedar_copy.gds flow/kit_xor.py
	flow/klayout.sh -b -r flow/kit_xor.py -rd gds=$< -rd cell=cedar_copy -rd kit=$(KIT_GDS) > $@ 2>&1 || true
	@test -s $@

TEST_TARGETS += $(foreach c,$(CELLS),$(B)/$(c)/kit_xor.rpt) $(B)/damage/kit_copy/kit_xor.rpt
