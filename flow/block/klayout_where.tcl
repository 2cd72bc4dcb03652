#!/usr/bin/env tclsh
# Where the KLayout deck's findings on a placed block lie: each marker of the
# report database is given to the cells (masters) whose placed outline, grown
# by 0.2 um, holds its centre, and the markers are tallied per rule and master.
# usage: tclsh flow/block/klayout_where.tcl <report.lyrdb> <block.def> <lef>...
# Prints one line per rule, "  <rule>: <count> on <master> (<n>), ..." (a
# marker near two cells counts for both; "no cell" when it lies near none),
# indented to follow flow/klayout_drc.tcl's lines in the same report.
set argv [lassign $argv db def]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set size {}
foreach lef $argv {
    foreach line [split [slurp $lef] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line - m]} continue
        if {[regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line - w h]} { dict set size $m [list $w $h] }
    }
}
set t [slurp $def]
regexp {UNITS DISTANCE MICRONS (\d+)} $t - dbu
set boxes {}
foreach {- m x y} [regexp -all -inline {\n\s*-\s+\S+\s+(\S+)[^;]*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)} $t] {
    if {![dict exists $size $m]} continue
    lassign [dict get $size $m] w h
    set x [expr {double($x)/$dbu}]; set y [expr {double($y)/$dbu}]
    lappend boxes [list $m [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+$w+0.2}] [expr {$y+$h+0.2}]]
}
set total {}; set on {}
foreach {- rule vals} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>.*?<values>(.*?)</values>} [slurp $db]] {
    set nums [regexp -all -inline {\-?\d+(?:\.\d+)?} $vals]
    set xs {}; set ys {}
    foreach {a b} $nums { lappend xs $a; lappend ys $b }
    if {![llength $xs]} continue
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    dict incr total $rule
    set hit {}
    foreach b $boxes {
        lassign $b m x1 y1 x2 y2
        if {$cx >= $x1 && $cx <= $x2 && $cy >= $y1 && $cy <= $y2 && $m ni $hit} { lappend hit $m }
    }
    if {![llength $hit]} { set hit {{no cell}} }
    foreach m $hit { dict set on $rule $m [expr {[dict exists $on $rule $m] ? [dict get $on $rule $m] + 1 : 1}] }
}
dict for {rule n} $total {
    puts "  $rule: $n on [join [lmap m [lsort [dict keys [dict get $on $rule]]] {string cat $m " (" [dict get $on $rule $m] ")"}] {, }]"
}
