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
    variable cslews {0.01 0.5 1.5}
}
# the tables' constraints to 5 ps (the comparison bench searches to 2 ps)
set flop::resolution 5e-12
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
        set P [expr {10e-9 + 4*$r}]
        set n 5
        set d [spice::head $cornername $netlist]
        set j 0
        foreach L [concat $loads idle] {
            set conn [dict create VPWR vdd$j VGND 0 VPB vdd$j VNB 0 \
                [dict get $info clock] clk$j [dict get $info data] [expr {$L eq "idle" ? "didle" : "d"}] \
                [dict get $info output] q$j]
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
        # edge 3 makes Q rise, edge 4 makes it fall
        foreach k {3 4} dir {rise fall} {
            set e [expr {$flop::t0 + $k*$P}]
            set td [expr {$e - $P/4}]
            set w1 [expr {$e - $P/4}]; set w2 [expr {$e + $P/4}]; set w3 [expr {$e + 3*$P/4}]
            for {set i 0} {$i <= [llength $loads]} {incr i} {
                if {$i < [llength $loads]} {
                    append d [format "meas tran d_%s_%d TRIG v(clk%d) VAL=%g RISE=1 TD=%.5e TARG v(q%d) VAL=%g %s=1 TD=%.5e\n" \
                        $dir $i $i [expr {$v/2}] $td $i [expr {$v/2}] [string toupper $dir] $td]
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
        append d ".endc\n.tran 10p [format %.4e [expr {$flop::t0 + $n*$P}]]\n.end\n"
        lappend decks $d
    }
    set out {}
    set idle [llength $loads]
    foreach res [spice::runall $decks] s $slews {
        foreach key [list qc_rise qcf_rise] { if {![dict exists $res $key]} { error "$cell $cornername: slew $s: no $key" } }
        # clock pin: charge drawn while it rises, returned while it falls
        set crise [expr {-[dict get $res qc_rise] / $v}]
        set cfall [expr {[dict get $res qcf_rise] / $v}]
        dict lappend out clk_cap_rise $crise
        dict lappend out clk_cap_fall $cfall
        # clock pin internal energy with D idle, less the pin's own charging
        dict lappend out clk_power_rise [expr {([dict get $res e_rise_$idle] - $crise*$v*$v/2)*1e12}]
        dict lappend out clk_power_fall [expr {([dict get $res ef_rise_$idle] + $cfall*$v*$v/2)*1e12}]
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
        set conn [dict create VPWR vdd$j VGND 0 VPB vdd$j VNB 0 \
            [dict get $info clock] clk [dict get $info data] d$j [dict get $info output] q$j]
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
    append d ".endc\n.tran 5p [format %.4e [expr {2e-9 + $P}]]\n.end\n"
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
# Tcq within 10% of nominal. All six searches advance together, a deck each.
proc nldm::pulsewidth {cell netlist cornername} {
    variable cslews
    set v [dict get [corner $cornername] vdd]
    set res 10e-12
    set S {}
    foreach s $cslews {
        set r [ramp $s]
        foreach phase {high low} {
            dict set S $phase/$s [dict create r $r lo $r hi [expr {[flop::period $cornername]/2 + $r}] tnom {}]
        }
    }
    while 1 {
        set decks {}; set keys {}; set wss {}
        dict for {key st} $S {
            dict with st {}
            if {$hi - $lo <= $res} continue
            # widest first: a failed trial leaves Q wrong for the next, and
            # every narrower width fails too
            set ws [list $hi]
            for {set j $flop::trials} {$j >= 1} {incr j -1} { lappend ws [expr {$lo + ($hi-$lo)*$j/($flop::trials+1.0)}] }
            lappend decks [pwdeck $cell $netlist $cornername [lindex [split $key /] 0] $ws $r]
            lappend keys $key; lappend wss $ws
        }
        if {![llength $decks]} break
        foreach out [spice::runall $decks] key $keys ws $wss {
            set st [dict get $S $key]
            set k 1
            foreach w $ws {
                lassign [flop::trial $out $k $v [expr {$k % 2}] [dict get $st tnom] 0] ok t
                if {$k == 1} {
                    if {!$ok} { error "$cell $cornername: fails even with a $key ns clock phase of [format %.0f [expr {$w*1e12}]] ps" }
                    if {[dict get $st tnom] eq ""} { dict set st tnom $t }
                } elseif {$ok} { dict set st hi $w } else { dict set st lo $w; break }
                incr k
            }
            dict set S $key $st
        }
    }
    set out {}
    foreach phase {high low} {
        foreach s $cslews { dict lappend out mpw_$phase [expr {[dict get $S $phase/$s hi]*1e9}] }
    }
    return $out
}

# A deck of pulse-width trials. Edge 0 captures 0; trial k = 1.. tests edge k,
# which captures k%2 so that Q toggles. A high-phase trial makes the active
# phase after edge k last w; a low-phase trial makes the inactive phase before
# edge k last w. Every other phase lasts L and the data changes in the middle
# of the long phase before each edge, clear of setup and hold.
proc nldm::pwdeck {cell netlist cornername phase widths r} {
    set info [cellinfo $cell]
    set v [dict get [corner $cornername] vdd]
    set rise [expr {[dict get $info edge] eq "rise"}]
    set a [expr {$rise ? 0 : $v}]; set b [expr {$v - $a}]
    set L [expr {[flop::period $cornername] + 4*$r}]
    # phases: the high phase after edge k and the low phase before edge k
    set n [llength $widths]
    set e $flop::t0
    set pts [list 0 $a [expr {$e - $r/2}] $a [expr {$e + $r/2}] $b]
    set ch {}
    set meas ""
    for {set k 0} {$k <= $n} {incr k} {
        # this edge's high phase, then the low phase before edge k+1
        set hi [expr {$phase eq "high" && $k >= 1 ? [lindex $widths [expr {$k-1}]] : $L}]
        set lo [expr {$phase eq "low" && $k < $n ? [lindex $widths $k] : $L}]
        set f [expr {$e + $hi}]
        set next [expr {$f + $lo}]
        lappend pts [expr {$f - $r/2}] $b [expr {$f + $r/2}] $a [expr {$next - $r/2}] $a [expr {$next + $r/2}] $b
        if {$k >= 1} {
            set q [expr {$k % 2}]
            set td [expr {$e - $r}]
            append meas [format "meas tran tcq%d TRIG v(clk) VAL=%g %s=1 TD=%.5e TARG v(q) VAL=%g %s=1 TD=%.5e\n" \
                $k [expr {$v/2}] [expr {$rise ? "RISE" : "FALL"}] $td [expr {$v/2}] [expr {$q ? "RISE" : "FALL"}] $td]
            append meas [format "meas tran qend%d FIND v(q) AT=%.5e\n" $k [expr {$next - $r}]]
        }
        # data for edge k+1 changes in the middle of the long phase before it
        if {$k < $n} { lappend ch [expr {$phase eq "low" ? $e + $hi/2 : $f + $lo/2}] [expr {($k+1) % 2}] }
        set e $next
    }
    set body "[spice::pwl clk clk $pts]\n[flop::data $cornername 0 $ch]\n.control\nrun\n$meas.endc\n"
    flop::deck $cell $netlist $cornername $body $e 25p
}

# Setup and hold tables: related (clock) by constrained (data) transition.
# The fastest pair is searched over the whole cycle; the others start from it,
# shifted by the difference of the half ramps, and widen if they must.
proc nldm::constraints {cell netlist cornername} {
    variable cslews
    set s0 [lindex $cslews 0]
    set r0 [ramp $s0]
    set specs {}
    foreach kind {setup hold} { lappend specs [list $kind/$s0/$s0 $kind $r0 $r0] }
    set res [flop::search $cell $netlist $cornername $specs]
    set specs {}
    foreach cs $cslews {
        foreach ds $cslews {
            if {$cs == $s0 && $ds == $s0} continue
            set cr [ramp $cs]; set dr [ramp $ds]
            foreach kind {setup hold} {
                set shift [expr {($kind eq "setup" ? 1 : -1) * ($dr - $cr)/2}]
                set g [dict create halfwidth [expr {0.15e-9 + ($cr + $dr)/4}]]
                foreach de {rise fall} { dict set g $de [expr {[dict get $res $kind/$s0/$s0 $de] + $shift}] }
                lappend specs [list $kind/$cs/$ds $kind $cr $dr $g]
            }
        }
    }
    set res [dict merge $res [flop::search $cell $netlist $cornername $specs]]
    set out {}
    foreach kind {setup hold} {
        foreach dir {rise fall} {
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
                   [flop::leakage $cell $netlist $cornername]]
        dict set r area [flop::area $mag]
        dict set r seconds [expr {([clock milliseconds] - $t)/1000.0}]
    } err]} { puts stderr "nldm: $cell $cornername: $err"; exit 1 }
    spice::save $out $r
    puts "nldm: $cell $cornername done in [dict get $r seconds] s"
}
