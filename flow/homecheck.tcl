#!/usr/bin/env tclsh
# HOME: one step, from scratch in a copy of the tree (flow/scratch.tcl), run
# with HOME a new empty folder under strace: every path under HOME a process
# opened, looked at or made is listed, and every file HOME holds after. The
# checks compare the step's outputs in the copy with the normal run's.
#   step  make the first cell's capture report at tt from nothing (Magic
#         draws and extracts it, ngspice and Icarus run the bench) in
#         <dir>/tree
#   bare  ngspice on a small deck in a folder without a .spiceinit, which
#         makes it look in HOME: what the check must see (its twin)
# usage: tclsh flow/homecheck.tcl step|bare <dir>
# Writes <dir>/report: "home: <mode> exit <code>", "touched: <path>" per path
# under HOME, "left: <path>" per file HOME holds after, "stray: <path>" per file
# the step wrote outside build/ (one run folder per step).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]
source [file join $root flow scratch.tcl]
lassign $argv mode dir
if {[llength $argv] != 2 || $mode ni {step bare}} { puts stderr "usage: homecheck.tcl step|bare dir"; exit 2 }
set dir [file normalize $dir]
file delete -force $dir
set home $dir/home
file mkdir $home
# every process, its file calls only
set trace [list strace -f -qq -e trace=%file -o $dir/strace.txt env HOME=$home]
if {$mode eq "step"} {
    set cell [lindex [dict keys $::library] 0]
    set tree [scratch::copy $root $dir/tree]
    # the whole tree but build/, where a step writes
    set src [lmap f [scratch::entries $tree] {expr {[file tail $f] eq "build" ? [continue] : [file tail $f]}}]
    set before [scratch::listing $tree $src]
    lassign [scratch::run [list {*}$trace {*}$scratch::clean make -C $tree --no-print-directory build/$cell/capture_tt_025C_1v80.rpt]] code said
} else {
    file mkdir $dir/bare
    set h [open $dir/bare/deck.sp w]; puts $h "* bare\nV1 a 0 1\nR1 a 0 1k\n.op\n.end"; close $h
    lassign [scratch::run [list sh -c {cd "$1" && shift && exec "$@" ngspice -b deck.sp} sh $dir/bare {*}$trace]] code said
}
set rpt "home: $mode exit $code\n"
if {$mode eq "step"} {
    foreach f [scratch::changed $before [scratch::listing $tree $src]] { append rpt "stray: $f\n" }
}
set h [open $dir/strace.txt]; set t [read $h]; close $h
foreach p [lsort -unique [regexp -all -inline "\"[string map {. \\.} $home](?:/\[^\"\]*)?\"" $t]] {
    append rpt "touched: [string trim $p \"]\n"
}
foreach f [lsort [scratch::entries $home]] { append rpt "left: $f\n" }
if {$code ne "0"} { append rpt [join [lmap l [lrange [split $said \n] end-5 end] {string cat "said: " $l}] \n]\n }
set h [open $dir/report.tmp w]; puts -nonewline $h $rpt; close $h
file rename -force $dir/report.tmp $dir/report
