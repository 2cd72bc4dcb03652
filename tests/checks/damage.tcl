# Layout faults beyond the li1 spacing cut: a node's only contact removed,
# an inner node cut. The checks are the same predicates the cells pass.
foreach cell [dict keys $::library] {
    check "$cell lvs with a node's only contact removed" 0 lvs_match build/damage/no_contact/$cell/lvs.rpt $cell
    check "$cell lvs with an inner node cut" 0 lvs_match build/damage/node_cut/$cell/lvs.rpt $cell
    check "$cell capture with an inner node cut" 0 capture_match build/damage/node_cut/$cell/capture.rpt
}
