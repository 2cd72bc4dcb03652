#!/usr/bin/env tclsh
# LVS of the routed block: netgen compares the netlist Magic extracted from the
# merged GDS with the routed netlist (OpenROAD's Verilog with power pins), its
# cells defined by the kit's SPICE (tech/kit.tcl) (sky130_fd_pr__ devices, as
# Magic extracts them; the kit CDL's bare nfet_01v8 would not compare) and by
# cedar's hand-written CDL. The verdict is read from netgen's JSON as in
# flow/lvs.tcl: netgen says "match uniquely" even with property errors.
# usage: tclsh flow/block/lvs.tcl <layout.spice> <routed.v> <top> <outdir> <cell.cdl>...
# Prints "lvs: <top> match" (netgen.log in <outdir> says how many circuits) or "lvs: <top> MISMATCH: <why>"; exits 0 / 1.
set argv [lassign $argv lay ver top out]
set cdls $argv
foreach f [list $lay $ver {*}$cdls] { if {![file exists $f]} { puts "lvs: $top MISMATCH: no file $f"; exit 1 } }
source [file join [file dirname [info script]] .. .. tech kit.tcl]
if {[catch {list [kit::path libs.tech/netgen/{PDK}_setup.tcl] [kit::path libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]} r]} {
    puts stderr "lvs: $r"; exit 2
}
lassign $r setup kit
file mkdir $out
set rpt [file normalize [file join $out $top.lvs.out]]
set json [file rootname $rpt].json
file delete -force $json
set script [file join $out lvs_netgen.tcl]
set f [open $script w]
puts $f "set lay \[readnet spice [file normalize $lay]\]"
puts $f "set sch \[readnet spice $kit\]"
foreach c $cdls { puts $f "readnet spice [file normalize $c] \$sch" }
puts $f "readnet verilog [file normalize $ver] \$sch"
puts $f "lvs \"\$lay $top\" \"\$sch $top\" $setup $rpt -json"
close $f
catch {exec netgen -batch source $script} log
set f [open [file join $out netgen.log] w]; puts $f $log; close $f
if {![file exists $json]} { puts "lvs: $top MISMATCH: netgen wrote no report ([lindex [split $log \n] end])"; exit 1 }

source [file join [file dirname [info script]] .. lvsjson.tcl]
set why [lvs_judge $json]
# the last verdict netgen prints is the top cell's
set verdicts [regexp -all -inline {Circuits match uniquely|Netlists do not match|Circuits match with symmetries} $log]
if {[lindex $verdicts end] ne "Circuits match uniquely"} {
    lappend why "netgen's last verdict: [expr {[llength $verdicts] ? [lindex $verdicts end] : {none}}]"
}
if {[llength $why]} { puts "lvs: $top MISMATCH: [join [lrange $why 0 9] {; }][expr {[llength $why] > 10 ? " (and [expr {[llength $why]-10}] more)" : ""}]"; exit 1 }
puts "lvs: $top match"
