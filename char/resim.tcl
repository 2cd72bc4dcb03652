#!/usr/bin/env tclsh
# Re-simulate one arc of a cell and compare it with its Liberty table entry:
# CLK to Q, rising and falling, at the second input transition and the third
# load of the tables. Prints "resim: <cell> <corner> ok|MISMATCH ..." and
# exits 1 when either differs by more than 10%.
# usage: tclsh char/resim.tcl <cell> <corner> <netlist> <cell.lib>
source [file join [file dirname [info script]] nldm.tcl]
lassign $argv cell cornername netlist lib
if {[llength $argv] != 4} { puts stderr "usage: resim.tcl cell corner netlist lib"; exit 2 }
foreach f [list $netlist $lib] { if {![file exists $f]} { puts "resim: $cell $cornername MISMATCH: no file $f"; exit 1 } }
set f [open $lib]; set txt [read $f]; close $f
set out [dict get [cellinfo $cell] output]

# the (i, j) entry of a table group in the output pin of the cell
proc entry {txt group i j} {
    set at [string first "pin (\"$::out\")" $txt]
    set at [string first "$group (" $txt $at]
    if {$at < 0} { error "no $group table" }
    set end [string first "\}" $txt $at]
    set g [string range $txt $at $end]
    regexp {index_1\("([^"]*)"\)} $g - i1
    regexp {index_2\("([^"]*)"\)} $g - i2
    regexp {values\((.*)\);} $g - vals
    set rows [regexp -all -inline {"[^"]*"} $vals]
    set row [split [string trim [lindex $rows $i] \"] ,]
    list [string trim [lindex [split $i1 ,] $i]] [string trim [lindex [split $i2 ,] $j]] [string trim [lindex $row $j]]
}
if {[catch {
    lassign [entry $txt cell_rise 1 2] slew load rise
    lassign [entry $txt cell_fall 1 2] - - fall
} err]} { puts "resim: $cell $cornername MISMATCH: $lib: $err"; exit 1 }
set nldm::slews [list $slew]
set nldm::loads [list $load]
if {[catch {nldm::arcs $cell $netlist $cornername} r]} { puts "resim: $cell $cornername MISMATCH: $r"; exit 1 }
set bad {}
set msg ""
foreach dir {rise fall} table [list $rise $fall] {
    set sim [lindex [dict get $r cell_$dir] 0 0]
    set d [expr {abs($sim - $table) / $table}]
    append msg [format " cell_%s at %s ns, %s pF: table %.4f ns, simulated %.4f ns (%.1f%%)" $dir $slew $load $table $sim [expr {100*$d}]]
    if {$d > 0.10} { lappend bad $dir }
}
puts "resim: $cell $cornername [expr {[llength $bad] ? "MISMATCH" : "ok"}]:$msg"
exit [expr {[llength $bad] > 0}]
