#!/usr/bin/env tclsh
# Measure one flop at one corner from its extracted netlist for the
# datasheet's comparison and write a Tcl dict of results (seconds, joules,
# watts, um2): Tcq, setup and hold (and recovery and removal) at the bench's
# transitions, the asynchronous pin's delay to Q, energy per cycle, leakage.
# A cedar cell's characterisation (char/nldm.tcl, given as <char.tcl>) already
# ran the same searches at the same transitions and its leakage bench: they
# are read from it, not run twice. A kit reference runs them here.
# usage: tclsh char/measure.tcl <cell> <corner> <netlist.spice> <cell.mag> <out> ?char.tcl?
source [file join [file dirname [info script]] flop.tcl]
lassign $argv cell cornername netlist mag out char
if {[llength $argv] ni {5 6}} { puts stderr "usage: measure.tcl cell corner netlist mag out ?char.tcl?"; exit 2 }
foreach f [list $netlist $mag {*}$char] { if {![file exists $f]} { puts stderr "measure: no file $f"; exit 2 } }
if {[catch {
    set t [clock milliseconds]
    if {$char ne ""} {
        set f [open $char]; set ch [read $f]; close $f
        if {[dict get $ch cell] ne $cell || [dict get $ch corner] ne $cornername} { error "$char is for [dict get $ch cell] at [dict get $ch corner]" }
        set r [dict get $ch bench]
        dict for {k v} $ch { if {[string match leakage* $k]} { dict set r $k $v } }
    } else {
        set r [dict merge [flop::constraints $cell $netlist $cornername] [flop::leakage $cell $netlist $cornername]]
    }
    if {[llength [asyncpin [cellinfo $cell]]]} {
        set a [flop::asyncresult $cell $cornername \
            [spice::run [flop::asyncdeck $cell $netlist $cornername [flop::ramp] [list [expr {$flop::load*1e12}]]]] \
            [list [expr {$flop::load*1e12}]]]
        dict set r async_delay [lindex [dict get $a delay] 0]
    }
    set r [dict merge $r [flop::energy $cell $netlist $cornername]]
    dict set r area [flop::area $mag]
    dict set r seconds [expr {([clock milliseconds] - $t)/1000.0}]
} err]} { puts stderr "measure: $cell $cornername: $err"; exit 1 }
spice::save $out $r
puts "measure: $cell $cornername done in [dict get $r seconds] s"
