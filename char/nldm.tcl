#!/usr/bin/env tclsh
# NLDM characterisation of one flop at one corner, from its extracted netlist:
# delay and transition tables, setup/hold tables, minimum pulse widths, pin
# capacitances, internal power and leakage. Writes a Tcl dict that
# views/liberty.tcl turns into Liberty. Times are 20-80% transitions (the kit's
# slew thresholds, derate 1), loads in pF, energies in pJ, as the kit's Liberty.
# usage: tclsh char/nldm.tcl <cell> <corner> <netlist.spice> <cell.mag> <out>
source [file join [file dirname [info script]] flop.tcl]

namespace eval nldm {
    # table indexes: transitions span the kit dfxtp_1's; loads stop at the
    # cell's max_capacitance (cells/library.tcl), which for the pulsed flops is
    # below the kit's 0.16 pF: their keeper reads Q (see the CDL)
    variable slews  {0.01 0.05 0.2 0.6 1.5}
    variable loads  {}
    # the first constraint transition is the comparison bench's (60 ps 10-90%),
    # so that its searches give the datasheet's constraints too
    variable cslews {0.045 0.5 1.5}
}
# 0-100% ramp of a 20-80% transition given in ns
proc nldm::ramp {t} { expr {$t * 1e-9 / 0.6} }
# five loads from 0.5 fF to the cell's max_capacitance, geometric
proc nldm::loadindex {cell} {
    set max [dict get [cellinfo $cell] maxcap]
    set out {}
    foreach i {0 1 2 3 4} { lappend out [format %.5f [expr {0.0005 * pow($max/0.0005, $i/4.0)}]] }
    return $out
}

# Delay, transition, Q and CLK internal energy, CLK capacitance: one deck per
# clock transition, one flop per load plus one with D idle, each with its own
# supply and clock source so that energies separate.
proc nldm::arcs {cell netlist cornername} {
    variable slews; variable loads
    set info [cellinfo $cell]
    set v [dict get [corner $cornername] vdd]
    set rd [flop::ramp]
    set decks {}
    foreach s $slews {
        set r [ramp $s]
        # long enough for the largest load's transition to finish in a cycle
        set P [expr {8e-9 + 4*$r}]
        set n 3
        set d [spice::head $cornername $netlist]
        set j 0
        foreach L [concat $loads idle] {
            set conn [flop::conn $info {} vdd$j clk$j [expr {$L eq "idle" ? "didle" : "d"}] q$j]
            append d "Vvdd$j vdd$j 0 $v\n" [spice::inst dut$j $netlist $cell $conn] \n
            if {$L ne "idle"} { append d "Cl$j q$j 0 ${L}p\n" }
            append d [string map [list "Vclk clk" "Vclk$j clk$j"] [flop::clock $info $cornername $n $r $P]] \n
            incr j
        }
        # D toggles mid-cycle: edge k captures k%2; the idle flop's D stays 0
        set ch {}
        for {set k 0} {$k < $n} {incr k} { lappend ch [expr {$flop::t0 + $k*$P - $P/2}] [expr {$k % 2}] }
        append d [flop::data $cornername 0 [lrange $ch 2 end] $rd] \n "Vdi didle 0 0\n"
        append d ".control\nrun\n"
        # edge 0 settles the cell; edge 1 makes Q rise, edge 2 makes it fall
        set ce [expr {[dict get $info edge] eq "rise" ? "RISE" : "FALL"}]
        foreach k {1 2} dir {rise fall} {
            set e [expr {$flop::t0 + $k*$P}]
            set td [expr {$e - $P/4}]
            set w1 [expr {$e - $P/4}]; set w2 [expr {$e + $P/4}]; set w3 [expr {$e + 3*$P/4}]
            for {set i 0} {$i <= [llength $loads]} {incr i} {
                if {$i < [llength $loads]} {
                    append d [format "meas tran d_%s_%d TRIG v(clk%d) VAL=%g %s=1 TD=%.5e TARG v(q%d) VAL=%g %s=1 TD=%.5e\n" \
                        $dir $i $i [expr {$v/2}] $ce $td $i [expr {$v/2}] [string toupper $dir] $td]
                    set a [expr {$dir eq "rise" ? 0.2 : 0.8}]; set b [expr {$dir eq "rise" ? 0.8 : 0.2}]
                    append d [format "meas tran t_%s_%d TRIG v(q%d) VAL=%g %s=1 TD=%.5e TARG v(q%d) VAL=%g %s=1 TD=%.5e\n" \
                        $dir $i $i [expr {$a*$v}] [string toupper $dir] $td $i [expr {$b*$v}] [string toupper $dir] $td]
                }
                append d "let p$i = -v(vdd$i)*i(vvdd$i) - v(clk$i)*i(vclk$i)\n"
                append d [format "meas tran e_%s_%d INTEG p%d FROM=%.5e TO=%.5e\n" $dir $i $i $w1 $w2]
                if {$i == [llength $loads]} {
                    append d [format "meas tran ef_%s_%d INTEG p%d FROM=%.5e TO=%.5e\n" $dir $i $i $w2 $w3]
                    append d [format "meas tran qc_%s INTEG i(vclk%d) FROM=%.5e TO=%.5e\n" $dir $i [expr {$e - $r/2 - 20e-12}] [expr {$e + $r/2 + 20e-12}]]
                    append d [format "meas tran qcf_%s INTEG i(vclk%d) FROM=%.5e TO=%.5e\n" $dir $i [expr {$e + $P/2 - $r/2 - 20e-12}] [expr {$e + $P/2 + $r/2 + 20e-12}]]
                }
            }
        }
        append d ".endc\n.tran 20p [format %.4e [expr {$flop::t0 + $n*$P}]]\n.end\n"
        lappend decks $d
    }
    set out {}
    set idle [llength $loads]
    # the clock pin's edges: the active one and the one half a cycle later
    set pe [expr {[dict get $info edge] eq "rise" ? {rise fall} : {fall rise}}]
    foreach res [spice::runall $decks] s $slews {
        foreach key [list qc_rise qcf_rise] { if {![dict exists $res $key]} { error "$cell $cornername: slew $s: no $key" } }
        # clock pin: charge drawn while it rises, returned while it falls;
        # internal energy with D idle, less the pin's own charging (the source
        # gives C V^2 as it rises, of which C V^2 / 2 charges the pin)
        foreach q [list qc_rise qcf_rise] e [list e_rise_$idle ef_rise_$idle] dir $pe {
            set c [expr {abs([dict get $res $q]) / $v}]
            dict lappend out clk_cap_$dir $c
            dict lappend out clk_power_$dir [expr {([dict get $res $e] + ($dir eq "rise" ? -1 : 1)*$c*$v*$v/2)*1e12}]
        }
        foreach dir {rise fall} {
            set dl {}; set tl {}; set pl {}
            set i 0
            foreach L $loads {
                foreach key [list d_${dir}_$i t_${dir}_$i e_${dir}_$i] {
                    if {![dict exists $res $key]} { error "$cell $cornername: slew $s load $L: no $key" }
                }
                lappend dl [expr {[dict get $res d_${dir}_$i]*1e9}]
                lappend tl [expr {[dict get $res t_${dir}_$i]*1e9}]
                # Q internal energy: the edge's energy less the idle flop's and,
                # for a rising Q, less the energy the load takes from the supply
                set e [expr {[dict get $res e_${dir}_$i] - [dict get $res e_${dir}_$idle]}]
                if {$dir eq "rise"} { set e [expr {$e - $L*1e-12*$v*$v}] }
                lappend pl [expr {$e*1e12}]
                incr i
            }
            dict lappend out cell_$dir $dl
            dict lappend out transition_$dir $tl
            dict lappend out q_power_$dir $pl
        }
    }
    return $out
}

