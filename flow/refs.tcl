#!/usr/bin/env tclsh
# The kit reference of each cell named, from cells/library.tcl, as
# "cell:ref" words for the Makefile. usage: tclsh flow/refs.tcl <cell>...
source [file join [file dirname [info script]] .. cells library.tcl]
puts [join [lmap c $argv {
    if {![dict exists $::library $c]} { puts stderr "refs: $c is not in cells/library.tcl"; exit 2 }
    string cat $c : [dict get $::library $c ref]
}]]
