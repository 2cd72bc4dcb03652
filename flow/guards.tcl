#!/usr/bin/env tclsh
# make on bad input, in a scratch copy of the source tree (the files git
# tracks or would track, with their times): a missing kit or an unknown cell
# must stop make at once, with a message naming what is wrong, and leave
# build/ and cells/ as they were. Both folders are listed before and after.
#   nokit      make lvs CELL=<first cell> PDK=nokit
#   emptyroot  make lvs CELL=<first cell> PDK_ROOT=<an empty folder>
#   nocell     make lvs CELL=cedar_nocell
# With "unguard" the copy's Makefile loses that case's guard
# (tests/cases/unguard.tcl), so make goes on: the check must then fail.
# usage: tclsh flow/guards.tcl <case> <dir> ?unguard?
# Writes <dir>/report: "guards: <case> exit <code>", the lines make printed
# ("said: ..."), and "written: <path>" for each file added, changed or removed.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]
source [file join $root flow scratch.tcl]
lassign $argv case dir unguard
if {[llength $argv] ni {2 3} || $case ni {nokit emptyroot nocell} || $unguard ni {"" unguard}} {
    puts stderr "usage: guards.tcl nokit|emptyroot|nocell dir ?unguard?"; exit 2
}
set dir [file normalize $dir]
file delete -force $dir
set tree [scratch::copy $root $dir/tree]
file mkdir $dir/emptyroot
if {$unguard ne ""} {
    exec tclsh $root/tests/cases/unguard.tcl $root/Makefile $tree/Makefile $case
}
set first [lindex [dict keys $::library] 0]
set args [dict get {nokit {lvs CELL=@ PDK=nokit} emptyroot {lvs CELL=@ PDK_ROOT=@root} nocell {lvs CELL=cedar_nocell}} $case]
set args [string map [list @root $dir/emptyroot @ $first] $args]
set before [scratch::listing $tree {build cells}]
lassign [scratch::make $tree {*}$args] code said
set after [scratch::listing $tree {build cells}]
set rpt "guards: $case exit $code ([join [concat make $args]])\n"
foreach line [split [string trim $said] \n] { append rpt "said: $line\n" }
foreach f [scratch::changed $before $after] { append rpt "written: $f\n" }
set h [open $dir/report.tmp w]; puts -nonewline $h $rpt; close $h
file rename -force $dir/report.tmp $dir/report