# D pin: capacitance and internal energy per transition with the clock idle,
# one flop per data transition.
proc nldm::dpin {cell netlist cornername} {
    variable slews
    set info [cellinfo $cell]
    set v [dict get [corner $cornername] vdd]
    set inactive [expr {[dict get $info edge] eq "rise" ? 0 : $v}]
    set d [spice::head $cornername $netlist]
    set P 8e-9
    append d "Vclk clk 0 $inactive\n"
    set j 0
    foreach s $slews {
        set r [ramp $s]
        set conn [flop::conn $info {} vdd$j clk d$j q$j]
        append d "Vvdd$j vdd$j 0 $v\n" [spice::inst dut$j $netlist $cell $conn] \n
        append d [string map [list "Vd d" "Vd$j d$j"] [flop::data $cornername 0 [list 2e-9 1 [expr {2e-9 + $P/2}] 0] $r]] \n
        incr j
    }
    append d ".control\nrun\n"
    set j 0
    foreach s $slews {
        set r [ramp $s]
        foreach dir {rise fall} t [list 2e-9 [expr {2e-9 + $P/2}]] {
            append d "let pd$j = -v(vdd$j)*i(vvdd$j) - v(d$j)*i(vd$j)\n"
            append d [format "meas tran e_%s_%d INTEG pd%d FROM=%.5e TO=%.5e\n" $dir $j $j [expr {$t - $P/4}] [expr {$t + $P/4}]]
            append d [format "meas tran q_%s_%d INTEG i(vd%d) FROM=%.5e TO=%.5e\n" $dir $j $j [expr {$t - $r/2 - 20e-12}] [expr {$t + $r/2 + 20e-12}]]
        }
        incr j
    }
    append d ".endc\n.tran 10p [format %.4e [expr {2e-9 + $P}]]\n.end\n"
    set res [spice::run $d]
    set out {}
    set j 0
    foreach s $slews {
        foreach k [list e_rise_$j e_fall_$j q_rise_$j q_fall_$j] { if {![dict exists $res $k]} { error "$cell $cornername: D pin: no $k" } }
        set cr [expr {-[dict get $res q_rise_$j] / $v}]
        set cf [expr {[dict get $res q_fall_$j] / $v}]
        dict lappend out d_cap_rise $cr
        dict lappend out d_cap_fall $cf
        dict lappend out d_power_rise [expr {([dict get $res e_rise_$j] - $cr*$v*$v/2)*1e12}]
        dict lappend out d_power_fall [expr {([dict get $res e_fall_$j] + $cf*$v*$v/2)*1e12}]
        incr j
    }
    return $out
}

