# Layout faults beyond the li1 spacing cut (tests/cases/damage.tcl): a node's
# only contact removed, an inner node cut. The checks are the same predicates
# the cells pass; LVS must name the node the fault splits (the CDL's node,
# which the layout's two pieces match no longer), the capture the first wrong
# bit.
set split_nodes {no_contact Z node_cut X}
foreach cell [dict keys $::library] {
    foreach {f what} {no_contact "a node's only contact removed" node_cut "an inner node cut"} {
        set n [dict get $split_nodes $f]
        fault "$cell lvs with $what" "badnets: layout \\{\[^\}\]+\\} / reference \\{$n \\(no matching net\\)\\}" \
            lvs_match build/damage/$f/$cell/lvs.rpt $cell
    }
    fault "$cell capture with an inner node cut" {: MISMATCH; ngspice Q differs at bit \d+} capture_match build/damage/node_cut/$cell/capture.rpt
}
