# No cedar cell equals a kit cell of its width in diffusion, poly, li1 and met1
# (flow/kit_xor.py). The planted case: the kit's dfxtp_1 saved under a cedar
# name (tests/cases/kit_copy.py), which the check must call equal to dfxtp_1.
proc kit_unique {rpt cell} {
    set t [string trim [slurp $rpt]]
    if {[regexp -line "^kit_xor: $cell unique \\(\\d+ kit cells of its width \\S+ um\\)$" $t line]} { return [list 1 $line] }
    if {[regexp -line "^kit_xor: $cell EQUALS (.*)$" $t - same]} { return [list 0 "$cell equals $same"] }
    list 0 "no verdict for $cell in $rpt: [lindex [split $t \n] end]"
}
foreach cell [dict keys $::library] {
    check "$cell is no kit look-alike" 1 kit_unique build/$cell/kit_xor.rpt $cell
}
fault "kit look-alike check on dfxtp_1 saved as a cedar cell" {^cedar_copy equals sky130_fd_sc_hd__dfxtp_1$} kit_unique build/damage/kit_copy/kit_xor.rpt cedar_copy