# Minimum clock pulse widths, high and low, at each constraint clock
# transition: the narrowest phase with which the flop still captures right,
# Tcq within 10% of nominal. Six searches, a task each (spice::parallel).
proc nldm::pulsewidth {cell netlist cornername} {
    variable cslews
    set tasks {}
    foreach phase {high low} {
        foreach s $cslews { lappend tasks [list {} [list nldm::pwsearch $cell $netlist $cornername $phase [ramp $s]]] }
    }
    set res [spice::parallel $tasks]
    set out {}
    foreach phase {high low} {
        foreach s $cslews {
            set res [lassign $res w]
            dict lappend out mpw_$phase [expr {$w*1e9}]
        }
    }
    return $out
}

# One phase's search by bisection between the clock ramp and half a period.
# A trial: edge 0 captures 0, the test edge 1 captures 1. A high-phase trial
# makes the active phase after edge 1 last w; a low-phase trial makes the
# inactive phase before edge 1 last w. Every other phase lasts L, and the data
# rises in the middle of the long phase before edge 1, clear of setup and hold.
proc nldm::pwsearch {cell netlist cornername phase r} {
    set info [cellinfo $cell]
    set v [dict get [corner $cornername] vdd]
    set rise [expr {[dict get $info edge] eq "rise"}]
    set a [expr {$rise ? 0 : $v}]
    set L [expr {[flop::period $cornername] + 4*$r}]
    set e0 $r
    set c [spice::head $cornername $netlist]
    append c [spice::inst dut $netlist $cell [flop::conn $info]] \n "Cload q 0 $flop::load\n"
    append c [spice::pwl clk clk [list 0 $a]] \n
    append c [flop::data $cornername 0 [list [expr {$phase eq "low" ? $e0 + $L/2 : $e0 + 1.5*$L}] 1]] \n
    set p [spice::session $c]
    try {
        flop::narrowest $r [expr {[flop::period $cornername]/2 + $r}] \
            [list nldm::pwtrial $p $phase $v $rise $r $L $e0] "$cell $cornername: a $phase clock phase"
    } finally {
        spice::endsession $p
    }
}
# One trial of pwsearch in session p with the phase w wide: {ok tcq}.
proc nldm::pwtrial {p phase v rise r L e0 w} {
    set a [expr {$rise ? 0 : $v}]; set b [expr {$v - $a}]
    # edge 0, its high phase, the low phase, edge 1, its high phase, the low phase
    set hi1 [expr {$phase eq "high" ? $w : $L}]
    set lo0 [expr {$phase eq "low" ? $w : $L}]
    set e1 [expr {$e0 + $L + $lo0}]
    set end [expr {$e1 + $hi1 + $L}]
    set pts [list 0 $a]
    foreach {e h} [list $e0 $L $e1 $hi1] {
        lappend pts [expr {$e - $r/2}] $a [expr {$e + $r/2}] $b [expr {$e + $h - $r/2}] $b [expr {$e + $h + $r/2}] $a
    }
    set cmd [spice::alterpwl clk $pts]
    append cmd "tran 25p [format %.5e $end]\n"
    append cmd [format "meas tran tcq TRIG v(clk) VAL=%g %s=1 TD=%.5e TARG v(q) VAL=%g RISE=1 TD=%.5e\n" \
        [expr {$v/2}] [expr {$rise ? "RISE" : "FALL"}] [expr {$e1 - $r}] [expr {$v/2}] [expr {$e1 - $r}]]
    append cmd [format "meas tran qend FIND v(q) AT=%.5e\ndestroy all" [expr {$end - $r}]]
    set res [spice::ask $p $cmd]
    set ok [expr {[dict exists $res tcq] && [dict exists $res qend] && [dict get $res qend] > 0.9*$v}]
    list $ok [expr {$ok ? [dict get $res tcq] : ""}]
}

