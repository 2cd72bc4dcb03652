#!/usr/bin/env tclsh
# A copy of a margins result (char/margins.tcl) that misreports every figure
# char/verify_margins.tcl checks: the search brackets moved past their
# limits (the write's down by its width and two bisection steps, so that the
# pulse one step above it, which the verifier tries, is one step below the
# true bracket and does not write; the noise's to {hi, hi * hi/lo}, so
# that the charge it calls held is the one that flipped, or, where qmax
# held, to {qmax/nres, qmax}, so that it calls qmax flipping), the pulse
# widths halved, each end 20 ps late (an end where there was none: at the
# bound), each peak 5% of VDD lower and trough 5% higher, a pulse that
# counts called a runt and a failed one counting, each fight's ratio doubled
# and a keeper that helps reported as fighting at ratio 1. Each kind must be
# caught by the verify report's check, the verdicts also by the margins'.
# With `inside`, only the write brackets move, down by half a bisection step:
# the verifier's trials a step outside still fall either side of the true
# bracket, and its check must pass.
# usage: tclsh tests/cases/misreport.tcl <in.tcl> <out.tcl> ?inside?
source [file join [file dirname [info script]] .. .. char corners.tcl]
lassign $argv in out how
if {[llength $argv] ni {2 3} || $how ni {"" inside}} { puts stderr "usage: misreport.tcl in.tcl out.tcl ?inside?"; exit 2 }
set f [open $in]; set m [read $f]; close $f
set v [dict get [corner [dict get $m corner]] vdd]
set g [dict get $m wres]
foreach q {q1 q0} {
    lassign [dict get $m write $q] lo hi
    set shift [expr {$how eq "inside" ? $g/2 : ($hi - $lo) + 2*$g}]
    dict set m write $q [list [expr {$lo - $shift}] [expr {$hi - $shift}]]
    if {$how eq "inside"} continue
    lassign [dict get $m noise $q] lo hi
    dict set m noise $q [expr {$hi ne "" ? [list $hi [expr {$hi*$hi/$lo}]] : [list [expr {$lo/[dict get $m nres]}] $lo]}]
    dict set m pulse_widths $q [expr {[dict get $m pulse_widths $q] / 2}]
    set e [dict get $m pulse_ends $q]
    dict set m pulse_ends $q [expr {$e eq "" ? [dict get $m pulse_endmax] : $e + 20e-12}]
    dict set m pulse_peaks $q [expr {[dict get $m pulse_peaks $q] - 0.05*$v}]
    dict set m pulse_troughs $q [expr {[dict get $m pulse_troughs $q] + 0.05*$v}]
    dict set m pulse_fail $q [expr {[dict get $m pulse_fail $q] eq "" ? "runt" : ""}]
    set r [dict get $m fight $q ratio]
    dict set m fight $q ratio [expr {$r eq "" ? 1.0 : 2*$r}]
}
if {$how eq ""} { dict set m pulse_width [expr {[dict get $m pulse_width] / 2}] }
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts $f $m; close $f
file rename -force $out.tmp $out
