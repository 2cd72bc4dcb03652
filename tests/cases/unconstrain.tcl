#!/usr/bin/env tclsh
# Planted STA fault: a copy of a Liberty file without its constraint arcs
# (every timing group of type setup_*, hold_*, recovery_* or removal_*), so a
# flop read from it is no longer checked. usage: tclsh unconstrain.tcl <in.lib> <out.lib>
lassign $argv in out
set f [open $in]; set t [read $f]; close $f
set n 0
# find each "timing (" group, match its braces, drop it if it is a constraint
set at 0
while {[regexp -indices -start $at {timing\s*\(\s*\)\s*\{} $t m]} {
    lassign $m a b
    set depth 1; set i [expr {$b + 1}]
    while {$depth > 0 && $i < [string length $t]} {
        switch -- [string index $t $i] { "\{" { incr depth } "\}" { incr depth -1 } }
        incr i
    }
    set group [string range $t $a [expr {$i - 1}]]
    if {[regexp {timing_type\s*:\s*"?(setup|hold|recovery|removal)_} $group]} {
        set t [string replace $t $a [expr {$i - 1}] ""]
        incr n
        set at $a
    } else {
        set at $i
    }
}
if {!$n} { puts stderr "unconstrain: no constraint arc in $in"; exit 1 }
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $t; close $f
file rename -force $out.tmp $out
puts "unconstrain: removed $n constraint arcs, wrote $out"
