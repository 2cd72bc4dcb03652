#!/usr/bin/env tclsh
# The measured comparison of a cedar flop with its kit reference, per corner,
# from the results of char/measure.tcl (both cells extracted with parasitics,
# driven by the same bench in the same run). Writes a short markdown report.
# usage: tclsh char/report.tcl <cell> <out.md>
set here [file dirname [info script]]
source [file join $here goals.tcl]
lassign $argv cell out
if {[llength $argv] != 2} { puts stderr "usage: report.tcl cell out.md"; exit 2 }
set info [cellinfo $cell]
set ref [dict get $info ref]

set rows {
    tcq   "Tcq, worst of Q rise/fall (ps)"      1e12 %.0f
    setup "setup, worst of D rise/fall (ps)"    1e12 %.0f
    hold  "hold, worst of D rise/fall (ps)"     1e12 %.0f
    sum   "Tsu + Tcq, worst data edge (ps)"     1e12 %.0f
    dmin  "Dmin = Th - Tcq (ps)"                1e12 %.0f
    etog  "energy/cycle, D toggling (fJ)"       1e15 %.1f
    eidle "energy/cycle, D idle (fJ)"           1e15 %.1f
    leak  "leakage, mean of 4 states (nW)"      1e9  %.2f
    area  "area (um2)"                          1    %.2f
}
dict with info {}
lassign [asyncpin $info] apin aval
set awhat [expr {$aval eq 1 ? "sets Q (Q=1)" : "clears Q (Q=0)"}]
if {$apin ne ""} {
    set rows [linsert $rows 20 \
        recovery    "recovery, $apin release to the edge (ps)"  1e12 %.0f \
        removal     "removal, the edge to $apin release (ps)"   1e12 %.0f \
        async_delay "$apin fall to Q (ps)"                      1e12 %.0f]
}
set ev [expr {$edge eq "rise" ? "rising" : "falling"}]
set md "# $cell\n\n$title.\n\n"
append md "| pin | direction | function |\n|---|---|---|\n"
append md "| $clock | input | clock; captures on the $ev edge |\n| $data | input | data |\n"
if {$apin ne ""} { append md "| $apin | input | asynchronous, active low: $awhat whatever $clock does |\n" }
append md "| $output | output | $output = $data at the last $ev edge of $clock |\n"
append md "| VPWR, VGND | supply | met1 rails, 0.48 um, on the row edges |\n| VPB, VNB | bulk | nwell, pwell |\n\n"
append md "Footprint [format %.2f [expr {[flop::area build/$cell/$cell.mag]/2.72}]] x 2.72 um\n"
append md "([expr {round([flop::area build/$cell/$cell.mag]/2.72/0.46)}] unithd sites); largest load on $output: [expr {$maxcap*1000}] fF\n"
append md "(the Liberty's max_capacitance). Views: `$cell.cdl`, `$cell.tcl` (drawing),\n"
append md "`$cell.lef`, `${cell}__<corner>.lib`, `$cell.v`. Layout: `build/$cell/$cell.png`, made by `make`.\n\n"
append md "Measured beside sky130_fd_sc_hd__$ref in the same run: both extracted by Magic\n"
append md "with parasitic R and C from their layouts (the kit cell from the kit's GDS), same\n"
append md "models (libs.tech/combined), same bench: input transition 60 ps (10-90%), load\n"
append md "5 fF, setup and hold by search to a 10% Tcq push-out[expr {$apin ne "" ? " (recovery likewise; removal: the edge leaves Q as $apin set it)" : ""}].\n"
lassign [asyncpin [dict get $::kitcells $ref]] rpin
if {$rpin ne "" && $apin eq ""} { append md "$ref's $rpin is held inactive (high) throughout.\n" }
foreach {k sec v t} $::corners {
    if {[catch {list [goals::measured $cell $k] [goals::measured kit/$ref $k]} ab]} { puts stderr "report: $ab"; exit 2 }
    lassign $ab a b
    append md "\n## $k\n\n| | $cell | $ref | ratio |\n|---|---:|---:|---:|\n"
    foreach {key label scale fmt} $rows {
        set x [dict get $a $key]; set y [dict get $b $key]
        # a ratio of constraints, whose sign is their meaning, says nothing
        set r "-"
        if {$key ni {setup hold dmin recovery removal} && $y != 0 && $x*$y > 0} { set r [format %.2f [expr {$x/$y}]] }
        append md "| $label | [format $fmt [expr {$x*$scale}]] | [format $fmt [expr {$y*$scale}]] | $r |\n"
    }
}
# the margins of a cell with a pulse (char/margins.tcl), at every corner
if {[dict exists $info pulse]} {
    lassign [dict get $info pulse] pnet pbnet
    set kept [dict get $info kept]
    if {[catch {goals::margins $cell [lindex $::corners 0]} m]} { puts stderr "report: $m"; exit 2 }
    append md "\n## Margins\n\n"
    append md "After extraction. Pulse: the width of $pnet at the latch between its 50% crossings\n"
    append md "(the real generator, the bench's clock), the narrower of the writes of Q=1 and\n"
    append md "Q=0. A pulse counts only when $pnet peaks within [format %.0f [expr {[dict get $m pulseband]*100}]]% of VDD, $pbnet falls within\n"
    append md "[format %.0f [expr {[dict get $m pulseband]*100}]]% of ground and the generator ends it by [format %.2f [dict get $m endfrac]] of the clock's active\n"
    append md "phase after the edge; else it failed (collapsed, a runt, or not ended: the clock\n"
    append md "ended it), width 0, margin -100%. Minimum write width: the narrowest ideal pulse\n"
    append md "that writes both values, by bisection; the generator is overridden (its clock\n"
    append md "held inactive, ideal sources on $pnet and $pbnet with the real pulse's height,\n"
    append md "trough and edges); a write counts when Q is within 10% of the new rail a period\n"
    append md "later and never left that band. Margin: pulse / minimum write width - 1. Fight:\n"
    append md "the writer's mean current over the keeper's, from the writer turning on to $kept\n"
    append md "crossing 50% (\"helps\": the keeper, fed from the pulse nets, carries the write's\n"
    append md "way). Noise: the largest charge a [format %.0f [expr {[dict get $m nwidth]*1e12}]] ps current pulse into $kept holds with the\n"
    append md "latch closed, the lesser of Q=0 and Q=1 (Q never crosses 50%). Each figure is\n"
    append md "checked by char/verify_margins.tcl with decks and criteria of its own.\n\n"
    append md "| corner | pulse (ps) | pulse, Q=1 / Q=0 | minimum write width (ps) | margin | fight, writing Q=1 | fight, writing Q=0 | noise charge held (fC) |\n"
    append md "|---|---:|---|---:|---:|---:|---:|---:|\n"
    foreach k [concat [cornernames $::corners] [cornernames $::probe_corners]] {
        if {[catch {goals::margins $cell $k} m]} { puts stderr "report: $m"; exit 2 }
        set fights {}
        foreach q {q1 q0} {
            set f [dict get $m fight $q]
            # (not through expr, which would make "1.50" the number 1.5)
            if {[dict get $f ratio] ne ""} {
                lappend fights [format %.2f [dict get $f ratio]]
            } else {
                lappend fights [expr {[dict get $f keeper] ne "" ? "helps" : "-"}]
            }
        }
        set verdicts [join [lmap q {q1 q0} {expr {[dict get $m pulse_fail $q] eq "" ? "counts" : [dict get $m pulse_fail $q]}}] " / "]
        append md [format "| %s | %.0f | %s | %.0f | %+.0f%% | %s | %s | %.2f |\n" $k [expr {[dict get $m pulse_width]*1e12}] \
            $verdicts [expr {[dict get $m write_min]*1e12}] [expr {[dict get $m margin]*100}] {*}$fights [expr {[dict get $m noise_held]*1e15}]]
    }
}

# the goals of char/goals.tcl; each one missed is a row of docs/unmet.md
append md "\n## Targets\n\n"
if {[catch {goals::evaluate $cell} goals]} { puts stderr "report: $goals"; exit 2 }
foreach g $goals {
    dict with g {}
    append md "- $figure: $measured (goal $goal): [expr {$met ? "met" : "**missed** (docs/unmet.md)"}]\n"
}

file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $md; close $f
file rename -force $out.tmp $out
puts "report: wrote $out"
