#!/usr/bin/env tclsh
# HOME: one step, from scratch in a copy of the tree (flow/scratch.tcl), run
# with HOME a new empty folder under strace; its outputs are compared byte for
# byte with the normal run's in build/, and every path under HOME a process
# opened, looked at or made is listed, and every file HOME holds after.
#   step  make the first cell's capture report at tt from nothing (Magic
#         draws and extracts it, ngspice and Icarus run the bench)
#   bare  ngspice on a small deck in a folder without a .spiceinit, which
#         makes it look in HOME: what the check must see (its twin)
# usage: tclsh flow/homecheck.tcl step|bare <dir>
# Writes <dir>/report: "home: <mode> exit <code>", "same: <file>" or
# "differs: <file>" per output compared, "touched: <path>" per path under
# HOME, "left: <path>" per file HOME holds after, "stray: <path>" per file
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
set cell [lindex [dict keys $::library] 0]
set outputs {}
if {$mode eq "step"} {
    set outputs [list build/$cell/$cell.pex.spice build/$cell/capture_tt_025C_1v80.rpt]
    set tree [scratch::copy $root $dir/tree]
    # the whole tree but build/, where a step writes
    set src [lmap f [concat [glob -directory $tree -tails *] [glob -directory $tree -tails -types hidden *]] {
        expr {$f in {build . ..} ? [continue] : $f}
    }]
    set before [scratch::listing $tree $src]
    lassign [scratch::run [list {*}$trace {*}$scratch::clean make -C $tree --no-print-directory [lindex $outputs end]]] code said
} else {
    file mkdir $dir/bare
    set h [open $dir/bare/deck.sp w]; puts $h "* bare\nV1 a 0 1\nR1 a 0 1k\n.op\n.end"; close $h
    lassign [scratch::run [list sh -c {cd "$1" && shift && exec "$@" ngspice -b deck.sp} sh $dir/bare {*}$trace]] code said
}
set rpt "home: $mode exit $code\n"
if {$mode eq "step"} {
    foreach f [scratch::changed $before [scratch::listing $tree $src]] { append rpt "stray: $f\n" }
}
foreach f $outputs {
    set same 0
    if {[file exists $tree/$f] && [file exists $root/$f]} {
        set a [open $tree/$f rb]; set b [open $root/$f rb]
        set same [expr {[read $a] eq [read $b]}]
        close $a; close $b
    }
    append rpt "[expr {$same ? "same" : "differs"}]: $f\n"
}
set h [open $dir/strace.txt]; set t [read $h]; close $h
foreach p [lsort -unique [regexp -all -inline "\"[string map {. \\.} $home](?:/\[^\"\]*)?\"" $t]] {
    append rpt "touched: [string trim $p \"]\n"
}
foreach f [lsort [concat [glob -nocomplain -directory $home *] [glob -nocomplain -directory $home -types hidden *]]] {
    if {[file tail $f] ni {. ..}} { append rpt "left: $f\n" }
}
if {$code ne "0"} { append rpt [join [lmap l [lrange [split $said \n] end-5 end] {string cat "said: " $l}] \n]\n }
set h [open $dir/report.tmp w]; puts -nonewline $h $rpt; close $h
file rename -force $dir/report.tmp $dir/report
