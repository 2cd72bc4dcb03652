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
proc flop::clock {info cornername n {r {}} {P {}} {t0 {}}} {
    if {$P eq ""} { set P [period $cornername] }
    if {$t0 eq ""} { set t0 $flop::t0 }
    if {$r eq ""} { set r [ramp] }
    set v [dict get [corner $cornername] vdd]
    set lo 0; set hi $v
    if {[dict get $info edge] eq "fall"} { set lo $v; set hi 0 }
    set pts [list 0 $lo]
    for {set k 0} {$k < $n} {incr k} {
        set e [expr {$t0 + $k*$P}]
        lappend pts [expr {$e - $r/2}] $lo [expr {$e + $r/2}] $hi \
                    [expr {$e + $P/2 - $r/2}] $hi [expr {$e + $P/2 + $r/2}] $lo
    }
    spice::pwl clk clk $pts
}

# Data PWL from a list of {time value} changes (50% crossings), starting at v0.
proc flop::data {cornername v0 changes {r {}}} {
    if {$r eq ""} { set r [ramp] }
    spice::pwl d d [datapoints [dict get [corner $cornername] vdd] $v0 $changes $r]
}
proc flop::datapoints {v v0 changes r} {
    set pts [list 0 [expr {$v0*$v}]]
    set cur $v0
    foreach {t b} $changes {
        if {$b == $cur} continue
        lappend pts [expr {$t - $r/2}] [expr {$cur*$v}] [expr {$t + $r/2}] [expr {$b*$v}]
        set cur $b
    }
    return $pts
}

proc flop::deck {cell netlist cornername body tstop {tstep 10p}} {
    set info [cellinfo $cell]
    set d [spice::head $cornername $netlist]
    append d [spice::inst dut $netlist $cell [conn $info]] \n
    append d "Cload q 0 $flop::load\n"
    append d $body
    append d ".tran $tstep [format %.4e $tstop]\n.end\n"
    return $d
}

# Setup and hold by search. A trial is one simulation of two clock cycles: a
# prep edge captures the opposite of what the test edge should capture, then
# the data makes one transition at the swept time around the test edge.
#   setup: D takes its new value `delta` before the test edge; the flop must
#          capture it, with Tcq no more than 10% above the nominal Tcq.
#   hold:  D leaves the value being captured `delta` after the test edge; the
#          flop must still capture and keep the old value, Tcq again within 10%.
# Each data edge is searched by its own task (spice::parallel): a session on
# one circuit whose data source is altered from trial to trial. The first
# trial has the data far from the edge and gives the nominal Tcq; bisection
# then narrows [lo, hi] until it is `resolution` wide; the constraint is the
# hi end, the tightest passing time.

# Period for ramps cr (clock) and dr (data), 0-100% times.
proc flop::cycle {cornername cr dr} { expr {[period $cornername] + 4*max($cr, $dr)} }

# A trial's timing: prep edge at e0, test edge at et, the end of the run.
proc flop::trialtimes {P} {
    set e0 [expr {$P/4}]
    list $e0 [expr {$e0 + $P}] [expr {$e0 + 2*$P}]
}

# The circuit of the trials with clock ramp cr and data ramp dr, its data
# source a placeholder each trial replaces. Returns {circuit vdd P}.
proc flop::trialcircuit {cell netlist cornername cr dr} {
    set info [cellinfo $cell]
    set P [cycle $cornername $cr $dr]
    lassign [trialtimes $P] e0
    set c [spice::head $cornername $netlist]
    append c [spice::inst dut $netlist $cell [conn $info]] \n
    append c "Cload q 0 $flop::load\n"
    append c [clock $info $cornername 2 $cr $P $e0] \n
    append c [data $cornername 0 {} $dr] \n
    list $c [dict get [corner $cornername] vdd] $P
}

# One trial in session p: a `kind` trial of data edge `de`, the data `delta`
# from the test edge. Returns {ok tcq}: right value captured and kept, no
# glitch, Tcq within the push-out of tnom (not judged when tnom is empty).
proc flop::trial {p info kind de delta v P dr tnom tstep} {
    lassign [trialtimes $P] e0 et tend
    # setup trials: a rising D gives a rising Q; hold trials: the opposite
    set q [expr {($kind eq "setup") == ($de eq "rise")}]
    set prep [expr {!$q}]
    if {$kind eq "setup"} {
        set ch [list [expr {$et - $delta}] $q]
    } else {
        set ch [list [expr {$e0 + $P/2}] $q [expr {$et + $delta}] $prep]
    }
    set pts [datapoints $v $prep $ch $dr]
    set ce [expr {[dict get $info edge] eq "rise" ? "RISE" : "FALL"}]
    set td [expr {$et - $P/4}]
    set cmd "alter @vd\[pwl\] = \[ [join [lmap x $pts {format %.6e $x}]] \]\n"
    append cmd "tran $tstep [format %.5e $tend]\n"
    append cmd [format "meas tran tcq TRIG v(clk) VAL=%g %s=1 TD=%.5e TARG v(q) VAL=%g %s=1 TD=%.5e\n" \
        [expr {$v/2}] $ce $td [expr {$v/2}] [expr {$q ? "RISE" : "FALL"}] $td]
    append cmd [format "meas tran back WHEN v(q)=%g %s=1 TD=%.5e\n" [expr {$v/2}] [expr {$q ? "FALL" : "RISE"}] $et]
    append cmd [format "meas tran qend FIND v(q) AT=%.5e\n" [expr {$et + 0.9*$P}]]
    append cmd "destroy all"
    set res [spice::ask $p $cmd]
    if {![dict exists $res tcq] || ![dict exists $res qend]} { return [list 0 {}] }
    set t [dict get $res tcq]
    set end [dict get $res qend]
    set ok [expr {$q ? $end > 0.9*$v : $end < 0.1*$v}]
    if {[dict exists $res back] && [dict get $res back] < $et + 0.9*$P} { set ok 0 }
    if {$tnom ne "" && $t > $flop::pushout * $tnom} { set ok 0 }
    list $ok $t
}

