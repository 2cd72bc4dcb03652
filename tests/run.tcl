#!/usr/bin/env tclsh
# The checks CI runs, read from what `make test` built. Each acceptance check
# has a twin on a damaged copy that must fail, so no check passes vacuously.
# Ends with the line "N passed, N failed".
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source char/goals.tcl
set passed 0; set failed 0
# --list: record every check and planted case without judging any, and print
# the listing tests/README.md is made of (make tests/README.md)
set listing [expr {$argv eq "--list"}]
set checks {}

proc result {name ok detail} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $name" } else { incr failed; puts "FAIL $name: $detail" }
}
# What this run did not build: every target below `make checked` that make
# would still remake, because its step or one before it failed. Asked of make
# in a dry run; a check that reads one of them fails.
proc stalefiles {} {
    catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -n -k --debug=b --no-print-directory checked 2>@1} out
    if {![regexp -line {^Updating goal targets} $out]} { error "make -n checked read no makefile: [string range $out 0 400]" }
    set stale {}
    foreach {- f} [regexp -all -inline -line {(?:Must remake target|No rule to make target) '([^']+)'} $out] { dict set stale [file normalize $f] 1 }
    return $stale
}
# A file a check reads: it exists and this run built it.
proc built {file} {
    if {![file exists $file]} { return -code error "missing $file" }
    if {[info exists ::stale] && [dict exists $::stale [file normalize $file]]} {
        return -code error "$file was not built by this run (its step, or one it needs, failed)"
    }
    return $file
}
proc slurp {file} {
    set f [open [built $file]]; set t [read $f]; close $f; return $t
}
# the files among a check's arguments, for the listing
proc readsof {args} {
    lmap a $args {expr {[regexp {^(build|cells|docs|tests|flow|char|views|\.ci)/[^ ]+$|^[A-Za-z]+\.md$|^\.ci/\S+$} $a] ? $a : [continue]}}
}
# CEDAR_ONLY, a regular expression, judges only the checks whose names it
# matches (flow/redrun.tcl judges a few in a scratch copy)
proc judged {name} { expr {![info exists ::env(CEDAR_ONLY)] || [regexp -- $::env(CEDAR_ONLY) $name]} }
# An acceptance check: the predicate must hold. A missing, unreadable or
# stale report fails it with its reason.
proc check {name expect pred args} {
    if {$expect != 1} { error "check '$name': a planted case names the term it must trip: use fault" }
    lappend ::checks [list check $name $pred [readsof {*}$args] {}]
    if {$::listing || ![judged $name]} return
    if {[catch {$pred {*}$args} r]} { result $name 0 $r; return }
    lassign $r ok why
    result $name $ok $why
}
# A planted case: the predicate must fail, and for the reason it was planted
# for: its reason must match `term` (a regular expression naming the rule,
# net, property, arc, pin or message). A crash, a missing or stale report or
# another reason is a failure of the run, never a catch.
set faults {}
proc fault {name term pred args} {
    lappend ::checks [list fault $name $pred [readsof {*}$args] $term]
    if {$::listing || ![judged $name]} return
    set name "$name (planted: must fail for /$term/)"
    if {[catch {$pred {*}$args} r]} {
        result $name 0 "run failure, not a catch: $r"
        lappend ::faults "$name: run failure"
        return
    }
    lassign $r ok why
    if {$ok} {
        set verdict missed; set detail "the check passed on the damaged copy: $why"
    } elseif {![regexp -- $term $why]} {
        set verdict "failed for another reason"; set detail "wanted /$term/, got: $why"
    } else {
        set verdict caught; set detail ""
    }
    result $name [expr {$verdict eq "caught"}] $detail
    lappend ::faults "$name: $verdict"
}
# what this run did not build, asked of make once
if {!$listing && [catch {stalefiles} ::stale]} {
    result "make -n checked names what this run did not build" 0 $::stale
    set ::stale {}
}

# a string as a regular expression that matches it alone
proc requote {s} { regsub -all {[][{}()*+?.^$|\\]} $s {\\&} }

