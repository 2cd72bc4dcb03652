#!/usr/bin/env tclsh
# LVS of one cell: netgen compares the Magic-extracted netlist with the
# hand-written CDL and the verdict is read from netgen's JSON, not its summary
# line (which says "match uniquely" even with W/L property errors).
# usage: tclsh flow/lvs.tcl <layout.spice> <reference.cdl> <cell> <outdir>
# Prints "lvs: <cell> match" or "lvs: <cell> MISMATCH: <why>"; exits 0 / 1.
lassign $argv lay ref cell out
foreach f [list $lay $ref] { if {![file exists $f]} { puts stderr "lvs: no file $f"; exit 2 } }
if {![info exists ::env(PDK_ROOT)]} { puts stderr "lvs: PDK_ROOT is not set"; exit 2 }
set setup $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
file mkdir $out
set rpt [file join $out $cell.lvs.out]
set json [file rootname $rpt].json
file delete -force $json
catch {exec netgen -batch lvs "$lay $cell" "$ref $cell" $setup $rpt -json} log
if {![file exists $json]} { puts "lvs: $cell MISMATCH: netgen wrote no report ([lindex [split $log \n] end])"; exit 1 }

# netgen's JSON is lists and objects of strings and numbers: turn it into a Tcl list
set f [open $json]; set txt [read $f]; close $f
set tree [lindex [string map {\[ \{ \] \} , " " : " "} $txt] 0]
proc flat {x} { string trim [regsub -all {\s+} [string map {\{ " " \} " " \" ""} $x] " "] }
set why {}
set seen 0
foreach circuit $tree {
    if {![dict exists $circuit name]} continue
    set name [lindex [dict get $circuit name] 0]
    incr seen
    foreach key {badnets badelements} {
        if {[dict exists $circuit $key] && [llength [dict get $circuit $key]] > 0} {
            lappend why "$name: [llength [dict get $circuit $key]] $key"
        }
    }
    if {[dict exists $circuit properties]} { lappend why "$name: property errors [flat [dict get $circuit properties]]" }
    foreach key {devices nets pins} {
        if {[dict exists $circuit $key]} {
            lassign [dict get $circuit $key] a b
            if {$key eq "pins"} { set a [lsort $a]; set b [lsort $b] }
            set a [flat $a]; set b [flat $b]
            if {$a ne $b} { lappend why "$name: $key differ: $a / $b" }
        }
    }
}
if {!$seen} { lappend why "no circuit in netgen's report" }
if {![string match "*Circuits match uniquely*" $log]} { lappend why "netgen reports no unique match" }
if {[llength $why]} { puts "lvs: $cell MISMATCH: [join $why {; }]"; exit 1 }
puts "lvs: $cell match"
