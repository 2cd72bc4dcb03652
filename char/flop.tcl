# Flip-flop benches: Tcq, setup and hold by search with the 10% Tcq push-out
# criterion, energy per cycle, leakage, and random-data capture. Every bench
# drives the cell the same way whether it is a cedar cell or a kit reference.
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] .. cells library.tcl]

namespace eval flop {
    # input transition (10-90%) and output load for every comparison bench
    variable slew 60e-12
    variable load 5e-15
    # clock period per corner section; the first active edge is at t0
    variable period {tt 2.5e-9 ss 3.5e-9 ff 2e-9}
    variable t0 2e-9
    variable pushout 1.10
    variable trials 4
    variable resolution 2e-12
}

proc flop::ramp {} { expr {$flop::slew / 0.8} }
proc flop::period {cornername} { dict get $flop::period [dict get [corner $cornername] section] }

# Connections of a flop instance: supplies, bulks, clock, data, output.
proc flop::conn {info} {
    dict create VPWR vdd VGND 0 VPB vdd VNB 0 \
        [dict get $info clock] clk [dict get $info data] d [dict get $info output] q
}

# Clock PWL: active edges (50% crossings) at t0 + k*P, k = 0..n-1. For a
# falling-edge flop the waveform is inverted.
proc flop::clock {info cornername n {r {}} {P {}}} {
    if {$P eq ""} { set P [period $cornername] }
    if {$r eq ""} { set r [ramp] }
    set v [dict get [corner $cornername] vdd]
    set lo 0; set hi $v
    if {[dict get $info edge] eq "fall"} { set lo $v; set hi 0 }
    set pts [list 0 $lo]
    for {set k 0} {$k < $n} {incr k} {
        set e [expr {$flop::t0 + $k*$P}]
        lappend pts [expr {$e - $r/2}] $lo [expr {$e + $r/2}] $hi \
                    [expr {$e + $P/2 - $r/2}] $hi [expr {$e + $P/2 + $r/2}] $lo
    }
    spice::pwl clk clk $pts
}

# Data PWL from a list of {time value} changes (50% crossings), starting at v0.
proc flop::data {cornername v0 changes {r {}}} {
    set v [dict get [corner $cornername] vdd]
    if {$r eq ""} { set r [ramp] }
    set pts [list 0 [expr {$v0*$v}]]
    set cur $v0
    foreach {t b} $changes {
        if {$b == $cur} continue
        lappend pts [expr {$t - $r/2}] [expr {$cur*$v}] [expr {$t + $r/2}] [expr {$b*$v}]
        set cur $b
    }
    spice::pwl d d $pts
}

proc flop::deck {cell netlist cornername body tstop {tstep 5p}} {
    set info [cellinfo $cell]
    set d [spice::head $cornername $netlist]
    append d [spice::inst dut $netlist $cell [conn $info]] \n
    append d "Cload q 0 $flop::load\n"
    append d $body
    append d ".tran $tstep [format %.4e $tstop]\n.end\n"
    return $d
}

# Setup and hold by search. A trial is two clock cycles: a prep edge captures
# the opposite of what the test edge should capture, so every trial starts
# from the same state whatever the trial before it did; then the data makes
# one transition at the swept time around the test edge.
#   setup: D takes its new value `delta` before the test edge; the flop must
#          capture it, with Tcq no more than 10% above the nominal Tcq.
#   hold:  D leaves the value being captured `delta` after the test edge; the
#          flop must still capture and keep the old value, Tcq again within 10%.
# Trials for a rising and a falling data edge share a deck. The first trial of
# each edge has its data far from the edge and gives the nominal Tcq. A search
# narrows [lo, hi] K-fold per deck until it is `resolution` wide; the
# constraint is the hi end, the tightest passing time.

# Period for ramps cr (clock) and dr (data), 0-100% times.
proc flop::cycle {cornername cr dr} { expr {[period $cornername] + 4*max($cr, $dr)} }

