#!/usr/bin/env tclsh
# The measured comparison of a cedar flop with its kit reference, per corner,
# from the results of char/measure.tcl (both cells extracted with parasitics,
# driven by the same bench in the same run). Writes a short markdown report.
# usage: tclsh char/report.tcl <cell> <out.md>
set here [file dirname [info script]]
source [file join $here flop.tcl]
lassign $argv cell out
if {[llength $argv] != 2} { puts stderr "usage: report.tcl cell out.md"; exit 2 }
set info [cellinfo $cell]
set ref [dict get $info ref]

proc load {file} {
    if {![file exists $file]} { puts stderr "report: no results $file (run make measure)"; exit 2 }
    set f [open $file]; set d [read $f]; close $f
    return $d
}
# Derived figures: worst cases over the two data/output edges.
proc figures {m} {
    set tcq [expr {max([dict get $m tcq_rise], [dict get $m tcq_fall])}]
    set tcqmin [expr {min([dict get $m tcq_rise], [dict get $m tcq_fall])}]
    set su [expr {max([dict get $m setup_rise], [dict get $m setup_fall])}]
    set h [expr {max([dict get $m hold_rise], [dict get $m hold_fall])}]
    # Tsu + Tcq per data edge: a rising D gives a rising Q
    set sum [expr {max([dict get $m setup_rise] + [dict get $m tcq_rise], [dict get $m setup_fall] + [dict get $m tcq_fall])}]
    set idle [expr {([dict get $m energy_idle0] + [dict get $m energy_idle1]) / 2}]
    set f [dict create tcq $tcq setup $su hold $h sum $sum dmin [expr {$h - $tcqmin}] \
        etog [dict get $m energy_toggle] eidle $idle leak [dict get $m leakage] area [dict get $m area]]
    foreach k {recovery removal async_delay} { if {[dict exists $m $k]} { dict set f $k [dict get $m $k] } }
    return $f
}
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
set fig {}
foreach {k sec v t} $::corners {
    set a [figures [load build/$cell/meas_$k.tcl]]
    set b [figures [load build/kit/$ref/meas_$k.tcl]]
    dict set fig $k [list $a $b]
    append md "\n## $k\n\n| | $cell | $ref | ratio |\n|---|---:|---:|---:|\n"
    foreach {key label scale fmt} $rows {
        set x [dict get $a $key]; set y [dict get $b $key]
        # a ratio of constraints, whose sign is their meaning, says nothing
        set r [expr {$key ni {setup hold dmin recovery removal} && $y != 0 && $x*$y > 0 ? [format %.2f [expr {$x/$y}]] : "-"}]
        append md "| $label | [format $fmt [expr {$x*$scale}]] | [format $fmt [expr {$y*$scale}]] | $r |\n"
    }
}
append md "\n## Targets\n\n"
foreach k {tt_025C_1v80 ss_100C_1v60} {
    lassign [dict get $fig $k] a b
    set r [expr {[dict get $a sum] / [dict get $b sum]}]
    append md [format "- Tsu+Tcq at %s: %.2f x %s's (target <= 0.60): %s\n" $k $r $ref [expr {$r <= 0.60 ? "met" : "**missed**"}]]
}
lassign [dict get $fig tt_025C_1v80] a b
set r [expr {[dict get $a area] / [dict get $b area]}]
append md [format "- area: %.2f um2, %.2f x %s's (target <= 1): %s\n" [dict get $a area] $r $ref [expr {$r <= 1.0 ? "met" : "**missed**"}]]
set r [expr {[dict get $a eidle] / [dict get $b eidle]}]
append md [format "- energy per cycle with D idle at tt: %.2f x %s's (target <= 1): %s\n" $r $ref [expr {$r <= 1.0 ? "met" : "**missed**"}]]
set s [dict get $a setup]
append md [format "- setup time at tt: %.0f ps, %s\n" [expr {$s*1e12}] [expr {$s < 0 ? "negative" : "**not negative**"}]]

file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $md; close $f
file rename -force $out.tmp $out
puts "report: wrote $out"
