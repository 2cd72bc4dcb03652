#!/usr/bin/env tclsh
# The cells named that have a pulse (cells/library.tcl), which the margins
# benches measure, for the Makefile. usage: tclsh flow/pulsed.tcl <cell>...
source [file join [file dirname [info script]] .. cells library.tcl]
puts [join [lmap c $argv {
    if {![dict exists $::library $c]} { puts stderr "pulsed: $c is not in cells/library.tcl"; exit 2 }
    expr {[dict exists $::library $c pulse] ? $c : [continue]}
}]]