# One deck for `kind`: rising-edge trials rdeltas then falling-edge trials
# fdeltas. Returns {deck vdd P}; trial k's measurements are tcq$k, back$k, qend$k.
proc flop::trialdeck {cell netlist cornername kind rdeltas fdeltas cr dr {tstep 5p}} {
    set info [cellinfo $cell]
    set P [cycle $cornername $cr $dr]
    set v [dict get [corner $cornername] vdd]
    set ce [expr {[dict get $info edge] eq "rise" ? "RISE" : "FALL"}]
    set trials {}
    foreach r $rdeltas { lappend trials rise $r }
    foreach f $fdeltas { lappend trials fall $f }
    set changes {}
    set meas ""
    set k 0
    set v0 {}
    foreach {dedge delta} $trials {
        set ep [expr {$flop::t0 + (2*$k + 1)*$P}]
        set et [expr {$ep + $P}]
        if {$kind eq "setup"} {
            set q [expr {$dedge eq "rise"}]
            set prep [expr {!$q}]
            lappend changes [expr {$ep - $P/2}] $prep [expr {$et - $delta}] $q
        } else {
            set q [expr {$dedge ne "rise"}]
            set prep [expr {!$q}]
            lappend changes [expr {$ep - $P/2}] $prep [expr {$ep + $P/2}] $q [expr {$et + $delta}] $prep
        }
        if {$v0 eq ""} { set v0 $prep }
        set td [expr {$et - $P/4}]
        append meas [format "meas tran tcq%d TRIG v(clk) VAL=%g %s=1 TD=%.5e TARG v(q) VAL=%g %s=1 TD=%.5e\n" \
            $k [expr {$v/2}] $ce $td [expr {$v/2}] [expr {$q ? "RISE" : "FALL"}] $td]
        append meas [format "meas tran back%d WHEN v(q)=%g %s=1 TD=%.5e\n" $k [expr {$v/2}] [expr {$q ? "FALL" : "RISE"}] $et]
        append meas [format "meas tran qend%d FIND v(q) AT=%.5e\n" $k [expr {$et + 0.9*$P}]]
        incr k
    }
    set n [expr {2*$k + 1}]
    set body "[clock $info $cornername $n $cr $P]\n[data $cornername $v0 $changes $dr]\n"
    append body ".control\nrun\n$meas.endc\n"
    list [deck $cell $netlist $cornername $body [expr {$flop::t0 + $n*$P}] $tstep] $v $P
}

# Judge trial k: right value captured and kept, no glitch, not pushed out.
proc flop::trial {res k v q tnom P} {
    if {![dict exists $res tcq$k] || ![dict exists $res qend$k]} { return [list 0 {}] }
    set t [dict get $res tcq$k]
    set end [dict get $res qend$k]
    set ok [expr {$q ? $end > 0.9*$v : $end < 0.1*$v}]
    if {[dict exists $res back$k] && [dict get $res back$k] < $flop::t0 + (2*$k + 2.9)*$P} { set ok 0 }
    if {$tnom ne "" && $t > $flop::pushout * $tnom} { set ok 0 }
    list $ok $t
}

