# Liberty views: committed copies current, OpenSTA reads each merged library
# without warnings and times a path through every cell, the tt setup is
# negative and used, and one arc per cell re-simulates within 10%.
proc sta_clean {rpt cells} {
    set t [slurp $rpt]
    set w [regexp -all -line {^Warning|^Error} $t]
    if {$w} { return [list 0 "$w warnings/errors in $rpt"] }
    foreach c $cells {
        if {![regexp "sta: path through $c\\n.*?slack \\(MET\\)" $t]} { return [list 0 "no timed path through $c in $rpt"] }
    }
    list 1 ""
}
# the setup check of the first pair uses a negative library setup time:
# OpenSTA adds minus the setup time to the required time, so it shows > 0
proc sta_negative_setup {rpt} {
    set t [slurp $rpt]
    if {![regexp -line {^\s*(-?[0-9.]+)\s+\S+\s+library setup time} $t - s]} { return [list 0 "no setup check in $rpt"] }
    list [expr {-$s < 0}] "setup time used [expr {-$s}] ns"
}
proc lib_negative_setup {lib} {
    set t [slurp $lib]
    if {![regexp -indices {timing_type : "setup_(?:rising|falling)"} $t at]} { return [list 0 "no setup_rising or setup_falling in $lib"] }
    set i [lindex $at 0]
    set g [string range $t $i [string first "timing ()" $t [expr {$i+1}]]]
    list [regexp {values\([^)]*-[0-9]} $g] "setup values in $lib"
}
# the recovery and removal checks of a cell with an asynchronous pin are timed
proc sta_async {rpt cell} {
    set t [slurp $rpt]
    foreach k {recovery removal} {
        if {![regexp "sta: recovery and removal of $cell\n.*?library $k time.*?slack \\((MET|VIOLATED)\\)" $t]} {
            return [list 0 "no $k check of $cell in $rpt"]
        }
    }
    list 1 ""
}
proc resim_ok {rpt} {
    set t [string trim [slurp $rpt]]
    list [string match "resim: * ok:*" $t] $t
}
foreach {k - - -} $::corners {
    set cells [dict keys $::library]
    check "OpenSTA reads cedar__$k and times every cell" 1 sta_clean build/sta/$k.rpt $cells
    foreach cell $cells {
        set i [cellinfo $cell]
        if {[llength [asyncpin $i]]} { check "OpenSTA times $cell's recovery and removal at $k" 1 sta_async build/sta/$k.rpt $cell }
    }
    foreach cell $cells { check "cells/$cell/${cell}__$k.lib up to date" 1 current cells/$cell/${cell}__$k.lib }
}
foreach cell [dict keys $::library] {
    check "$cell tt Liberty has a negative setup" 1 lib_negative_setup cells/$cell/${cell}__tt_025C_1v80.lib
    check "$cell arc re-simulated within 10% of the tt table" 1 resim_ok build/$cell/resim_tt_025C_1v80.rpt
    check "$cell arc re-simulation with the Liberty delays halved" 0 resim_ok build/damage/lib_halved/$cell/resim.rpt
}
check "OpenSTA setup check at tt uses a negative setup time" 1 sta_negative_setup build/sta/tt_025C_1v80.rpt
# the same checks on the Liberty without its constraint arcs
set cells [dict keys $::library]
check "OpenSTA times every cell, constraint arcs removed" 0 sta_clean build/damage/sta/tt_025C_1v80.rpt $cells
check "OpenSTA setup check at tt, constraint arcs removed" 0 sta_negative_setup build/damage/sta/tt_025C_1v80.rpt
foreach cell $cells {
    check "$cell tt Liberty has a negative setup, constraint arcs removed" 0 lib_negative_setup build/damage/unconstrained/${cell}__tt_025C_1v80.lib
    set i [cellinfo $cell]
    if {[llength [asyncpin $i]]} {
        check "OpenSTA times $cell's recovery and removal, constraint arcs removed" 0 sta_async build/damage/sta/tt_025C_1v80.rpt $cell
    }
}
