#!/usr/bin/env tclsh
# Planted LVS fault: in a copy of the routed Verilog, the nets on the data pins
# of the first and the last instance of <cell> trade places (two wires crossed,
# from two different registers, so no symmetry of the block hides it), which
# the layout does not have. The two nets are renamed crossed_a and crossed_b
# (a name changes no connection) so that the check can ask LVS to name them.
# usage: tclsh netswap.tcl <in.v> <out.v> <cell>
# (the pin is the cell's first data pin in cells/library.tcl)
source [file join [file dirname [info script]] ../../../cells/library.tcl]
lassign $argv in out cell
set pin [lindex [dict get [cellinfo $cell] data] 0]
set f [open $in]; set t [read $f]; close $f
# instances are " <cell> <name> (... .<pin>(<net>) ...);", a net plain or
# escaped ("\name ")
set re "\\n\\s*$cell\\s+(\\S+)\\s*\\((\[^;\]*?)\\.$pin\\((\\s*(?:\\\\\\S+ |\[^)\\s\]+)\\s*)\\)"
set hits [regexp -all -indices -inline $re $t]
if {[llength $hits] < 8} { puts stderr "netswap: fewer than two $cell instances with pin $pin in $in"; exit 1 }
# each match gives 4 index pairs: whole, name, before, net
set nets {}
foreach k {3 end} {
    lassign [lindex $hits $k] a b
    lappend nets [string trim [string range $t $a $b]]
}
lassign $nets n1 n2
if {$n1 eq $n2} { puts stderr "netswap: both $pin pins are on $n1"; exit 1 }
# a port keeps its name: the block's pins would change, not a wire
foreach n $nets {
    if {[regexp "\\m(input|output|inout)\\s+(\\\[\[^\]\]*\\\]\\s*)?[regsub -all {[][{}()*+?.^$|\\]} $n {\\&}]\\s*;" $t]} {
        puts stderr "netswap: $n is a port of the block"; exit 1
    }
}
# cross them, then rename every use: crossed_a is n1's wire, now on the last
# instance's pin; crossed_b n2's, on the first's
lassign [lindex $hits 3] a1 b1
lassign [lindex $hits end] a2 b2
set t [string replace $t $a2 $b2 "crossed_a"]
set t [string replace $t $a1 $b1 "crossed_b"]
foreach {n new} [list $n1 crossed_a $n2 crossed_b] {
    set q [regsub -all {[][{}()*+?.^$|\\]} $n {\\&}]
    # a use: between "(" or "wire " and ")" or ";" (escaped names end in a space)
    set t [regsub -all "(\\(\\s*|wire\\s+)${q}(\\s*\[);\])" $t "\\1$new\\2"]
}
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $t; close $f
file rename -force $out.tmp $out
puts "netswap: $cell .$pin nets $n1 (now crossed_a) and $n2 (now crossed_b) crossed in $out"