# Search one data edge in session p. window is {lo hi} to start from, or {}
# for the whole cycle; the boundary may lie outside a given window, which
# then widens. Returns {constraint tnom}.
proc flop::edgesearch {p cell cornername kind de v P dr window res tstep} {
    set hi0 [expr {0.4*$P - $dr}]
    set try [list flop::trial $p [cellinfo $cell] $kind $de]
    set args [list $v $P $dr]
    lassign [{*}$try $hi0 {*}$args {} $tstep] ok tnom
    if {!$ok} { error "$cell $cornername: $kind $de fails even with the data [format %.0f [expr {$hi0*1e12}]] ps from the edge" }
    if {[llength $window]} {
        lassign $window lo hi
        set lo [expr {max(-$hi0, $lo)}]; set hi [expr {min($hi0, $hi)}]
        # the boundary below the window: widen downwards
        while {[lindex [{*}$try $lo {*}$args $tnom $tstep] 0]} {
            if {$lo <= -$hi0 + 1e-15} { error "$cell $cornername: $kind $de passes even at [format %.0f [expr {$lo*1e12}]] ps" }
            lassign [list [expr {max(-$hi0, $lo - 2*($hi - $lo))}] $lo] lo hi
        }
        # the boundary above it: widen upwards (hi0 passed as the nominal)
        while {$hi < $hi0 && ![lindex [{*}$try $hi {*}$args $tnom $tstep] 0]} {
            lassign [list $hi [expr {min($hi0, $hi + 2*($hi - $lo))}]] lo hi
        }
    } else {
        set lo [expr {-$hi0}]; set hi $hi0
    }
    while {$hi - $lo > $res} {
        set mid [expr {($lo + $hi)/2}]
        if {[lindex [{*}$try $mid {*}$args $tnom $tstep] 0]} { set hi $mid } else { set lo $mid }
    }
    list $hi $tnom
}

# The searches of one pair of ramps (a task): one session, its data source
# altered for every trial of every search. jobs: a list of {kind de window}.
proc flop::pairsearch {cell netlist cornername cr dr jobs tstep} {
    lassign [trialcircuit $cell $netlist $cornername $cr $dr] circuit v P
    set p [spice::session $circuit]
    try {
        set out {}
        foreach job $jobs {
            lassign $job kind de window
            lappend out [edgesearch $p $cell $cornername $kind $de $v $P $dr $window $flop::resolution $tstep]
        }
    } finally {
        spice::endsession $p
    }
    return $out
}

# Run searches concurrently, a task per pair of ramps. specs: a list of
# {key kind cr dr ?guess?} where guess, if given, is {rise C fall C halfwidth
# H}: start from C +- H instead of the whole cycle. Returns a dict key ->
# {rise C fall C tcq_rise T tcq_fall T}: the constraint for each data edge,
# and the nominal Tcq of the output edge it causes.
proc flop::search {cell netlist cornername specs {tstep 25p}} {
    set pairs {}
    foreach spec $specs {
        lassign $spec key kind cr dr guess
        foreach de {rise fall} {
            set w {}
            if {$guess ne ""} {
                set c [dict get $guess $de]; set h [dict get $guess halfwidth]
                set w [list [expr {$c - $h}] [expr {$c + $h}]]
            }
            dict lappend pairs [list $cr $dr] [list $kind $de $w]
            dict lappend keys [list $cr $dr] [list $key $kind $de]
        }
    }
    set tasks {}
    dict for {pair jobs} $pairs {
        lappend tasks [list {} [list flop::pairsearch $cell $netlist $cornername {*}$pair $jobs $tstep]]
    }
    set out {}
    foreach pair [dict keys $pairs] res [spice::parallel $tasks] {
        foreach k [dict get $keys $pair] r $res {
            lassign $k key kind de
            lassign $r c tnom
            dict set out $key $de $c
            # setup trials: a rising D gives a rising Q; hold trials: the opposite
            set qe [expr {($kind eq "setup") == ($de eq "rise") ? "rise" : "fall"}]
            dict set out $key tcq_$qe $tnom
        }
    }
    return $out
}

# Setup, hold and Tcq with the comparison bench's transitions.
proc flop::constraints {cell netlist cornername} {
    set r [ramp]
    set res [search $cell $netlist $cornername [list [list setup setup $r $r] [list hold hold $r $r]] 10p]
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
