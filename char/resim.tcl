#!/usr/bin/env tclsh
# Re-simulate the clock-to-Q arc of a cell and compare it with its Liberty:
# at an input transition and a load between the table's indexes (the
# geometric means of the second and third of each), one flop driven by the
# comparison bench's deck (not char/nldm.tcl's), against the table's bilinear
# interpolation there, as a timer reads it. Prints one line,
#   resim: <cell> <corner> ok|MISMATCH <arcs> (limit 10%): <arc> at <slew> ns, <load> pF: table <ns>, simulated <ns> (<+-%>); ...
# naming each arc (CLK->Q rise, CLK->Q fall) and, after MISMATCH, those that
# differ by more than the limit; exits 1 then. A bench that cannot run (a
# file missing, a table unreadable, ngspice failing) prints nothing on
# stdout and exits 2.
# usage: tclsh char/resim.tcl <cell> <corner> <netlist> <cell.lib>
source [file join [file dirname [info script]] flop.tcl]
lassign $argv cell cornername netlist lib
if {[llength $argv] != 4} { puts stderr "usage: resim.tcl cell corner netlist lib"; exit 2 }
foreach f [list $netlist $lib] { if {![file exists $f]} { puts stderr "resim: $cell $cornername: no file $f"; exit 2 } }
set f [open $lib]; set txt [read $f]; close $f
set info [cellinfo $cell]
set out [dict get $info output]
# the largest difference from the table, as a fraction of it
set limit 0.10

# a table group of the output pin's clock arc: {index_1 index_2 rows}
proc table {txt group} {
    set at [string first "pin (\"$::out\")" $txt]
    set at [string first "$group (" $txt $at]
    if {$at < 0} { error "no $group table" }
    set g [string range $txt $at [string first "\}" $txt $at]]
    foreach k {index_1 index_2} { if {![regexp "$k\\(\"(\[^\"\]*)\"\\)" $g - $k]} { error "$group has no $k" } }
    if {![regexp {values\((.*)\);} $g - vals]} { error "$group has no values" }
    set rows [lmap r [regexp -all -inline {"[^"]*"} $vals] {split [string trim $r \"] ,}]
    list [split $index_1 ,] [split $index_2 ,] $rows
}
# bilinear interpolation between the indexes around (x, y)
proc interp {tbl x y} {
    lassign $tbl i1 i2 rows
    foreach v {x y} idx [list $i1 $i2] {
        set k 0
        while {$k < [llength $idx] - 2 && [lindex $idx $k+1] < [set $v]} { incr k }
        set ${v}k $k
        set a [lindex $idx $k]; set b [lindex $idx $k+1]
        set ${v}f [expr {([set $v] - $a) / ($b - $a)}]
    }
    set v00 [lindex $rows $xk $yk];   set v01 [lindex $rows $xk $yk+1]
    set v10 [lindex $rows $xk+1 $yk]; set v11 [lindex $rows $xk+1 $yk+1]
    expr {(1-$xf)*((1-$yf)*$v00 + $yf*$v01) + $xf*((1-$yf)*$v10 + $yf*$v11)}
}
if {[catch {
    set rise [table $txt cell_rise]
    set fall [table $txt cell_fall]
    lassign $rise i1 i2
    set slew [expr {sqrt([lindex $i1 1] * [lindex $i1 2])}]
    set load [expr {sqrt([lindex $i2 1] * [lindex $i2 2])}]
} err]} { puts stderr "resim: $cell $cornername: $lib: $err"; exit 2 }

# the bench: edge 1 captures 1 (Q rises), edge 2 captures 0 (Q falls)
set flop::load [expr {$load*1e-12}]
set r [expr {$slew*1e-9/0.6}]
set P [expr {[flop::period $cornername] + 4*$r}]
set v [dict get [corner $cornername] vdd]
set ce [expr {[dict get $info edge] eq "rise" ? "RISE" : "FALL"}]
set body "[flop::clock $info $cornername 3 $r $P]\n"
append body "[flop::data $cornername 0 [list [expr {$flop::t0 + $P/2}] 1 [expr {$flop::t0 + 1.5*$P}] 0]]\n.control\nrun\n"
foreach k {1 2} dir {RISE FALL} {
    set td [expr {$flop::t0 + ($k - 0.25)*$P}]
    append body [format "meas tran t%d TRIG v(clk) VAL=%g %s=1 TD=%.5e TARG v(q) VAL=%g %s=1 TD=%.5e\n" $k [expr {$v/2}] $ce $td [expr {$v/2}] $dir $td]
}
append body ".endc\n"
if {[catch {spice::run [flop::deck $cell $netlist $cornername $body [expr {$flop::t0 + 3*$P}]]} res]} {
    puts stderr "resim: $cell $cornername: $res"; exit 2
}
set bad {}
set msg {}
foreach dir {rise fall} k {1 2} {
    set arc "[dict get $info clock]->$out $dir"
    if {![dict exists $res t$k]} { lappend bad $arc; lappend msg "$arc: Q never moved"; continue }
    set sim [expr {[dict get $res t$k]*1e9}]
    set table [interp [set $dir] $slew $load]
    set d [expr {($sim - $table) / $table}]
    lappend msg [format "%s at %.4f ns, %.4f pF: table %.6f ns, simulated %.6f ns (%+.2f%%)" $arc $slew $load $table $sim [expr {100*$d}]]
    if {abs($d) > $limit} { lappend bad $arc }
}
set lim [format "(limit %g%%)" [expr {100*$limit}]]
puts "resim: $cell $cornername [expr {[llength $bad] ? "MISMATCH [join $bad {, }]" : "ok"}] $lim: [join $msg {; }]"
exit [expr {[llength $bad] > 0}]
