#!/usr/bin/env tclsh
# Capture-and-hold of random data after extraction: the extracted netlist in
# ngspice and the cell's Verilog model in iverilog get the same stimulus, and
# the Q each samples before every next edge must agree with each other and
# with the data driven.
# With "maxcap" as an 8th argument Q drives the cell's max_capacitance
# (cells/library.tcl) instead of the bench's 5 fF.
# usage: tclsh char/capture.tcl <cell> <corner> <netlist> <model.v> <nbits> <seed> <out> ?maxcap?
source [file join [file dirname [info script]] flop.tcl]
lassign $argv cell cornername netlist model n seed out load
if {[llength $argv] ni {7 8}} { puts stderr "usage: capture.tcl cell corner netlist model.v nbits seed out ?maxcap?"; exit 2 }
if {$load eq "maxcap"} { set flop::load [expr {[dict get [cellinfo $cell] maxcap]*1e-12}] }
foreach f [list $netlist $model] { if {![file exists $f]} { puts stderr "capture: no file $f"; exit 2 } }
expr {srand($seed)}
# random bits, with both data edges and runs of equal values guaranteed
set bits {0 1 1 0 0 1}
while {[llength $bits] < $n} { lappend bits [expr {int(rand()*2)}] }
set info [cellinfo $cell]
set P [flop::period $cornername]

if {[catch {flop::capture $cell $netlist $cornername $bits} spice]} { puts stderr "capture: $spice"; exit 2 }

# the same stimulus for the Verilog model, in ps
set ps {}
set tb "`timescale 1ps/1ps\nmodule tb;\n  reg clk = [expr {[dict get $info edge] eq "rise" ? 0 : 1}];\n  reg d = [lindex $bits 0];\n  wire q;\n"
append tb "  $cell dut (.[dict get $info clock](clk), .[dict get $info data](d), .[dict get $info output](q));\n"
append tb "  always begin #[expr {round($flop::t0*1e12)}]; forever begin clk = ~clk; #[expr {round($P/2*1e12)}]; end end\n"
append tb "  initial begin\n"
set now 0
set events {}
for {set k 1} {$k < $n} {incr k} { lappend events [expr {round(($flop::t0 + ($k-1)*$P + $P/2)*1e12)}] "d = [lindex $bits $k];" }
for {set k 0} {$k < $n} {incr k} { lappend events [expr {round(($flop::t0 + $k*$P + 0.9*$P)*1e12)}] "\$display(\"%b\", q);" }
foreach {t a} [lsort -integer -stride 2 -index 0 $events] {
    append tb "    #[expr {$t - $now}] $a\n"
    set now $t
}
append tb "    \$finish;\n  end\nendmodule\n"
file mkdir [file dirname $out]
set tbf [file rootname $out].tb.v
set f [open $tbf w]; puts $f $tb; close $f
if {[catch {exec iverilog -o [file rootname $out].vvp $tbf $model 2>@1} err]} { puts stderr "capture: iverilog: $err"; exit 2 }
set verilog [split [string trim [exec vvp -n [file rootname $out].vvp]] \n]
set verilog [lsearch -all -inline -regexp $verilog {^[01xz]$}]

set ok [expr {$spice eq $bits && $verilog eq $bits}]
set msg [format "capture: %s %s %d bits, load %.0f fF: %s" $cell $cornername $n [expr {$flop::load*1e15}] [expr {$ok ? "match" : "MISMATCH"}]]
set f [open $out w]
puts $f $msg
puts $f "data    $bits"
puts $f "ngspice $spice"
puts $f "verilog $verilog"
close $f
puts $msg
exit [expr {!$ok}]
