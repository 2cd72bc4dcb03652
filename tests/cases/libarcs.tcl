#!/usr/bin/env tclsh
# Planted Liberty faults: a copy of a merged Liberty (views/liberty.tcl merge)
# with one constraint table of one cell changed, the other cells untouched.
#   tclsh tests/cases/libarcs.tcl <case> <in.lib> <sta.rpt> <out.lib>
# (<sta.rpt>: flow/sta_check.tcl's report on <in.lib>, read by the slack
# cases.) Sourced, it only sets ::libarcs, the cases, which
# tests/checks/liberty.tcl reads to know the cell and edge each case must be
# caught on:
#   cell   the cell changed
#   kind   the arc: the timing group of type <kind>_rising or <kind>_falling
#   edge   the constrained pin's edge: its rise_constraint or fall_constraint
#   at     point: the one value at the characterisation point (both
#          transitions the first of char/nldm.tcl's cslews, the comparison
#          bench's); table: every value of the table
#   value  the new value (ns); or
#   slack  every value set so that the cell's check of that edge in <sta.rpt>
#          has this slack (ns): a constant table is read alike at any
#          transitions, and the slack moves by what the constraint does
set ::libarcs {
    sta_past     {cell cedar_pdff_1  kind setup edge rise at table slack -0.001}
    sta_inside   {cell cedar_pdff_1  kind setup edge rise at table slack 0.001}
    setup_pt_1ps {cell cedar_pdffr_1 kind setup edge fall at point value 0.001}
    setup_pt_0   {cell cedar_pdffr_1 kind setup edge fall at point value 0}
    setup_pt_in  {cell cedar_pdffr_1 kind setup edge fall at point value -0.001}
    setup_tb_1ps {cell cedar_pdffr_1 kind setup edge fall at table value 0.001}
    setup_tb_0   {cell cedar_pdffr_1 kind setup edge fall at table value 0}
    setup_tb_in  {cell cedar_pdffr_1 kind setup edge fall at table value -0.001}
}
if {[info exists argv0] && [file tail $argv0] eq "libarcs.tcl"} {
    lassign $argv case in rpt out
    if {[llength $argv] != 4 || ![dict exists $::libarcs $case]} {
        puts stderr "usage: libarcs.tcl <case> <in.lib> <sta.rpt> <out.lib>; cases: [join [dict keys $::libarcs] {, }]"; exit 2
    }
    source [file join [file dirname [info script]] .. .. char nldm.tcl]
    dict with ::libarcs $case {}
    set f [open $in]; set t [read $f]; close $f
    proc fail {msg} { puts stderr "libarcs: $msg"; exit 2 }
    # the cell's group, its arc, the arc's table: each searched after the last
    set c [string first "cell (\"$cell\")" $t]
    if {$c < 0} { fail "no cell $cell in $in" }
    set cend [string first "\n    cell (" $t $c]
    if {$cend < 0} { set cend [string length $t] }
    if {![regexp -indices -start $c "timing_type : \"${kind}_(rising|falling)\"" $t a] || [lindex $a 0] > $cend} {
        fail "$cell has no ${kind}_rising or ${kind}_falling arc"
    }
    set aend [string first "timing ()" $t [lindex $a 0]]
    if {$aend < 0 || $aend > $cend} { set aend $cend }
    set g [string first "${edge}_constraint (" $t [lindex $a 0]]
    if {$g < 0 || $g > $aend} { fail "$cell's $kind arc has no ${edge}_constraint" }
    set gend [string first "\}" $t $g]
    set group [string range $t $g $gend]
    foreach k {index_1 index_2} { if {![regexp "$k\\(\"(\[^\"\]*)\"\\)" $group - $k]} { fail "$cell's ${edge}_constraint has no $k" } }
    if {![regexp -indices {values\((.*)\);} $group - vi]} { fail "$cell's ${edge}_constraint has no values" }
    set rows [lmap r [regexp -all -inline {"[^"]*"} [string range $group {*}$vi]] {lmap x [split [string trim $r \"] ,] {string trim $x}}]
    if {[info exists slack]} {
        # the check's slack and constraint now (the Liberty's sign; setup and
        # recovery are subtracted from the required time, hold and removal added)
        set f [open $rpt]; set r [read $f]; close $f
        set pin [expr {$kind in {setup hold} ? [dict get [cellinfo $cell] data] : [lindex [asyncpin [cellinfo $cell]] 0]}]
        if {![regexp -line "^sta: $cell $kind $pin $edge slack (\\S+) \\S+ library time (\\S+)$" $r - s0 c0]} { fail "no $cell $kind $pin $edge check in $rpt" }
        set sign [expr {$kind in {setup recovery} ? 1 : -1}]
        set value [expr {$c0 + $sign*($s0 - $slack)}]
    }
    set new [format %.10f $value]
    if {$at eq "table"} {
        set rows [lmap r $rows {lmap x $r {set new}}]
    } else {
        # the characterisation point: both transitions the first constraint transition
        set s0 [lindex $nldm::cslews 0]
        set i [lsearch -exact -real [lmap x [split $index_1 ,] {string trim $x}] $s0]
        set j [lsearch -exact -real [lmap x [split $index_2 ,] {string trim $x}] $s0]
        if {$i < 0 || $j < 0} { fail "$cell's ${edge}_constraint has no index $s0" }
        lset rows $i $j $new
    }
    set vals [join [lmap r $rows {format {"%s"} [join $r ", "]}] ", \\\n                           "]
    set group [string replace $group {*}$vi $vals]
    set t [string replace $t $g $gend $group]
    file mkdir [file dirname $out]
    set f [open $out.tmp w]; puts -nonewline $f $t; close $f
    file rename -force $out.tmp $out
    puts "libarcs: $out: $cell ${kind} ${edge}_constraint, $at set to $value ns"
}
