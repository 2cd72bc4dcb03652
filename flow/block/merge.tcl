# Merge the routed block into one GDS in Magic: the cells' own layout from GDS
# (the kit's sky130_fd_sc_hd.gds from $PDK_ROOT, cedar's GDS built in build/),
# then the routed DEF on top of it (vias from the technology LEF the router used).
# Env: BLOCK_TOP, BLOCK_DEF, BLOCK_TLEF, BLOCK_GDS_IN (list of cell GDS),
#      BLOCK_OUT (GDS to write). Run with flow/magic.sh.
# Prints "merge: wrote <gds>" and names any DEF component left without layout.
set top $env(BLOCK_TOP)
set out $env(BLOCK_OUT)
drc off
gds readonly true
gds rescale false
foreach g $env(BLOCK_GDS_IN) {
    if {![file exists $g]} { puts stderr "merge: no GDS $g"; quit -noprompt }
    gds read $g
}
set have [cellname list allcells]
lef read $env(BLOCK_TLEF)
def read $env(BLOCK_DEF)
load $top
# every placed master must come from a GDS, never from an empty LEF abstract
set f [open $env(BLOCK_DEF)]; set def [read $f]; close $f
set missing {}
foreach {- m} [regexp -all -inline {\n\s+- \S+ (\S+) \+ (?:PLACED|FIXED)} $def] {
    if {[lsearch -exact $have $m] < 0 && [lsearch -exact $missing $m] < 0} { lappend missing $m }
}
if {[llength $missing]} { puts "merge: no layout for [join $missing {, }]" }
select top cell
# write the cells as they are and the routing as drawn: no shapes of Magic's
# own making in the top cell where subcells meet (its hierarchical fix-ups),
# so the GDS is what any DEF-to-GDS merge gives and the decks judge the cells
cif *hier write disable
cif *array write disable
gds write $out
puts "merge: wrote $out"
quit -noprompt
