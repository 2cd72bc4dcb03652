#!/usr/bin/env tclsh
# The re-simulation's limit, planted on both sides: a copy of a cell's Liberty
# whose clock-to-Q rise table (the output's cell_rise) is scaled so that the
# re-simulation of char/resim.tcl, measured in this run (its report), differs
# from it by the report's limit plus (past) or minus (inside) 0.1 points, on
# the side it differs now. The bench is deterministic and its point lies on
# the table's indexes, which are kept: re-run on the copy it gives the same
# simulated delay, against the scaled table.
# usage: tclsh tests/cases/rescale.tcl past|inside <resim.rpt> <in.lib> <out.lib>
lassign $argv side rpt in out
if {$side ni {past inside} || [llength $argv] != 4} { puts stderr "usage: rescale.tcl past|inside resim.rpt in.lib out.lib"; exit 2 }
set f [open $rpt]; set r [read $f]; close $f
if {![regexp {\(limit ([0-9.]+)%\)} $r - limit] ||
    ![regexp {\S+->\S+ rise at [^:]*: table ([0-9.]+) ns, simulated ([0-9.]+) ns} $r - table sim]} {
    puts stderr "rescale: no limit or rise arc in $rpt"; exit 2
}
set d [expr {($limit + ($side eq "past" ? 0.1 : -0.1)) / 100.0}]
# the table value that differs from the simulation by d, on the same side
set want [expr {$sim >= $table ? $sim / (1 + $d) : $sim / (1 - $d)}]
set k [expr {$want / $table}]
set f [open $in]; set t [read $f]; close $f
set at [string first "cell_rise (" $t]
if {$at < 0} { puts stderr "rescale: no cell_rise in $in"; exit 2 }
set v [string first "values(" $t $at]
set e [string first ");" $t $v]
set vals [regsub -all {[0-9]+\.[0-9]+} [string range $t $v $e] {[format %.10f [expr {\0*$k}]]}]
set t [string replace $t $v $e [subst -nobackslashes -novariables $vals]]
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $t; close $f
file rename -force $out.tmp $out
puts [format "rescale: %s: cell_rise times %.6f, %s the %s%% limit" $out $k $side $limit]
