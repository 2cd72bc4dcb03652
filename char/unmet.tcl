#!/usr/bin/env tclsh
# The one list of figures not yet met: every goal of char/goals.tcl that a
# cell misses, measured in build/. Written as markdown, one row per figure;
# `make release` refuses while it holds a row.
# usage: tclsh char/unmet.tcl <out.md>
source [file join [file dirname [info script]] goals.tcl]
if {[llength $argv] != 1} { puts stderr "usage: unmet.tcl out.md"; exit 2 }
set out [lindex $argv 0]
set rows {}
if {[catch {
    foreach cell [dict keys $::library] {
        foreach g [goals::evaluate $cell] {
            if {![dict get $g met]} { lappend rows [list $cell {*}[dict values [dict filter $g key figure goal measured why]]] }
        }
    }
} err]} { puts stderr "unmet: $err"; exit 2 }
set md "# Figures not yet met\n\n"
append md "One row per figure a cell misses, made by `make` (char/unmet.tcl) from the\n"
append md "measurements in build/ and the goals in char/goals.tcl: never edited by hand.\n"
append md "A figure that becomes met leaves the list; no release is cut while it holds a\n"
append md "row (`make release`). Ratios are against the kit cell measured in the same run.\n\n"
append md "| cell | figure | goal | measured | why |\n|---|---|---|---|---|\n"
foreach r $rows { append md "| [join $r { | }] |\n" }
append md "\n[llength $rows] rows.\n"
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $md; close $f
file rename -force $out.tmp $out
puts "unmet: [llength $rows] rows in $out"