# Run searches concurrently. specs: a list of {key kind cr dr ?guess?} where
# guess, if given, is {rise C fall C halfwidth H}: start from C +- H instead of
# the whole cycle, widening whenever the boundary turns out to lie outside.
# Returns a dict key -> {rise C fall C tcq_rise T tcq_fall T}: the constraint
# for each data edge, and the nominal Tcq of the output edge it causes.
proc flop::search {cell netlist cornername specs {tstep 25p}} {
    set K $flop::trials
    set S {}
    foreach spec $specs {
        lassign $spec key kind cr dr guess
        set P [cycle $cornername $cr $dr]
        set hi0 [expr {0.4*$P - $dr}]
        foreach de {rise fall} {
            if {$guess ne ""} {
                set c [dict get $guess $de]; set h [dict get $guess halfwidth]
                set lo [expr {max(-$hi0, $c - $h)}]; set hi [expr {min($hi0, $c + $h)}]
            } else { set lo [expr {-$hi0}]; set hi $hi0 }
            dict set S $key $de [dict create lo $lo hi $hi tnom {} checklo 1 checkhi [expr {$hi < $hi0}]]
        }
        dict set S $key spec $spec
        dict set S $key hi0 $hi0
    }
    while 1 {
        set decks {}; set jobs {}
        dict for {key st} $S {
            lassign [dict get $st spec] - kind cr dr
            set hi0 [dict get $st hi0]
            set open 0
            set pts {}
            foreach de {rise fall} {
                set s [dict get $st $de]
                set lo [dict get $s lo]; set hi [dict get $s hi]
                if {$hi - $lo > $flop::resolution || [dict get $s checklo] || [dict get $s checkhi]} { set open 1 }
                # trial 0: nominal; then the ends still to be confirmed; then interior points
                set ds [list $hi0]
                if {[dict get $s checklo]} { lappend ds $lo }
                if {[dict get $s checkhi]} { lappend ds $hi }
                for {set j 1} {$j <= $K} {incr j} { lappend ds [expr {$lo + ($hi-$lo)*$j/($K+1.0)}] }
                dict set pts $de $ds
            }
            if {!$open} continue
            set rd [dict get $pts rise]; set fd [dict get $pts fall]
            lassign [trialdeck $cell $netlist $cornername $kind $rd $fd $cr $dr $tstep] deck v P
            lappend decks $deck
            lappend jobs [list $key $kind $rd $fd $v $P]
        }
        if {![llength $decks]} break
        foreach res [spice::runall $decks] job $jobs {
            lassign $job key kind rd fd v P
            set hi0 [dict get $S $key hi0]
            foreach de {rise fall} ds [list $rd $fd] off [list 0 [llength $rd]] {
                set s [dict get $S $key $de]
                set q [expr {($kind eq "setup") == ($de eq "rise")}]
                lassign [trial $res $off $v $q {} $P] ok tnom
                if {!$ok} { error "$cell $cornername: $kind $de fails even with the data [format %.0f [expr {$hi0*1e12}]] ps from the edge" }
                if {[dict get $s tnom] eq ""} { dict set s tnom $tnom }
                set tnom [dict get $s tnom]
                set lo [dict get $s lo]; set hi [dict get $s hi]
                set i 1
                set widened 0
                if {[dict get $s checklo]} {
                    lassign [trial $res [expr {$off + $i}] $v $q $tnom $P] ok
                    if {$ok} {
                        if {$lo <= -$hi0 + 1e-15} { error "$cell $cornername: $kind $de passes even at [format %.0f [expr {$lo*1e12}]] ps" }
                        # the boundary is below the window: widen downwards
                        dict set s hi $lo
                        dict set s lo [expr {max(-$hi0, $lo - 2*($hi - $lo))}]
                        set widened 1
                    } else { dict set s checklo 0 }
                    incr i
                }
                if {[dict get $s checkhi]} {
                    lassign [trial $res [expr {$off + $i}] $v $q $tnom $P] ok
                    if {!$ok && !$widened} {
                        # the boundary is above the window: widen upwards
                        dict set s lo $hi
                        dict set s hi [expr {min($hi0, $hi + 2*($hi - $lo))}]
                        dict set s checkhi [expr {[dict get $s hi] < $hi0}]
                        dict set s checklo 0
                        set widened 1
                    } elseif {$ok} { dict set s checkhi 0 }
                    incr i
                }
                if {!$widened && !([dict get $s checklo] || [dict get $s checkhi]) && $hi - $lo > $flop::resolution} {
                    set newlo $lo; set newhi $hi
                    for {} {$i < [llength $ds]} {incr i} {
                        set x [lindex $ds $i]
                        if {$x <= $lo || $x >= $hi} continue
                        lassign [trial $res [expr {$off + $i}] $v $q $tnom $P] ok
                        if {$ok} { set newhi [expr {min($newhi, $x)}]; break } else { set newlo $x }
                    }
                    dict set s lo $newlo
                    dict set s hi $newhi
                }
                dict set S $key $de $s
            }
        }
    }
    set out {}
    dict for {key st} $S {
        set k [dict get $st spec]
        set kind [lindex $k 1]
        set r [dict create rise [dict get $st rise hi] fall [dict get $st fall hi]]
        # setup trials: a rising D gives a rising Q; hold trials: the opposite
        if {$kind eq "setup"} {
            dict set r tcq_rise [dict get $st rise tnom]; dict set r tcq_fall [dict get $st fall tnom]
        } else {
            dict set r tcq_rise [dict get $st fall tnom]; dict set r tcq_fall [dict get $st rise tnom]
        }
        dict set out $key $r
    }
    return $out
}

# Setup, hold and Tcq with the comparison bench's transitions.
proc flop::constraints {cell netlist cornername} {
    set r [ramp]
    set res [search $cell $netlist $cornername [list [list setup setup $r $r] [list hold hold $r $r]] 5p]
    dict create setup_rise [dict get $res setup rise] setup_fall [dict get $res setup fall] \
        hold_rise [dict get $res hold rise] hold_fall [dict get $res hold fall] \
        tcq_rise [dict get $res setup tcq_rise] tcq_fall [dict get $res setup tcq_fall]
}

