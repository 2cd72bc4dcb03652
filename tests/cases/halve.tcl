#!/usr/bin/env tclsh
# A damaged Liberty copy: every value of the output's cell_rise and cell_fall
# tables halved. usage: tclsh tests/cases/halve.tcl <in.lib> <out.lib>
lassign $argv in out
set f [open $in]; set t [read $f]; close $f
set n 0
foreach group {cell_rise cell_fall} {
    set at [string first "$group (" $t]
    if {$at < 0} { puts stderr "halve: no $group in $in"; exit 2 }
    set v [string first "values(" $t $at]
    set e [string first ");" $t $v]
    set vals [string range $t $v $e]
    set half [regsub -all {[0-9]+\.[0-9]+} $vals {[format %.10f [expr {\0/2}]]}]
    set t [string replace $t $v $e [subst -nobackslashes -novariables $half]]
    incr n
}
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $t; close $f
file rename -force $out.tmp $out