# ---- predicates
# the indented lines under a report's line `<tool>: <top> <count>`
proc section {t tool top} {
    set lines [split $t \n]
    set i [lsearch -regexp $lines "^$tool: $top \\d+"]
    set out {}
    foreach l [lrange $lines [expr {$i + 1}] end] {
        if {![string match " *" $l]} break
        lappend out [string trim $l]
    }
    return $out
}
# DRC reports: a count per top cell, then each error: Magic's rule text and
# box, KLayout's rule and count. The reason names every rule hit.
proc drc_clean {rpt top} {
    set t [slurp $rpt]
    if {![regexp -line "^drc: $top (\\d+)" $t - n]} { return [list 0 "no count for $top in $rpt"] }
    set rules [lsort -unique [lmap l [section $t drc $top] {regsub {\s+[-0-9. ]+$} $l ""}]]
    list [expr {$n == 0}] "$n Magic DRC errors in $top[expr {$n ? ": [join $rules {; }]" : ""}]"
}
proc klayout_clean {rpt top} {
    set t [slurp $rpt]
    if {![regexp -line "^klayout: $top (\\d+)" $t - n]} { return [list 0 "no count for $top in $rpt"] }
    list [expr {$n == 0}] "$n KLayout DRC errors in $top[expr {$n ? ": [join [section $t klayout $top] {; }]" : ""}]"
}
proc lvs_match {rpt cell} {
    set t [string trim [slurp $rpt]]
    list [expr {$t eq "lvs: $cell match"}] $t
}
# the capture report: its verdict, then the bits D carried and Q's as
# expected, as ngspice simulated them and as the Verilog model did. A
# mismatch names the first bit each side got wrong.
proc capture_match {rpt} {
    set lines [split [slurp $rpt] \n]
    set t [lindex $lines 0]
    if {![regexp {^capture: .*: (match|MISMATCH)$} $t - verdict]} { return [list 0 "no verdict in $rpt: $t"] }
    set got {}
    foreach l [lrange $lines 1 end] { if {[regexp {^(\w+)\s+(.*)$} $l - k v]} { dict set got $k $v } }
    foreach k {expect ngspice verilog} { if {![dict exists $got $k]} { return [list 0 "no $k bits in $rpt"] } }
    set why $t
    foreach k {ngspice verilog} {
        set e [dict get $got expect]; set g [dict get $got $k]
        if {[llength $g] != [llength $e]} { append why "; $k gave [llength $g] bits of [llength $e]"; continue }
        for {set i 0} {$i < [llength $e]} {incr i} {
            if {[lindex $g $i] ne [lindex $e $i]} { append why "; $k Q differs at bit $i (expected [lindex $e $i], got [lindex $g $i])"; break }
        }
    }
    if {($verdict eq "match") != ($why eq $t)} { return [list 0 "$rpt says $verdict but its bits disagree: $why"] }
    list [expr {$verdict eq "match"}] $why
}
# setup below zero for each data edge (the comparison bench's, char/measure.tcl)
proc setup_negative {meas} {
    set m [slurp $meas]
    set why {}
    foreach e {rise fall} {
        set s [dict get $m setup_$e]
        lappend why [format "setup with D %sing %.1f ps%s" $e [expr {$s*1e12}] [expr {$s < 0 ? "" : " (not negative)"}]]
    }
    list [expr {![string match "*not negative*" $why]}] [join $why "; "]
}
proc compiles {v} {
    built $v
    foreach defs {{} {-DUSE_POWER_PINS}} {
        if {[catch {exec iverilog {*}$defs -o /dev/null $v 2>@1} err]} { return [list 0 "iverilog $defs: $err"] }
    }
    list 1 ""
}
# a committed view equals the one `make` regenerated in this run (or, for
# its damaged twin, the copy given); a difference names its first line
proc current {file {copy {}}} {
    if {[catch {exec git show HEAD:$file} committed]} { return [list 0 "$file is not committed"] }
    set now [slurp [expr {$copy eq "" ? $file : $copy}]]
    set a [split [string trimright $committed] \n]; set b [split [string trimright $now] \n]
    if {$a eq $b} { return [list 1 "$file as committed"] }
    for {set i 0} {$i < max([llength $a], [llength $b]) && [lindex $a $i] eq [lindex $b $i]} {incr i} {}
    list 0 "$file differs from the committed copy (commit the regenerated view) at line [expr {$i + 1}]: '[string trim [lindex $a $i]]' committed, '[string trim [lindex $b $i]]' now"
}

