#!/usr/bin/env tclsh
# A damaged copy of a cell LEF.
#   shrink <pin>: every li1 RECT of the pin shrinks by 0.05 um on each side (a
#                 RECT that vanishes is dropped), too narrow for any 0.17 um mcon,
#                 so the pin has fewer than two access points (flow/pinaccess.tcl)
#   move <pin>:   every li1 RECT of the pin moves 1 um to the right, off the
#                 layout's shapes (flow/lefcheck.tcl)
#   keep <pin> <n> <pinaccess.rpt>: the pin's li1 becomes a 0.20 um square
#                 on each of the first n access points the report (of the intact
#                 LEF) gives it: each square holds a 0.17 um mcon and no other
#                 track crossing (0.34 um away or more), so the pin has exactly n
#                 points (flow/pinaccess.tcl), the gate's cases on either side
#   site:         the SITE statement names a site no technology LEF defines, so
#                 OpenROAD warns when it reads the LEF (flow/openroad_read.tcl)
# A pin given as @clock or @data is the cell's clock or data pin from the library table.
# usage: tclsh tests/cases/lef_damage.tcl <in> <out> <cell> shrink|move <pin> | keep <pin> <n> <rpt> | site
source [file join [file dirname [info script]] .. .. cells library.tcl]
lassign $argv in out cell mode pin keep rpt
if {[llength $argv] < 4 || $mode ni {shrink move keep site} || ($mode eq "keep" && [llength $argv] != 7)} {
    puts stderr "usage: lef_damage.tcl in out cell shrink|move PIN | keep PIN N RPT | site"; exit 2
}
set f [open $in]; set lines [split [read $f] \n]; close $f
set out_lines {}; set changed 0
if {$mode eq "site"} {
    foreach l $lines {
        if {[regsub {^(\s*SITE\s+)unithd(\s*;)} $l {\1cedar_no_such_site\2} l]} { incr changed }
        lappend out_lines $l
    }
} else {
    if {[string match @* $pin]} { set pin [lindex [dict get [cellinfo $cell] [string range $pin 1 end]] 0] }
    if {$mode eq "keep"} {
        set f [open $rpt]; set r [read $f]; close $f
        if {![regexp "\npinaccess: $cell $pin \\d+ points\n#   at (\[^;\]*);" $r - at]} {
            puts stderr "lef_damage: no access points of $cell $pin in $rpt"; exit 2
        }
        set points [lrange [regexp -all -inline {\(-?[0-9.]+,-?[0-9.]+\)} $at] 0 [expr {$keep-1}]]
        if {[llength $points] < $keep} { puts stderr "lef_damage: $cell $pin has [llength $points] access points in $rpt, fewer than $keep"; exit 2 }
        set squares {}
        foreach p $points {
            lassign [split [string trim $p ()] ,] x y
            lappend squares [format "        RECT %.3f %.3f %.3f %.3f ;" [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]]
        }
    }
    set inpin 0; set layer ""; set d 0.05
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] eq "PIN" && [lindex $w 1] eq $pin} { set inpin 1 }
        if {$inpin && [lindex $w 0] eq "END" && [lindex $w 1] eq $pin} { set inpin 0 }
        if {$inpin && [lindex $w 0] eq "LAYER"} { set layer [lindex $w 1] }
        if {$inpin && $layer eq "li1" && [lindex $w 0] eq "RECT"} {
            lassign [lrange $w 1 4] x0 y0 x1 y1
            if {$mode eq "keep"} {
                # the first li1 RECT gives way to the squares, the others go
                if {[incr changed] == 1} { lappend out_lines {*}$squares }
                continue
            }
            if {$mode eq "move"} {
                set x0 [expr {$x0 + 1.0}]; set x1 [expr {$x1 + 1.0}]
            } else {
                set x0 [expr {$x0 + $d}]; set y0 [expr {$y0 + $d}]
                set x1 [expr {$x1 - $d}]; set y1 [expr {$y1 - $d}]
            }
            incr changed
            if {$x1 - $x0 < 0.005 || $y1 - $y0 < 0.005} continue
            set l [format "        RECT %.3f %.3f %.3f %.3f ;" $x0 $y0 $x1 $y1]
        }
        lappend out_lines $l
    }
}
if {!$changed} { puts stderr "lef_damage: nothing to damage ($mode $pin) in $in"; exit 2 }
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f [join $out_lines \n]; close $f
