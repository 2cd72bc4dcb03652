# No cedar cell equals a kit cell of its width in diffusion, poly, li1 and met1.
proc kit_unique {rpt} {
    set t [string trim [slurp $rpt]]
    list [regexp -line {^kit_xor: \S+ unique} $t] [lindex [split $t \n] end]
}
foreach cell [dict keys $::library] {
    check "$cell is no kit look-alike" 1 kit_unique build/$cell/kit_xor.rpt
}
check "kit look-alike check on dfxtp_1 saved as a cedar cell" 0 kit_unique build/damage/kit_copy/kit_xor.rpt
