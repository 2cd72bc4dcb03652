# Planted layout faults, applied after a cell is drawn (flow/build.tcl with
# CEDAR_DAMAGE=<fault>) to a copy built under build/damage/. Each must be
# caught by the checks named in tests/run.tcl and tests/checks/.
namespace eval damage {
    # per cell, in um:
    # li_spacing  a li1 edge at exactly the li1 spacing from its neighbour, and
    #             the 0.01 um widening that makes it a violation (DRC)
    # no_contact  the only diffusion contact of a node (Z's on the n side),
    #             turned back into plain diffusion (LVS)
    # node_cut    a piece of li1 whose removal splits an inner node (the X strap
    #             between its p contact and the rest of X) (LVS, simulation)
    # p1_shrunk   the generator's P1 made so weak that the pulse collapses: the
    #             CDL device, its width and new length, its gate's right edge
    #             and the centre of its Z contact. The gate grows leftwards
    #             over that contact, which moves to its left and is joined to
    #             the Z strap on li1. The copy's CDL (tests/cases/resize.tcl)
    #             says the same, so LVS matches: the margins and the capture
    #             must catch it.
    variable faults {
        cedar_pdff_1 {
            li_spacing {locali 4.015 0.985 4.025 1.315}
            no_contact {ndc ndiff 2.215 0.38 2.385 0.55}
            node_cut   {locali 5.47 1.0 5.64 1.3}
            p1_shrunk  {XP1 0.42 1.0 2.585 2.3}
        }
        cedar_pdff_2 {
            li_spacing {locali 4.015 0.985 4.025 1.315}
            no_contact {ndc ndiff 2.215 0.38 2.385 0.55}
            node_cut   {locali 5.34 1.0 5.51 1.3}
        }
        cedar_pdff_4 {
            li_spacing {locali 4.015 0.985 4.025 1.315}
            no_contact {ndc ndiff 2.215 0.38 2.385 0.55}
            node_cut   {locali 4.99 1.0 5.16 1.3}
        }
        cedar_pdffr_1 {
            li_spacing {locali 4.015 0.985 4.025 1.315}
            no_contact {ndc ndiff 2.215 0.38 2.385 0.55}
            node_cut   {locali 5.495 1.3 5.665 1.6}
        }
        cedar_pdffs_1 {
            li_spacing {locali 4.015 0.985 4.025 1.315}
            no_contact {ndc ndiff 2.215 0.38 2.385 0.55}
            node_cut   {locali 5.47 1.0 5.64 1.3}
        }
        cedar_pdffn_1 {
            li_spacing {locali 6.805 1.0 6.815 1.33}
            no_contact {ndc ndiff 1.715 0.38 1.885 0.55}
            node_cut   {locali 5.04 1.0 5.21 1.3}
        }
    }
}
proc damage::where {cell fault} {
    variable faults
    if {![dict exists $faults $cell $fault]} { error "damage: no $fault fault defined for $cell" }
    dict get $faults $cell $fault
}
proc damage::li_spacing {cell} { lay::rect {*}[where $cell li_spacing] }
proc damage::no_contact {cell} {
    lassign [where $cell no_contact] cut diff x1 y1 x2 y2
    lay::setbox $x1 $y1 $x2 $y2
    magic::erase $cut
    magic::paint $diff
}
proc damage::node_cut {cell} {
    lassign [where $cell node_cut] layer x1 y1 x2 y2
    lay::setbox $x1 $y1 $x2 $y2
    magic::erase $layer
}
proc damage::p1_shrunk {cell} {
    lassign [where $cell p1_shrunk] - w l xr zc
    lassign [lay::yspan p $w] y1 y2
    set h [expr {$::rules::cont / 2.0}]
    set xl [expr {$xr - $l}]
    # the old Z contact's cut out, the gate over where it was
    lay::setbox [expr {$zc - $h}] $y1 [expr {$zc + $h}] $y2
    magic::erase pdc
    lay::rect scpfethvt $xl $y1 $xr $y2
    lay::rect poly $xl [expr {$y1 - $::rules::endcap}] $xr $y1
    lay::rect poly $xl $y2 $xr [expr {$y2 + $::rules::endcap}]
    # the new Z contact left of the gate, its li1 joined to the Z strap
    set cx [expr {$xl - $::rules::cont_gate - $h}]
    lay::rect pdiff [expr {$cx - $h - $::rules::cont_enc}] $y1 $xl $y2
    lassign [lay::dcon p $cx $w] ly1 ly2
    lay::rect locali [expr {$cx - $h}] [expr {$ly2 - $::rules::li_w}] [expr {$zc + $h}] $ly2
    # (erasing the cut took the li1 above it: the strap is whole again)
    lay::rect locali [expr {$zc - $h}] $y1 [expr {$zc + $h}] $ly2
}
