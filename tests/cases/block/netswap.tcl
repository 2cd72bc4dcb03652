#!/usr/bin/env tclsh
# Planted LVS fault: in a copy of the routed Verilog, the nets on the data pins
# of the first two instances of <cell> trade places (two wires crossed), which
# the layout does not have. usage: tclsh netswap.tcl <in.v> <out.v> <cell>
# (the pin is the cell's first data pin in cells/library.tcl)
source [file join [file dirname [info script]] ../../../cells/library.tcl]
lassign $argv in out cell
set pin [lindex [dict get [cellinfo $cell] data] 0]
set f [open $in]; set t [read $f]; close $f
# instances are " <cell> <name> (... .<pin>(<net>) ...);"
set re "\\n\\s*$cell\\s+(\\S+)\\s*\\((\[^;\]*?)\\.$pin\\((\[^)\]*)\\)"
set hits [regexp -all -indices -inline $re $t]
if {[llength $hits] < 8} { puts stderr "netswap: fewer than two $cell instances with pin $pin in $in"; exit 1 }
# each match gives 4 index pairs: whole, name, before, net
lassign [lindex $hits 3] a1 b1
lassign [lindex $hits 7] a2 b2
set n1 [string range $t $a1 $b1]; set n2 [string range $t $a2 $b2]
if {$n1 eq $n2} { puts stderr "netswap: both $pin pins are on $n1"; exit 1 }
# replace the later one first so the earlier indices stay valid
set t [string replace $t $a2 $b2 $n1]
set t [string replace $t $a1 $b1 $n2]
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f $t; close $f
puts "netswap: $cell .$pin nets $n1 and $n2 swapped in $out"
