#!/usr/bin/env tclsh
# A step made to fail turns the run red: in a scratch copy of the tree, with
# the files this run built for one cell's chain copied beside it (their times
# kept, so make sees them made), one step's script is made to fail, make is
# asked for what the checks read, and the checks that read it are judged by
# tests/run.tcl there. They must fail, each because its file was not built by
# that run, and the run must end red. The control is the same copy with the
# script intact: the same checks pass.
#   view     views/verilog.tcl exits 1: the cell's Verilog view
#   char     char/nldm.tcl exits 1 at ss_100C_1v60: the cell's Liberty there
#   extract  flow/extract.tcl exits 1 extracting with R and C: the netlist
#            every bench reads, so the capture after extraction
# usage: tclsh flow/redrun.tcl view|char|extract <dir> ?control?
# Writes <dir>/report: "redrun: <case> <sabotaged|control> exit <code>",
# "make: ..." lines, then each judged check's PASS/FAIL line from run.tcl
# and its last line.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]
source [file join $root flow scratch.tcl]
lassign $argv case dir mode
if {[llength $argv] ni {2 3} || $case ni {view char extract} || $mode ni {"" control}} {
    puts stderr "usage: redrun.tcl view|char|extract dir ?control?"; exit 2
}
set cell [lindex [dict keys $::library] 0]
# per case: the script made to fail, the line put first in it, the build
# files copied, what make is asked for, the checks judged (names, exactly)
set cases [dict create \
    view [dict create script views/verilog.tcl \
        fail {puts stderr "verilog: planted failure"; exit 1} \
        copy {} \
        make [list cells/$cell/$cell.v] \
        checks [list "cells/$cell/$cell.v up to date" "$cell verilog compiles"]] \
    char [dict create script char/nldm.tcl \
        fail {if {[lindex $argv 1] eq "ss_100C_1v60"} { puts stderr "nldm: planted failure"; exit 1 }} \
        copy [list build/models/sky130.lib build/$cell/$cell.gds build/$cell/$cell.mag build/$cell/$cell.pex.spice \
            build/$cell/char_ss_100C_1v60.tcl build/$cell/${cell}__ss_100C_1v60.lib] \
        make [list cells/$cell/${cell}__ss_100C_1v60.lib] \
        checks [list "cells/$cell/${cell}__ss_100C_1v60.lib up to date"]] \
    extract [dict create script flow/extract.tcl \
        fail {if {$env(CEDAR_MODE) eq "pex"} { puts stderr "extract: planted failure"; exit 1 }} \
        copy [list build/models/sky130.lib build/$cell/$cell.gds build/$cell/$cell.mag build/$cell/$cell.pex.spice \
            build/$cell/capture_tt_025C_1v80.rpt] \
        make [list build/$cell/capture_tt_025C_1v80.rpt] \
        checks [list "$cell capture random data after extraction tt_025C_1v80"]]]
dict with cases $case {}

set dir [file normalize $dir]
set tree [scratch::copy $root $dir/tree]
foreach f $copy {
    if {![file exists $root/$f]} { puts stderr "redrun: no $f (build it first)"; exit 2 }
    file mkdir [file dirname $tree/$f]
    file copy -force $root/$f $tree/$f
    file mtime $tree/$f [file mtime $root/$f]
}
if {$mode eq ""} {
    set h [open $tree/$script]; set t [read $h]; close $h
    # first, so the script fails before it does anything
    set h [open $tree/$script w]; puts -nonewline $h "$fail\n$t"; close $h
}
set rpt "redrun: $case [expr {$mode eq "" ? "sabotaged" : "control"}] ($script)\n"
lassign [scratch::make $tree -k {*}$make] code said
append rpt "make: exit $code ([join $make])\n"
foreach l [lrange [split [string trim $said] \n] end-4 end] { append rpt "make: $l\n" }
# the checks, judged in the copy, those named alone
set only "^([join [lmap c $checks {regsub -all {[][{}()*+?.^$|\\]} $c {\\&}}] |])( \\(|\$)"
set env(CEDAR_ONLY) $only
lassign [scratch::run [list tclsh $tree/tests/run.tcl]] code out
append rpt "run: exit $code\n"
foreach l [split $out \n] { if {[regexp {^(PASS|FAIL) |^\d+ passed, \d+ failed$} $l]} { append rpt "$l\n" } }
set h [open $dir/report.tmp w]; puts -nonewline $h $rpt; close $h
file rename -force $dir/report.tmp $dir/report