# Energy per cycle over n cycles: data toggling every cycle, and idle at 0 and at 1.
# Counts the supply and the clock and data sources (the charge into the pins).
proc flop::energy {cell netlist cornername {n 16}} {
    set info [cellinfo $cell]
    set P [period $cornername]
    set v [dict get [corner $cornername] vdd]
    set t1 [expr {$flop::t0 + 2*$P - $P/4}]
    set t2 [expr {$t1 + $n*$P}]
    set decks {}
    foreach mode {toggle idle0 idle1} {
        set changes {}
        set v0 [expr {$mode eq "idle1"}]
        if {$mode eq "toggle"} {
            for {set k 0} {$k < $n + 3} {incr k} { lappend changes [expr {$flop::t0 + $k*$P + $P/2}] [expr {($k+1) % 2}] }
        }
        set body "[clock $info $cornername [expr {$n + 3}]]\n[data $cornername $v0 $changes]\n"
        append body ".control\nrun\n"
        append body "let pw = -v(vdd)*i(vvdd) - v(clk)*i(vclk) - v(d)*i(vd)\n"
        append body [format "meas tran e INTEG pw FROM=%.5e TO=%.5e\n" $t1 $t2]
        append body ".endc\n"
        lappend decks [deck $cell $netlist $cornername $body [expr {$t2 + $P}] 10p]
    }
    set out {}
    foreach res [spice::runall $decks] mode {toggle idle0 idle1} {
        if {![dict exists $res e]} { error "$cell $cornername: no energy measured ($mode)" }
        dict set out energy_$mode [expr {[dict get $res e] / $n}]
    }
    return $out
}

# Leakage power in four states: Q 0 and 1, each with the clock idle low and
# high. Each state rests 1 us (internal nodes settle over hundreds of ns) and
# the supply current is averaged over its last 100 ns.
proc flop::leakage {cell netlist cornername} {
    set info [cellinfo $cell]
    set rest 1e-6
    set v [dict get [corner $cornername] vdd]
    set r [ramp]
    set inactive [expr {[dict get $info edge] eq "rise" ? 0 : $v}]
    set active [expr {$v - $inactive}]
    # capture 0, rest active then inactive, capture 1, rest active then inactive
    set e0 2e-9
    set e1 [expr {$e0 + 2*$rest}]
    set pts [list 0 $inactive]
    foreach e [list $e0 $e1] {
        lappend pts [expr {$e - $r/2}] $inactive [expr {$e + $r/2}] $active \
            [expr {$e + $rest}] $active [expr {$e + $rest + $r}] $inactive
    }
    set body "[spice::pwl clk clk $pts]\n"
    append body "[data $cornername 0 [list [expr {$e0 + $rest + 50e-9}] 1]]\n"
    append body ".control\nrun\n"
    set i 0
    foreach end [list [expr {$e0 + $rest}] $e1 [expr {$e1 + $rest}] [expr {$e1 + 2*$rest}]] {
        append body [format "meas tran i%d AVG i(vvdd) FROM=%.6e TO=%.6e\n" $i [expr {$end - 100e-9}] [expr {$end - 1e-9}]]
        incr i
    }
    append body ".endc\n"
    set res [spice::run [deck $cell $netlist $cornername $body [expr {$e1 + 2*$rest}] 100p]]
    set out {}
    set sum 0
    foreach i {0 1 2 3} state {q0_active q0_inactive q1_active q1_inactive} {
        if {![dict exists $res i$i]} { error "$cell $cornername: leakage state $state not measured" }
        set p [expr {-[dict get $res i$i]*$v}]
        dict set out leakage_$state $p
        set sum [expr {$sum + $p}]
    }
    dict set out leakage [expr {$sum / 4}]
    return $out
}

# Random data: n bits, one per cycle, changing mid-cycle away from the edge;
# returns the bits driven and the Q sampled before each next edge.
proc flop::capture {cell netlist cornername bits} {
    set info [cellinfo $cell]
    set P [period $cornername]
    set v [dict get [corner $cornername] vdd]
    set changes {}
    for {set k 1} {$k < [llength $bits]} {incr k} {
        lappend changes [expr {$flop::t0 + ($k - 1)*$P + $P/2}] [lindex $bits $k]
    }
    set body "[clock $info $cornername [llength $bits]]\n[data $cornername [lindex $bits 0] $changes]\n"
    append body ".control\nrun\n"
    for {set k 0} {$k < [llength $bits]} {incr k} {
        append body [format "meas tran s%d FIND v(q) AT=%.5e\n" $k [expr {$flop::t0 + $k*$P + 0.9*$P}]]
    }
    append body ".endc\n"
    set res [spice::run [deck $cell $netlist $cornername $body [expr {$flop::t0 + [llength $bits]*$P}]]]
    set q {}
    for {set k 0} {$k < [llength $bits]} {incr k} {
        if {![dict exists $res s$k]} { lappend q x; continue }
        set s [dict get $res s$k]
        lappend q [expr {$s > 0.9*$v ? 1 : ($s < 0.1*$v ? 0 : "x")}]
    }
    return $q
}

proc flop::area {magfile} {
    set f [open $magfile]; set txt [read $f]; close $f
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $txt - x1 y1 x2 y2]} { error "no FIXED_BBOX in $magfile" }
    set unit [expr {[regexp -line {^magscale 1 2$} $txt] ? 0.005 : 0.01}]
    expr {($x2-$x1)*$unit * ($y2-$y1)*$unit}
}
