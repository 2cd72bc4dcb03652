#!/usr/bin/env tclsh
# A damaged copy of a netlist with two inputs swapped.
#   body:   the nets swap inside the subcircuit (the schematic is wired wrong)
#   header: the pins swap places in the .subckt line only
# A pin given as @clock or @data is the cell's clock or data pin from the library table.
# usage: tclsh tests/cases/swap.tcl <in> <out> <cell> <pinA> <pinB> body|header
source [file join [file dirname [info script]] .. .. cells library.tcl]
lassign $argv in out cell a b where
if {[llength $argv] != 6} { puts stderr "usage: swap.tcl in out cell pinA pinB body|header"; exit 2 }
foreach v {a b} {
    if {[string match @* [set $v]]} { set $v [dict get [cellinfo $cell] [string range [set $v] 1 end]] }
}
set f [open $in]; set txt [read $f]; close $f
set lines [split $txt \n]
set i [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
if {$i < 0} { puts stderr "swap: no subcircuit $cell in $in"; exit 2 }
set head [lindex $lines $i]
foreach p [list $a $b] {
    if {[lsearch -exact [lrange $head 2 end] $p] < 0} { puts stderr "swap: $cell has no pin $p"; exit 2 }
}
# a net is the word itself or, in an extracted netlist, one of its pieces "NET.tN"/"NET.nN"
proc swapwords {s a b} {
    set out {}
    foreach w [split $s " "] {
        if {$w eq $a || [string match $a.* $w]} { set w $b[string range $w [string length $a] end] } \
        elseif {$w eq $b || [string match $b.* $w]} { set w $a[string range $w [string length $b] end] }
        lappend out $w
    }
    join $out " "
}
if {$where eq "header"} {
    lset lines $i [swapwords $head $a $b]
} elseif {$where eq "body"} {
    for {set j [expr {$i+1}]} {$j < [llength $lines]} {incr j} {
        set l [lindex $lines $j]
        if {[regexp -nocase {^\.ends} $l]} break
        if {[string match {\**} $l]} continue
        lset lines $j [swapwords $l $a $b]
    }
} else { puts stderr "swap: where is body or header, not '$where'"; exit 2 }
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f [join $lines \n]; close $f
