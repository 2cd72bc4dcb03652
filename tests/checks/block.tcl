# The block (mk/block.mk, `make block`): the pipelined datapath of
# tests/cases/block, every cedar cell in it, placed and routed by
# OpenROAD-flow-scripts at the CI utilisation and signed off as merged GDS.
# Each check has a twin on a planted fault (tests/cases/block/): a cedar cell
# moved onto a kit cell (routing DRC, Magic, KLayout), two data wires crossed in
# the netlist (LVS), cedar's Liberty without setup and hold arcs (STA).
set bs build/block/signoff
set bd build/block/damage

proc block_cells {v cells minflops} {
    set t [slurp $v]
    set why {}; set flops 0
    foreach c $cells {
        set n [regexp -all "\n\\s*$c\\s" $t]
        incr flops $n
        if {$n < 8} { lappend why "$c placed $n times (at least 8)" }
    }
    incr flops [regexp -all {\n\s*sky130_fd_sc_hd__dfxtp_\d\s} $t]
    if {$flops < $minflops} { lappend why "$flops flops (at least $minflops)" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "$flops flops"}]
}
proc route_drc_clean {rpt top} {
    set t [slurp $rpt]
    if {![regexp -line "^route_drc: $top (\\d+)" $t - n]} { return [list 0 "no count for $top in $rpt"] }
    set why "$n routing DRC violations (check_drc)"
    if {[regexp -line {^route_drc: router final (\S+)} $t - last]} {
        append why ", the router ended with $last"
        if {$last ne "0"} { return [list 0 $why] }
    }
    list [expr {$n == 0}] $why
}
proc sta_signed {rpt corner cells} {
    set t [slurp $rpt]
    set why {}
    foreach kind {setup hold} {
        if {![regexp -line "^sta: $corner $kind wns (\\S+) tns (\\S+) violations (\\d+) endpoints (\\d+)" $t - wns tns viol ends]} {
            lappend why "no $kind summary at $corner"; continue
        }
        if {$viol > 0} { lappend why "$kind: $viol violations, wns $wns ns" }
        if {$ends == 0} { lappend why "$kind: no endpoint" }
        foreach c $cells {
            # the worst check into the cell, constrained by the Liberty of its own corner
            set re "^sta: $corner cedar $c instances (\\d+) $kind worst (\\S+) at (\\S+) library (\\S+) ns from (\\S+)"
            if {![regexp -line $re $t - n slack pin lib from]} { lappend why "$c: no $kind check at $corner"; continue }
            if {![string is double -strict $lib]} { lappend why "$c: no library $kind time"; continue }
            if {[file normalize $from] ne [file normalize cells/$c/${c}__$corner.lib]} { lappend why "$c: read from $from" }
            if {$slack < 0} { lappend why "$c: $kind slack $slack ns at $pin" }
        }
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "setup and hold met at $corner"}]
}

set cells [dict keys $::library]
set top cedar_block
check "block: >=200 flops, every cedar cell >=8 times" 1 block_cells $bs/$top.pwr.v $cells 200
check "block: every cedar cell >=8 times, [lindex $cells 0] made dfxtp_1" 0 block_cells $bd/nocell/$top.pwr.v $cells 200
check "block: routing DRC" 1 route_drc_clean $bs/route_drc.rpt $top
check "block: routing DRC, cedar cell moved onto a kit cell" 0 route_drc_clean $bd/overlap/route_drc.rpt $top
check "block: drc magic merged GDS" 1 drc_clean $bs/drc.rpt $top
check "block: drc magic, cedar cell moved onto a kit cell" 0 drc_clean $bd/overlap/drc.rpt $top
check "block: drc klayout merged GDS" 1 klayout_clean $bs/klayout.rpt $top
check "block: drc klayout, cedar cell moved onto a kit cell" 0 klayout_clean $bd/overlap/klayout.rpt $top
check "block: lvs against the routed netlist" 1 lvs_match $bs/lvs.rpt $top
check "block: lvs, two data wires crossed in the netlist" 0 lvs_match $bd/netswap/lvs.rpt $top
foreach k {tt_025C_1v80 ss_100C_1v60} {
    check "block: sta setup and hold at $k" 1 sta_signed $bs/sta_$k.rpt $k $cells
}
check "block: sta, cedar Liberty without setup and hold" 0 sta_signed $bd/unconstrained/sta_tt_025C_1v80.rpt tt_025C_1v80 $cells
