# Planted layout faults, applied after a cell is drawn (flow/build.tcl with
# CEDAR_DAMAGE=<fault>) to a copy built under build/damage/. Each must be
# caught by the check named in tests/run.tcl.
namespace eval damage {
    # per cell: a li1 edge sitting at exactly the li1 spacing from its
    # neighbour, and the 0.01 um widening that makes it a violation
    variable li_spacing {
        cedar_pdff_1 {locali 4.015 0.985 4.025 1.315}
    }
}
proc damage::li_spacing {cell} {
    variable li_spacing
    if {![dict exists $li_spacing $cell]} { error "damage: no li_spacing fault defined for $cell" }
    lay::rect {*}[dict get $li_spacing $cell]
}
