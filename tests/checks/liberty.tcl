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
    set i [string first "timing_type : \"setup_rising\"" $t]
    if {$i < 0} { return [list 0 "no setup_rising in $lib"] }
    set g [string range $t $i [string first "timing ()" $t [expr {$i+1}]]]
    list [regexp {values\([^)]*-[0-9]} $g] "setup_rising values in $lib"
}
proc resim_ok {rpt} {
    set t [string trim [slurp $rpt]]
    list [string match "resim: * ok:*" $t] $t
}
foreach {k - - -} $::corners {
    set cells [dict keys $::library]
    check "OpenSTA reads cedar__$k and times every cell" 1 sta_clean build/sta/$k.rpt $cells
    foreach cell $cells { check "cells/$cell/${cell}__$k.lib up to date" 1 current cells/$cell/${cell}__$k.lib }
}
foreach cell [dict keys $::library] {
    check "$cell tt Liberty has a negative setup_rising" 1 lib_negative_setup cells/$cell/${cell}__tt_025C_1v80.lib
    check "$cell arc re-simulated within 10% of the tt table" 1 resim_ok build/$cell/resim_tt_025C_1v80.rpt
    check "$cell arc re-simulation with the Liberty delays halved" 0 resim_ok build/damage/lib_halved/$cell/resim.rpt
}
check "OpenSTA setup check at tt uses a negative setup time" 1 sta_negative_setup build/sta/tt_025C_1v80.rpt
