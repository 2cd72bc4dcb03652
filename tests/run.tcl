#!/usr/bin/env tclsh
# The checks CI runs, read from what `make test` built. Each acceptance check
# has a twin on a damaged copy that must fail, so no check passes vacuously.
# Ends with the line "N passed, N failed".
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source char/goals.tcl
set passed 0; set failed 0

proc result {name ok detail} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $name" } else { incr failed; puts "FAIL $name: $detail" }
}
proc slurp {file} {
    if {![file exists $file]} { return -code error "missing $file" }
    set f [open $file]; set t [read $f]; close $f; return $t
}
# run a predicate; a missing report counts as a failure with its reason
set faults {}
proc check {name expect pred args} {
    if {[catch {$pred {*}$args} r]} {
        result $name 0 $r
        if {!$expect} { lappend ::faults "$name ($pred): missed, no report" }
        return
    }
    lassign $r ok why
    if {$expect} { result $name $ok $why; return }
    result "$name (damaged copy must fail)" [expr {!$ok}] "the check passed on a damaged copy: $why"
    lappend ::faults "$name ($pred): [expr {$ok ? "missed" : "caught"}]"
}

# ---- predicates
proc drc_clean {rpt top} {
    set t [slurp $rpt]
    if {![regexp -line "^drc: $top (\\d+)" $t - n]} { return [list 0 "no count for $top in $rpt"] }
    list [expr {$n == 0}] "$n Magic DRC errors in $top"
}
proc klayout_clean {rpt top} {
    set t [slurp $rpt]
    if {![regexp -line "^klayout: $top (\\d+)" $t - n]} { return [list 0 "no count for $top in $rpt"] }
    list [expr {$n == 0}] "$n KLayout DRC errors in $top"
}
proc lvs_match {rpt cell} {
    set t [string trim [slurp $rpt]]
    list [expr {$t eq "lvs: $cell match"}] $t
}
proc capture_match {rpt} {
    set t [lindex [split [slurp $rpt] \n] 0]
    list [string match "capture: *: match" $t] $t
}
proc setup_negative {meas} {
    set m [slurp $meas]
    set s [expr {max([dict get $m setup_rise], [dict get $m setup_fall])}]
    list [expr {$s < 0}] [format "setup %.1f ps" [expr {$s*1e12}]]
}
proc compiles {v} {
    foreach defs {{} {-DUSE_POWER_PINS}} {
        if {[catch {exec iverilog {*}$defs -o /dev/null $v 2>@1} err]} { return [list 0 "iverilog $defs: $err"] }
    }
    list 1 ""
}
# a committed view equals the one `make` regenerated (or, for its damaged
# twin, the copy given)
proc current {file {copy {}}} {
    if {[catch {exec git show HEAD:$file} committed]} { return [list 0 "$file is not committed"] }
    set now [slurp [expr {$copy eq "" ? $file : $copy}]]
    list [expr {[string trimright $committed] eq [string trimright $now]}] "$file differs from the committed copy (commit the regenerated view)"
}

foreach cell [dict keys $::library] {
    set ref [dict get [cellinfo $cell] ref]
    set b build/$cell
    set d build/damage
    check "$cell drc magic between taps" 1 drc_clean $b/drc.rpt ${cell}_taps
    check "$cell drc magic abutment array" 1 drc_clean $b/drc.rpt ${cell}_array
    check "$cell drc klayout between taps" 1 klayout_clean $b/klayout.rpt ${cell}_taps
    check "$cell drc klayout abutment array" 1 klayout_clean $b/klayout.rpt ${cell}_array
    check "$cell drc magic li spacing cut" 0 drc_clean $d/li_spacing/$cell/drc.rpt ${cell}_taps
    check "$cell drc klayout li spacing cut" 0 klayout_clean $d/li_spacing/$cell/klayout.rpt ${cell}_taps
    check "$cell lvs" 1 lvs_match $b/lvs.rpt $cell
    check "$cell lvs with D and CLK swapped in the CDL" 0 lvs_match $d/swap/$cell/lvs.rpt $cell
    foreach k {tt_025C_1v80 ss_100C_1v60} {
        check "$cell capture random data after extraction $k" 1 capture_match $b/capture_$k.rpt
    }
    foreach {k - - -} $::corners {
        check "$cell capture at its max_capacitance $k" 1 capture_match $b/maxcap_$k.rpt
    }
    check "$cell capture with D and CLK swapped" 0 capture_match $d/swap/$cell/capture.rpt
    check "$cell setup negative at tt" 1 setup_negative $b/meas_tt_025C_1v80.tcl
    check "$cell setup negative at tt, applied to $ref" 0 setup_negative build/kit/$ref/meas_tt_025C_1v80.tcl
    check "$cell verilog compiles" 1 compiles cells/$cell/$cell.v
    check "$cell verilog compiles, endmodule cut" 0 compiles $d/views/$cell.v
    foreach v [list cells/$cell/$cell.v cells/$cell/$cell.md] { check "$v up to date" 1 current $v }
    check "cells/$cell/$cell.lef up to date, a coordinate changed" 0 current cells/$cell/$cell.lef $d/views/$cell.lef
}
# further checks, one file each, using the same `check` and predicates
foreach f [lsort [glob -nocomplain tests/checks/*.tcl]] { source $f }
# the damage suite: one line per planted fault
foreach f $faults { puts "fault: $f" }
# the one list of figures not yet met, last before the count
if {[catch {goals::rows docs/unmet.md} rows]} { set rows {}; puts "unmet: $rows" }
puts "unmet: [llength $rows] figures not yet met (docs/unmet.md)"
foreach r $rows { lassign $r c f g m; puts "unmet: $c: $f: goal $g, measured $m" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
