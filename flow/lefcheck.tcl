#!/usr/bin/env tclsh
# LEF versus layout: every signal pin's LEF rectangles lie on the layout's
# shapes of their layer, and the layout's port label lies on the LEF pin.
# usage: tclsh flow/lefcheck.tcl <cell.lef> <cell.mag> <cell>
# Prints "lefcheck: <cell> ok" or one line per fault; exits 1 on a fault.
lassign $argv lef mag cell
if {[llength $argv] != 3} { puts stderr "usage: lefcheck.tcl lef mag cell"; exit 2 }
foreach f [list $lef $mag] { if {![file exists $f]} { puts "lefcheck: $cell FAULT: no file $f"; exit 1 } }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# layout shapes per LEF layer, in um; contacts count on the layers they join
set unit [expr {[regexp -line {^magscale 1 2$} [slurp $mag]] ? 0.005 : 0.01}]
set onlayer {
    li1  {locali viali ndiffc pdiffc polycont psubdiffcont nsubdiffcont}
    met1 {metal1 viali via1}
}
set shapes {li1 {} met1 {}}
set labels {}
set layer ""
foreach line [split [slurp $mag] \n] {
    if {[regexp {^<< (\S+) >>} $line - layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - a b c d]} {
        dict for {l types} $onlayer {
            if {$layer in $types} { dict lappend shapes $l [list [expr {$a*$unit}] [expr {$b*$unit}] [expr {$c*$unit}] [expr {$d*$unit}]] }
        }
    } elseif {[regexp {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line - l a b c d name]} {
        dict set labels $name [list [expr {$a*$unit}] [expr {$b*$unit}] [expr {$c*$unit}] [expr {$d*$unit}]]
    }
}
proc inside {x y rects} {
    foreach r $rects { lassign $r a b c d; if {$x >= $a - 1e-9 && $x <= $c + 1e-9 && $y >= $b - 1e-9 && $y <= $d + 1e-9} { return 1 } }
    return 0
}
set t [slurp $lef]
if {![regexp "MACRO $cell\\M(.*?)\\nEND $cell\\M" $t - macro]} { puts "lefcheck: $cell FAULT: no MACRO $cell"; exit 1 }
set faults {}
set n 0
foreach {- pin body} [regexp -all -inline {\n\s*PIN (\S+)\s*\n(.*?)\n\s*END \1} $macro] {
    if {![regexp -line {^\s*USE SIGNAL} $body]} continue
    incr n
    set rects {}
    set l ""
    foreach line [split $body \n] {
        regexp {LAYER (\S+) ;} $line - l
        if {[regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line - a b c d]} {
            if {![dict exists $onlayer $l]} { lappend faults "$pin: rectangle on layer $l the check does not know"; continue }
            lappend rects [list $a $b $c $d]
            # every 0.005 um grid point of the rectangle on a layout shape
            set miss 0
            for {set x $a} {$x <= $c + 1e-9 && !$miss} {set x [expr {$x + 0.005}]} {
                for {set y $b} {$y <= $d + 1e-9} {set y [expr {$y + 0.005}]} {
                    if {![inside $x $y [dict get $shapes $l]]} { set miss 1; break }
                }
            }
            if {$miss} { lappend faults "$pin: LEF $l rectangle $a $b $c $d is off the layout's $l shapes" }
        }
    }
    if {![dict exists $labels $pin]} { lappend faults "$pin: no label in the layout"; continue }
    lassign [dict get $labels $pin] a b c d
    if {![inside [expr {($a+$c)/2}] [expr {($b+$d)/2}] $rects]} { lappend faults "$pin: the layout's label is not on the LEF pin" }
}
if {!$n} { lappend faults "no signal pins" }
if {[llength $faults]} { foreach f $faults { puts "lefcheck: $cell FAULT: $f" }; exit 1 }
puts "lefcheck: $cell ok ($n signal pins)"
