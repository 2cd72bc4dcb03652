# The block (mk/block.mk, `make block`): the pipelined datapath of
# tests/cases/block, every cedar cell in it, placed and routed by
# OpenROAD-flow-scripts at the CI utilisation and signed off as merged GDS.
# Each check has a planted fault (tests/cases/block/) it must fail for: the
# first cedar cell's first instance moved onto a kit cell (routing DRC, Magic,
# KLayout, each naming a rule and that cell), two data wires crossed in the
# netlist (LVS, naming the nets), cedar's Liberty without setup and hold arcs
# (STA); the counts of cells and flops on either side of their gates
# (tests/cases/block/recount.tcl), one count failing alone.
set bs build/block/signoff
set bd build/block/damage
source tests/cases/block/gates.tcl

# every cedar cell placed at least `percell` times, at least `flops` flops
proc block_cells {v cells} {
    set t [slurp $v]
    set why {}; set flops 0
    set percell [dict get $::blockgates percell]; set minflops [dict get $::blockgates flops]
    foreach c $cells {
        set n [regexp -all "\n\\s*$c\\s" $t]
        incr flops $n
        if {$n < $percell} { lappend why "$c placed $n times (at least $percell)" }
    }
    incr flops [regexp -all {\n\s*sky130_fd_sc_hd__dfxtp_\d\s} $t]
    if {$flops < $minflops} { lappend why "$flops flops (at least $minflops)" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "$flops flops, each cedar cell at least $percell times"}]
}
# the router's DRC: a count, then each violation type with the cells its
# markers lie on (flow/block/route_drc.tcl), all named
proc route_drc_clean {rpt top} {
    set t [slurp $rpt]
    if {![regexp -line "^route_drc: $top (\\d+)" $t - n]} { return [list 0 "no count for $top in $rpt"] }
    set why "$n routing DRC violations (check_drc)"
    if {$n} { append why ": [join [section $t route_drc $top] {; }]" }
    if {[regexp -line {^route_drc: router final (\S+)} $t - last]} {
        append why ", the router ended with $last"
        if {$last ne "0"} { return [list 0 $why] }
    }
    list [expr {$n == 0}] $why
}
# the block's timing at a corner: no violation over the whole block, and in
# each cedar cell the worst of each check its Liberty gives (setup and hold;
# recovery and removal of an asynchronous pin) met, with the constraint read
# from the Liberty this run characterised for that corner
proc sta_signed {rpt corner cells} {
    set t [slurp $rpt]
    set why {}
    foreach kind {setup hold} {
        if {![regexp -line "^sta: $corner $kind wns (\\S+) tns (\\S+) violations (\\d+) endpoints (\\d+)" $t - wns tns viol ends]} {
            lappend why "no $kind summary at $corner"; continue
        }
        if {$viol > 0} { lappend why "$kind: $viol violations, wns $wns ns" }
        if {$ends == 0} { lappend why "$kind: no endpoint" }
    }
    foreach c $cells {
        set kinds {setup hold}
        if {[llength [asyncpin [cellinfo $c]]]} { lappend kinds recovery removal }
        foreach kind $kinds {
            if {![regexp -line "^sta: $corner cedar $c instances \\d+ $kind (.*)$" $t - rest]} { lappend why "$c: no $kind line at $corner"; continue }
            if {![regexp {^worst (\S+) at (\S+) library (\S+) ns from (\S+)$} $rest - slack pin lib from]} { lappend why "$c: no $kind check at $corner"; continue }
            if {![string is double -strict $lib]} { lappend why "$c: no library $kind time"; continue }
            if {[file normalize $from] ne [file normalize build/$c/${c}__$corner.lib]} { lappend why "$c: read from $from" }
            if {$slack < 0} { lappend why "$c: $kind slack $slack ns at $pin" }
        }
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "every check met at $corner"}]
}

set cells [dict keys $::library]
set top cedar_block
set first [lindex $cells 0]
set percell [dict get $::blockgates percell]; set minflops [dict get $::blockgates flops]
check "block: >=$minflops flops, every cedar cell >=$percell times" 1 block_cells $bs/$top.pwr.v $cells
fault "block: every cedar cell >=$percell times, $first made dfxtp_1" "^$first placed 0 times \\(at least $percell\\)$" \
    block_cells $bd/recount/nocell/$top.pwr.v $cells
fault "block: every cedar cell >=$percell times, $first kept [expr {$percell-1}] times" "^$first placed [expr {$percell-1}] times \\(at least $percell\\)$" \
    block_cells $bd/recount/cell_under/$top.pwr.v $cells
check "block: every cedar cell >=$percell times, $first kept $percell times" 1 block_cells $bd/recount/cell_at/$top.pwr.v $cells
fault "block: >=$minflops flops, [expr {$minflops-1}] left" "^[expr {$minflops-1}] flops \\(at least $minflops\\)$" \
    block_cells $bd/recount/flops_under/$top.pwr.v $cells
check "block: >=$minflops flops, $minflops left" 1 block_cells $bd/recount/flops_at/$top.pwr.v $cells
check "block: routing DRC" 1 route_drc_clean $bs/route_drc.rpt $top
fault "block: routing DRC, $first moved onto a kit cell" "routing DRC violations \\(check_drc\\): (.*; )?Short: \\d+ on (\[^;\]*, )?$first \\(\\d+\\)" \
    route_drc_clean $bd/overlap/route_drc.rpt $top
check "block: drc magic merged GDS" 1 drc_clean $bs/drc.rpt $top
fault "block: drc magic, $first moved onto a kit cell" "Magic DRC errors in $top: (.*; )?\[^;\]*\\(li\\.3\\): \\d+ on (\[^;\]*, )?$first \\(\\d+\\)" \
    drc_clean $bd/overlap/drc.rpt $top
check "block: drc klayout merged GDS" 1 klayout_clean $bs/klayout.rpt $top
fault "block: drc klayout, $first moved onto a kit cell" "KLayout DRC errors in $top: (.*; )?li\\.3: \\d+ on (\[^;\]*, )?$first \\(\\d+\\)" \
    klayout_clean $bd/overlap/klayout.rpt $top
check "block: lvs against the routed netlist" 1 lvs_match $bs/lvs.rpt $top
# (tests/cases/block/netswap.tcl names the two crossed wires crossed_a and crossed_b)
fault "block: lvs, two data wires crossed in the netlist" \
    "^lvs: $top MISMATCH: $top: \\d+ badnets: (?=.*reference \\{\[^\}\]*\\mcrossed_a\\M)(?=.*reference \\{\[^\}\]*\\mcrossed_b\\M)" \
    lvs_match $bd/netswap/lvs.rpt $top
foreach k {tt_025C_1v80 ss_100C_1v60} {
    check "block: sta setup, hold, recovery and removal at $k" 1 sta_signed $bs/sta_$k.rpt $k $cells
}
# every cedar cell's checks named missing, in its order
set missing [join [lmap c $cells {join [lmap k [expr {[llength [asyncpin [cellinfo $c]]] ? {setup hold recovery removal} : {setup hold}}] {
    string cat "$c: no $k check at tt_025C_1v80"}] "; "}] "; "]
fault "block: sta, cedar Liberty without its constraint arcs" $missing sta_signed $bd/unconstrained/sta_tt_025C_1v80.rpt tt_025C_1v80 $cells
