#!/usr/bin/env tclsh
# Capture-and-hold of random data after extraction: the extracted netlist in
# ngspice and the cell's Verilog model in iverilog get the same stimulus, and
# the Q each samples before every next edge must agree with what the data and,
# for a cell with an asynchronous reset or set, its pin's events
# (flop::asyncevents: asserted and released in both clock phases, once during
# a pulse) should leave there.
# With "maxcap" as an 8th argument Q drives the cell's max_capacitance
# (cells/library.tcl) instead of the bench's 5 fF.
# usage: tclsh char/capture.tcl <cell> <corner> <netlist> <model.v> <nbits> <seed> <out> ?maxcap?
source [file join [file dirname [info script]] flop.tcl]
lassign $argv cell cornername netlist model n seed out load
if {[llength $argv] ni {7 8}} { puts stderr "usage: capture.tcl cell corner netlist model.v nbits seed out ?maxcap?"; exit 2 }
if {[catch {cellinfo $cell} info]} { puts stderr "capture: $info"; exit 2 }
if {$load eq "maxcap"} { set flop::load [expr {[dict get $info maxcap]*1e-12}] }
foreach f [list $netlist $model] { if {![file exists $f]} { puts stderr "capture: no file $f"; exit 2 } }
expr {srand($seed)}
# random bits, with both data edges and runs of equal values guaranteed
set bits {0 1 1 0 0 1}
while {[llength $bits] < $n} { lappend bits [expr {int(rand()*2)}] }
set P [flop::period $cornername]
set events {}
lassign [asyncpin $info] apin f
if {$apin ne ""} {
    set events [flop::asyncevents $cornername $n]
    # the cycles the pin acts in capture the value it does not force, so that
    # each event shows (the pulse it interrupts, the edge that passes under it)
    foreach {k - kr -} $flop::asyncplan {
        foreach c [list $k $kr] { if {$c < $n} { lset bits $c [expr {!$f}] } }
    }
}

# what Q should hold at each sample: every stimulus in time order
set timeline {}
for {set k 0} {$k < $n} {incr k} {
    lappend timeline [expr {$flop::t0 + $k*$P}] edge $k [flop::sampletime $cornername $k] sample $k
}
foreach {t value} $events { lappend timeline $t async $value }
set state x; set active 0; set expect {}
foreach {t what arg} [lsort -real -stride 3 -index 0 $timeline] {
    switch $what {
        edge   { if {!$active} { set state [lindex $bits $arg] } }
        async  { set active [expr {!$arg}]; if {$active} { set state $f } }
        sample { lappend expect $state }
    }
}

if {[catch {flop::capture $cell $netlist $cornername $bits $events} spice]} { puts stderr "capture: $spice"; exit 2 }

# the same stimulus for the Verilog model, in ps
set tb "`timescale 1ps/1ps\nmodule tb;\n  reg clk = [expr {[dict get $info edge] eq "rise" ? 0 : 1}];\n  reg d = [lindex $bits 0];\n  reg a = 1;\n  wire q;\n"
set apins [expr {$apin ne "" ? ", .$apin\(a)" : ""}]
append tb "  $cell dut (.[dict get $info clock](clk), .[dict get $info data](d), .[dict get $info output](q)$apins);\n"
append tb "  always begin #[expr {round($flop::t0*1e12)}]; forever begin clk = ~clk; #[expr {round($P/2*1e12)}]; end end\n"
append tb "  initial begin\n"
set now 0
set acts {}
for {set k 1} {$k < $n} {incr k} { lappend acts [expr {round(($flop::t0 + ($k-1)*$P + $P/2)*1e12)}] "d = [lindex $bits $k];" }
for {set k 0} {$k < $n} {incr k} { lappend acts [expr {round([flop::sampletime $cornername $k]*1e12)}] "\$display(\"%b\", q);" }
foreach {t value} $events { lappend acts [expr {round($t*1e12)}] "a = $value;" }
foreach {t a} [lsort -integer -stride 2 -index 0 $acts] {
    append tb "    #[expr {$t - $now}] $a\n"
    set now $t
}
append tb "    \$finish;\n  end\nendmodule\n"
file mkdir [file dirname $out]
set tbf [file rootname $out].tb.v
set fh [open $tbf w]; puts $fh $tb; close $fh
if {[catch {exec iverilog -o [file rootname $out].vvp $tbf $model 2>@1} err]} { puts stderr "capture: iverilog: $err"; exit 2 }
set verilog [split [string trim [exec vvp -n [file rootname $out].vvp]] \n]
set verilog [lsearch -all -inline -regexp $verilog {^[01xz]$}]

set ok [expr {$spice eq $expect && $verilog eq $expect}]
set what [expr {[llength $events] ? " with [expr {[llength $events]/4}] $apin pulses" : ""}]
set msg [format "capture: %s %s %d bits%s, load %.0f fF: %s" $cell $cornername $n $what [expr {$flop::load*1e15}] [expr {$ok ? "match" : "MISMATCH"}]]
set fh [open $out w]
puts $fh $msg
puts $fh "data    $bits"
puts $fh "expect  $expect"
puts $fh "ngspice $spice"
puts $fh "verilog $verilog"
close $fh
puts $msg
exit [expr {!$ok}]
