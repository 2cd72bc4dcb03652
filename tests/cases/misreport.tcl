#!/usr/bin/env tclsh
# A copy of a margins result (char/margins.tcl) that misreports every
# figure the verify step re-runs: the search brackets moved one bracket past
# their limits (the write's to {lo - (hi - lo), lo}, so that the pulse it
# calls writing is the one that did not; the noise's to {hi, hi * hi/lo}, so
# that the charge it calls held is the one that flipped), the pulse widths
# halved, each fight's ratio doubled and a keeper that helps reported as
# fighting at ratio 1. Every line of its verify report must disagree.
# usage: tclsh tests/cases/misreport.tcl <in.tcl> <out.tcl>
lassign $argv in out
if {[llength $argv] != 2} { puts stderr "usage: misreport.tcl in.tcl out.tcl"; exit 2 }
set f [open $in]; set m [read $f]; close $f
foreach q {q1 q0} {
    lassign [dict get $m write $q] lo hi
    dict set m write $q [list [expr {2*$lo - $hi}] $lo]
    lassign [dict get $m noise $q] lo hi
    if {$hi ne ""} { dict set m noise $q [list $hi [expr {$hi*$hi/$lo}]] }
    dict set m pulse_widths $q [expr {[dict get $m pulse_widths $q] / 2}]
    set r [dict get $m fight $q ratio]
    dict set m fight $q ratio [expr {$r eq "" ? 1.0 : 2*$r}]
}
dict set m pulse_width [expr {[dict get $m pulse_width] / 2}]
file mkdir [file dirname $out]
set f [open $out w]; puts $f $m; close $f
