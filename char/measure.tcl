#!/usr/bin/env tclsh
# Measure one flop at one corner from its extracted netlist and write a Tcl
# dict of results (seconds, joules, watts, um2).
# usage: tclsh char/measure.tcl <cell> <corner> <netlist.spice> <cell.mag> <out>
source [file join [file dirname [info script]] flop.tcl]
lassign $argv cell cornername netlist mag out
if {[llength $argv] != 5} { puts stderr "usage: measure.tcl cell corner netlist mag out"; exit 2 }
foreach f [list $netlist $mag] { if {![file exists $f]} { puts stderr "measure: no file $f"; exit 2 } }
if {[catch {
    set t [clock milliseconds]
    set r [flop::constraints $cell $netlist $cornername]
    set r [dict merge $r [flop::energy $cell $netlist $cornername] [flop::leakage $cell $netlist $cornername]]
    dict set r area [flop::area $mag]
    dict set r seconds [expr {([clock milliseconds] - $t)/1000.0}]
} err]} { puts stderr "measure: $cell $cornername: $err"; exit 1 }
spice::save $out $r
puts "measure: $cell $cornername done in [dict get $r seconds] s"
