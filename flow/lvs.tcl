#!/usr/bin/env tclsh
# LVS of one cell: netgen compares the Magic-extracted netlist with the
# hand-written CDL and the verdict is read from netgen's JSON, not its summary
# line (which says "match uniquely" even with W/L property errors).
# usage: tclsh flow/lvs.tcl <layout.spice> <reference.cdl> <cell> <outdir>
# Prints "lvs: <cell> match" or "lvs: <cell> MISMATCH: <why>"; exits 0 / 1.
lassign $argv lay ref cell out
foreach f [list $lay $ref] { if {![file exists $f]} { puts stderr "lvs: no file $f"; exit 2 } }
source [file join [file dirname [info script]] .. tech kit.tcl]
if {[catch {kit::path libs.tech/netgen/{PDK}_setup.tcl} setup]} { puts stderr "lvs: $setup"; exit 2 }
file mkdir $out
set rpt [file join $out $cell.lvs.out]
set json [file rootname $rpt].json
file delete -force $json
catch {exec netgen -batch lvs "$lay $cell" "$ref $cell" $setup $rpt -json} log
if {![file exists $json]} { puts "lvs: $cell MISMATCH: netgen wrote no report ([lindex [split $log \n] end])"; exit 1 }

source [file join [file dirname [info script]] lvsjson.tcl]
set why [lvs_judge $json]
if {![string match "*Circuits match uniquely*" $log]} { lappend why "netgen reports no unique match" }
if {[llength $why]} { puts "lvs: $cell MISMATCH: [join $why {; }]"; exit 1 }
puts "lvs: $cell match"