# Constraint tables, related (clock) by constrained (data, or asynchronous
# pin) transition: setup and hold, and recovery and removal for a cell with an
# asynchronous reset or set. The fastest pair is searched over the whole
# cycle; the first row and column start from it, and the other entries from
# the sum of their row's and column's changes from it (constraints vary about
# additively with the two transitions). A search whose boundary lies outside
# its window widens it.
proc nldm::constraints {cell netlist cornername} {
    variable cslews
    set kinds [flop::kinds $cell]
    set s0 [lindex $cslews 0]
    set r0 [ramp $s0]
    set res [flop::search $cell $netlist $cornername [lmap kind $kinds {list $kind/$s0/$s0 $kind $r0 $r0}]]
    foreach stage {edge inner} {
        set specs {}
        foreach cs $cslews {
            foreach ds $cslews {
                if {($cs == $s0 || $ds == $s0) != ($stage eq "edge") || ($cs == $s0 && $ds == $s0)} continue
                set cr [ramp $cs]; set dr [ramp $ds]
                foreach kind $kinds {
                    set g [dict create halfwidth [expr {$stage eq "edge" ? 0.1e-9 + ($cr + $dr)/4 : 0.1e-9}]]
                    foreach de [edges $kind] {
                        set c [dict get $res $kind/$s0/$s0 $de]
                        if {$stage eq "inner"} {
                            set c [expr {[dict get $res $kind/$cs/$s0 $de] + [dict get $res $kind/$s0/$ds $de] - $c}]
                        }
                        dict set g $de $c
                    }
                    lappend specs [list $kind/$cs/$ds $kind $cr $dr $g]
                }
            }
        }
        set res [dict merge $res [flop::search $cell $netlist $cornername $specs]]
    }
    # the fastest pair is the comparison bench's
    set out [dict create bench [flop::bench $res /$s0/$s0]]
    foreach kind $kinds {
        foreach dir [edges $kind] {
            set rows {}
            foreach cs $cslews {
                set row {}
                foreach ds $cslews { lappend row [expr {[dict get $res $kind/$cs/$ds $dir]*1e9}] }
                lappend rows $row
            }
            dict set out ${kind}_$dir $rows
        }
    }
    return $out
}
# the constrained pin's edges a kind of constraint is searched for
proc nldm::edges {kind} { expr {$kind in {setup hold} ? {rise fall} : {rise}} }

# The asynchronous pin: its arc to Q (delay and transition by pin transition
# and load), its capacitance, and its minimum active pulse width at each
# constraint transition. Nothing for a cell without one.
proc nldm::async {cell netlist cornername} {
    variable slews; variable loads; variable cslews
    if {![llength [asyncpin [cellinfo $cell]]]} { return {} }
    set decks [lmap s $slews {flop::asyncdeck $cell $netlist $cornername [ramp $s] $loads}]
    set out {}
    set caps {}
    foreach res [spice::runall $decks] s $slews {
        set r [flop::asyncresult $cell $cornername $res $loads]
        dict lappend out async_delay [lmap x [dict get $r delay] {expr {$x*1e9}}]
        dict lappend out async_transition [lmap x [dict get $r transition] {expr {$x*1e9}}]
        lappend caps [dict get $r cap]
    }
    dict set out async_cap [expr {[tcl::mathop::+ {*}$caps] / [llength $caps]}]
    set pw [spice::parallel [lmap s $cslews {list {} [list flop::asyncpw $cell $netlist $cornername [ramp $s]]}]]
    dict set out async_mpw [lmap w $pw {expr {$w*1e9}}]
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "nldm.tcl"} {
    lassign $argv cell cornername netlist mag out
    if {[llength $argv] != 5} { puts stderr "usage: nldm.tcl cell corner netlist mag out"; exit 2 }
    if {[catch {set nldm::loads [nldm::loadindex $cell]} err]} { puts stderr "nldm: $err"; exit 2 }
    foreach f [list $netlist $mag] { if {![file exists $f]} { puts stderr "nldm: no file $f"; exit 2 } }
    if {[catch {
        set t [clock milliseconds]
        set r [dict create cell $cell corner $cornername slews $nldm::slews loads $nldm::loads cslews $nldm::cslews]
        set r [dict merge $r [nldm::arcs $cell $netlist $cornername] [nldm::dpin $cell $netlist $cornername] \
                   [nldm::constraints $cell $netlist $cornername] [nldm::pulsewidth $cell $netlist $cornername] \
                   [nldm::async $cell $netlist $cornername] \
                   [flop::leakage $cell $netlist $cornername]]
        dict set r area [flop::area $mag]
        dict set r seconds [expr {([clock milliseconds] - $t)/1000.0}]
    } err]} { puts stderr "nldm: $cell $cornername: $err"; exit 1 }
    spice::save $out $r
    puts "nldm: $cell $cornername done in [dict get $r seconds] s"
}
