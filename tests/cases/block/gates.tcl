# The block's gates, read by its check (tests/checks/block.tcl) and by the
# planted counts on either side of them (tests/cases/block/recount.tcl): every
# cedar cell placed at least `percell` times, at least `flops` flops in all.
set ::blockgates {percell 8 flops 200}
