#!/usr/bin/env tclsh
# A damaged copy of the list of figures not yet met:
#   drop  its first row removed
#   add   a row for the first met figure of the first cell's datasheet, with
#         the measured value the datasheet gives
# usage: tclsh tests/cases/unmet_damage.tcl <unmet.md> <out> drop|add
source [file join [file dirname [info script]] .. .. cells library.tcl]
lassign $argv in out how
set f [open $in]; set lines [split [read $f] \n]; close $f
set rows [lsearch -all -regexp $lines {^\|.*\|$}]
if {[llength $rows] < 2} { puts stderr "unmet_damage: no table in $in"; exit 2 }
switch $how {
    drop {
        if {[llength $rows] < 3} { puts stderr "unmet_damage: $in holds no row to drop"; exit 2 }
        set lines [lreplace $lines [lindex $rows 2] [lindex $rows 2]]
    }
    add {
        set cell [lindex [dict keys $::library] 0]
        set h [open cells/$cell/$cell.md]; set md [read $h]; close $h
        if {![regexp -line {^- (.*?): (.*) \(goal (.*)\): met$} $md - figure measured goal]} { puts stderr "unmet_damage: no met figure in $cell's datasheet"; exit 2 }
        set lines [linsert $lines [expr {[lindex $rows 1] + 1}] "| $cell | $figure | $goal | $measured | made up |"]
    }
    default { puts stderr "usage: unmet_damage.tcl unmet.md out drop|add"; exit 2 }
}
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f [join $lines \n]; close $f
