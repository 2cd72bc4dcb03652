#!/usr/bin/env tclsh
# Planted counts on a copy of the routed netlist, on either side of the block's
# gates (tests/cases/block/gates.tcl); only instances' cell names change:
#   nocell       the first cedar cell's instances all made dfxtp_1 (placed 0 times)
#   cell_under   the first cedar cell kept percell-1 times, the rest made dfxtp_1
#   cell_at      the first cedar cell kept percell times, the rest made dfxtp_1
#   flops_under  the last flops made buf_1 (no flop) until flops-1 are left
#   flops_at     the same until exactly `flops` are left
# usage: tclsh tests/cases/block/recount.tcl <case> <in.v> <out.v>
set here [file dirname [info script]]
source [file join $here .. .. .. cells library.tcl]
source [file join $here gates.tcl]
lassign $argv case in out
if {[llength $argv] != 3 || $case ni {nocell cell_under cell_at flops_under flops_at}} {
    puts stderr "usage: recount.tcl nocell|cell_under|cell_at|flops_under|flops_at in.v out.v"; exit 2
}
set f [open $in]; set t [read $f]; close $f
set first [lindex [dict keys $::library] 0]
# instances "<cell> <name> (" at the start of a line: the cell name's indices
proc starts {t re} { lmap {- c} [regexp -all -indices -inline "\\n\\s*($re)\\s+\\S+\\s*\\(" $t] {set c} }
switch $case {
    nocell      { set cells [starts $t $first]; set keep 0; set as sky130_fd_sc_hd__dfxtp_1 }
    cell_under  { set cells [starts $t $first]; set keep [expr {[dict get $::blockgates percell] - 1}]; set as sky130_fd_sc_hd__dfxtp_1 }
    cell_at     { set cells [starts $t $first]; set keep [dict get $::blockgates percell]; set as sky130_fd_sc_hd__dfxtp_1 }
    flops_under - flops_at {
        set cells [starts $t [join [list {*}[dict keys $::library] {sky130_fd_sc_hd__dfxtp_\d}] |]]
        set keep [expr {[dict get $::blockgates flops] - ($case eq "flops_under")}]
        set as sky130_fd_sc_hd__buf_1
    }
}
if {[llength $cells] <= $keep} { puts stderr "recount: $case: [llength $cells] instances in $in, not more than the $keep to keep"; exit 1 }
# from the last, so the earlier indices stay valid
foreach c [lreverse [lrange $cells $keep end]] { set t [string replace $t {*}$c $as] }
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $t; close $f
file rename -force $out.tmp $out
puts "recount: $case: [llength $cells] instances, $keep kept, [expr {[llength $cells] - $keep}] made $as"
