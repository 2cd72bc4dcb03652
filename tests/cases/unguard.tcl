#!/usr/bin/env tclsh
# A damaged copy of the Makefile without one guard, so that make goes on where
# it should stop: nokit and emptyroot lose the kit's $(error ...), nocell the
# unknown cell's. Fails when the guard is not found, so the copy is never
# undamaged.
# usage: tclsh tests/cases/unguard.tcl <Makefile> <out> nokit|emptyroot|nocell
lassign $argv in out case
set re [dict get {nokit {^\s*\$\(error no kit} emptyroot {^\s*\$\(error no kit} nocell {^\s*\$\(error no cell}} $case]
set f [open $in]; set lines [split [read $f] \n]; close $f
set keep [lsearch -all -inline -not -regexp $lines $re]
if {[llength $keep] != [llength $lines] - 1} { puts stderr "unguard: no single guard for $case in $in"; exit 2 }
set f [open $out w]; puts -nonewline $f [join $keep \n]; close $f
