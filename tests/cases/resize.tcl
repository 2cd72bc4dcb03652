#!/usr/bin/env tclsh
# A copy of a cell's CDL with one device re-sized as a planted fault of
# tests/cases/damage.tcl says (its device, width and length), so that the
# damaged drawing's LVS matches the copy and only the benches can catch it.
# usage: tclsh tests/cases/resize.tcl <in.cdl> <out.cdl> <cell> <fault>
lassign $argv in out cell fault
if {[llength $argv] != 4} { puts stderr "usage: resize.tcl in.cdl out.cdl cell fault"; exit 2 }
namespace eval lay {}
source [file join [file dirname [info script]] damage.tcl]
if {[catch {damage::where $cell $fault} spec]} { puts stderr "resize: $spec"; exit 2 }
lassign $spec dev w l
set f [open $in]; set txt [read $f]; close $f
set n 0
set lines {}
foreach line [split $txt \n] {
    if {[string equal -nocase [lindex $line 0] $dev]} {
        set new [regsub -nocase {\mW=\S+} $line "W=$w"]
        set new [regsub -nocase {\mL=\S+} $new "L=$l"]
        if {$new eq $line} { puts stderr "resize: $dev in $in has no W= and L= to change"; exit 2 }
        set line $new
        incr n
    }
    lappend lines $line
}
if {$n != 1} { puts stderr "resize: $in has $n devices named $dev (want one)"; exit 2 }
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f [join $lines \n]; close $f
file rename -force $out.tmp $out