foreach cell [dict keys $::library] {
    set ref [dict get [cellinfo $cell] ref]
    set b build/$cell
    set d build/damage
    check "$cell drc magic between taps" 1 drc_clean $b/drc.rpt ${cell}_taps
    check "$cell drc magic abutment array" 1 drc_clean $b/drc.rpt ${cell}_array
    check "$cell drc klayout between taps" 1 klayout_clean $b/klayout.rpt ${cell}_taps
    check "$cell drc klayout abutment array" 1 klayout_clean $b/klayout.rpt ${cell}_array
    fault "$cell drc magic li spacing cut" {Local interconnect spacing < \d+ \(li\.3\)} drc_clean $d/li_spacing/$cell/drc.rpt ${cell}_taps
    fault "$cell drc klayout li spacing cut" {^[0-9]+ KLayout DRC errors .*: li\.3 in } klayout_clean $d/li_spacing/$cell/klayout.rpt ${cell}_taps
    check "$cell lvs" 1 lvs_match $b/lvs.rpt $cell
    # the nets swap inside the CDL's body: netgen pairs the nets by topology and
    # finds the two pins on the wrong nets
    set clk [dict get [cellinfo $cell] clock]; set dat [dict get [cellinfo $cell] data]
    fault "$cell lvs with D and CLK swapped in the CDL" "pins differ: .*\\m$clk\\M.*\\m$dat\\M.* / .*\\(no matching pin\\) \\(no matching pin\\)" \
        lvs_match $d/swap/$cell/lvs.rpt $cell
    foreach k {tt_025C_1v80 ss_100C_1v60} {
        check "$cell capture random data after extraction $k" 1 capture_match $b/capture_$k.rpt
    }
    foreach {k - - -} $::corners {
        check "$cell capture at its max_capacitance $k" 1 capture_match $b/maxcap_$k.rpt
    }
    fault "$cell capture with D and CLK swapped" {: MISMATCH; ngspice Q differs at bit \d+} capture_match $d/swap/$cell/capture.rpt
    check "$cell setup negative at tt" 1 setup_negative $b/meas_tt_025C_1v80.tcl
    fault "$cell setup negative at tt, applied to $ref" {setup with D (ris|fall)ing [0-9.]+ ps \(not negative\)} setup_negative build/kit/$ref/meas_tt_025C_1v80.tcl
    check "$cell verilog compiles" 1 compiles cells/$cell/$cell.v
    fault "$cell verilog compiles, endmodule cut" {\.v:\d+: syntax error} compiles $d/views/$cell.v
    foreach v [list cells/$cell/$cell.v cells/$cell/$cell.md] { check "$v up to date" 1 current $v }
    fault "cells/$cell/$cell.lef up to date, a coordinate changed" {at line \d+: 'RECT (\S+) [^']*' committed, 'RECT 1\1 } current cells/$cell/$cell.lef $d/views/$cell.lef
}
# further checks, one file each, using the same `check`, `fault` and predicates
foreach f [lsort [glob -nocomplain tests/checks/*.tcl]] { source $f }

# tests/README.md: every check and planted case, what it reads and the term a
# planted case must trip, made from this file and tests/checks/ (--list)
proc listing {checks} {
    set md "# The checks\n\n"
    append md "Made by `make tests/README.md` (`tclsh tests/run.tcl --list`) from tests/run.tcl and\n"
    append md "tests/checks/; `make test` checks that it is current. A **check** must pass. A\n"
    append md "**planted** case runs the same predicate on a damaged copy: it counts as caught only\n"
    append md "when the predicate fails with a reason that matches the term (a regular expression)\n"
    append md "naming the rule, net, property, arc, pin or message the fault was planted for; a\n"
    append md "crash, a missing report, a report this run did not build (`make -n checked` would\n"
    append md "remake it) or another reason fails the run. Every file a check reads must have\n"
    append md "been built by this run.\n\n"
    append md "| kind | name | predicate | reads | must trip |\n|---|---|---|---|---|\n"
    foreach c $checks {
        lassign $c kind name pred reads term
        set reads [join [lmap r $reads {format `%s` $r}] "<br>"]
        set term [expr {$term eq "" ? "" : "`[string map {| \\|} $term]`"}]
        append md "| $kind | [string map {| \\|} $name] | `$pred` | $reads | $term |\n"
    }
    append md "\n[llength [lsearch -all -index 0 $checks check]] checks, [llength [lsearch -all -index 0 $checks fault]] planted cases.\n"
}
proc listed {file} {
    set now [listing $::checks]
    set t [slurp $file]
    list [expr {$t eq $now}] "$file [expr {$t eq $now ? "lists" : "does not list"}] the [llength $::checks] checks and planted cases of this run (make tests/README.md)"
}
check "tests/README.md up to date" 1 current tests/README.md
check "tests/README.md lists every check and planted case" 1 listed tests/README.md
if {$listing} { puts -nonewline [listing $checks]; exit 0 }

# the damage suite: one line per planted fault
foreach f $faults { puts "fault: $f" }
# the one list of figures not yet met, last before the count
if {[catch {goals::rows docs/unmet.md} rows]} { set rows {}; puts "unmet: $rows" }
puts "unmet: [llength $rows] figures not yet met (docs/unmet.md)"
foreach r $rows { lassign $r c f g m; puts "unmet: $c: $f: goal $g, measured $m" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
