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
    # constraints by bisection to 5 ps, trials at 25 ps steps (char/nldm.tcl's
    # tables and the comparison bench alike)
    variable resolution 5e-12
}

proc flop::ramp {} { expr {$flop::slew / 0.8} }
proc flop::period {cornername} { dict get $flop::period [dict get [corner $cornername] section] }

# Connections of a flop instance: supplies, bulks, clock, data, output, and
# an asynchronous reset or set pin on `async` (tied inactive, to the supply,
# by default).
proc flop::conn {info {async {}} {vdd vdd} {clk clk} {d d} {q q}} {
    if {$async eq ""} { set async $vdd }
    set c [dict create VPWR $vdd VGND 0 VPB $vdd VNB 0 \
        [dict get $info clock] $clk [dict get $info data] $d [dict get $info output] $q]
    lassign [asyncpin $info] apin
    if {$apin ne ""} { dict set c $apin $async }
    return $c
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

proc flop::deck {cell netlist cornername body tstop {tstep 10p} {async {}}} {
    set info [cellinfo $cell]
    set d [spice::head $cornername $netlist]
    append d [spice::inst dut $netlist $cell [conn $info $async]] \n
    append d "Cload q 0 $flop::load\n"
    append d $body
    append d ".tran $tstep [format %.4e $tstop]\n.end\n"
    return $d
}

# Setup, hold, recovery and removal by search. A trial is one simulation of
# two clock cycles, a prep edge and a test edge, with one transition at the
# swept time `delta` from the test edge:
#   setup:    D takes its new value `delta` before the test edge; the flop must
#             capture it, with Tcq no more than 10% above the nominal Tcq.
#   hold:     D leaves the value being captured `delta` after the test edge;
#             the flop must still capture and keep it, Tcq again within 10%.
#   recovery: the asynchronous reset (set) pin, held active since the start,
#             is released `delta` before the test edge; the edge must capture
#             D, the opposite value, Tcq within 10%.
#   removal:  the pin is released `delta` after the test edge; Q must keep the
#             reset (set) value: the edge must not have captured D.
# The searches of one pair of ramps share a task (spice::parallel): a session
# on one circuit whose data and asynchronous sources are altered from trial to
# trial. The first trial of a search has the transition far from the edge and
# gives the nominal Tcq; bisection then narrows [lo, hi] until it is
# `resolution` wide; the constraint is the hi end, the tightest passing time.

# Period for ramps cr (clock) and dr (data), 0-100% times.
proc flop::cycle {cornername cr dr} { expr {[period $cornername] + 4*max($cr, $dr)} }

# A trial's timing for cycle P and clock ramp cr: prep edge at e0, test edge
# at et, Q judged at tq, the end of the run. After the test edge the run lasts
# a cycle, or, where slow ramps stretch the cycle, until a clock period after
# the latest swept transition (0.4 P).
proc flop::trialtimes {P cr cornername} {
    set T [period $cornername]
    set e0 [expr {min($P/4, $cr/2 + $T/4)}]
    set et [expr {$e0 + $P}]
    set tail [expr {min($P, 0.4*$P + $T)}]
    list $e0 $et [expr {$et + 0.9*$tail}] [expr {$et + $tail}]
}

# The circuit of the trials with clock ramp cr and ramp dr of the swept
# transition; its data and asynchronous sources are placeholders each trial
# replaces. Returns {circuit vdd P}.
proc flop::trialcircuit {cell netlist cornername cr dr} {
    set info [cellinfo $cell]
    set P [cycle $cornername $cr $dr]
    set v [dict get [corner $cornername] vdd]
    lassign [trialtimes $P $cr $cornername] e0
    set c [spice::head $cornername $netlist]
    append c [spice::inst dut $netlist $cell [conn $info a]] \n
    append c "Cload q 0 $flop::load\n"
    append c [clock $info $cornername 2 $cr $P $e0] \n
    append c [data $cornername 0 {} $dr] \n
    append c [spice::pwl a a [list 0 $v]] \n
    list $c $v $P
}

# One trial in session p: a `kind` trial of edge `de` of the swept pin, the
# transition `delta` from the test edge. Returns {ok tcq}: the right value
# captured (or, for removal, kept) and held with no glitch, Tcq within the
# push-out of tnom (not judged when tnom is empty; no Tcq for removal).
proc flop::trial {p info cornername kind de delta v P cr dr tnom tstep} {
    lassign [trialtimes $P $cr $cornername] e0 et tq tend
    set aon [list 0 $v]
    if {$kind in {setup hold}} {
        # setup trials: a rising D gives a rising Q; hold trials: the opposite
        set q [expr {($kind eq "setup") == ($de eq "rise")}]
        set prep [expr {!$q}]
        if {$kind eq "setup"} {
            set ch [list [expr {$et - $delta}] $q]
        } else {
            set ch [list [expr {$e0 + $P/2}] $q [expr {$et + $delta}] $prep]
        }
        set dpts [datapoints $v $prep $ch $dr]
    } else {
        # D holds the opposite of the forced value; the pin is released at t
        lassign [asyncpin $info] - f
        set q [expr {!$f}]
        set dpts [datapoints $v $q {} $dr]
        set t [expr {$kind eq "recovery" ? $et - $delta : $et + $delta}]
        set aon [datapoints $v 0 [list $t 1] $dr]
    }
    set ce [expr {[dict get $info edge] eq "rise" ? "RISE" : "FALL"}]
    set td [expr {$et - $P/4}]
    set cmd ""
    foreach {src pts} [list d $dpts a $aon] { append cmd [spice::alterpwl $src $pts] }
    append cmd "tran $tstep [format %.5e $tend]\n"
    if {$kind eq "removal"} {
        append cmd [format "meas tran glitch WHEN v(q)=%g CROSS=1 TD=%.5e\n" [expr {$v/2}] $td]
    } else {
        append cmd [format "meas tran tcq TRIG v(clk) VAL=%g %s=1 TD=%.5e TARG v(q) VAL=%g %s=1 TD=%.5e\n" \
            [expr {$v/2}] $ce $td [expr {$v/2}] [expr {$q ? "RISE" : "FALL"}] $td]
        append cmd [format "meas tran back WHEN v(q)=%g %s=1 TD=%.5e\n" [expr {$v/2}] [expr {$q ? "FALL" : "RISE"}] $et]
    }
    append cmd [format "meas tran qend FIND v(q) AT=%.5e\n" $tq]
    append cmd "destroy all"
    set res [spice::ask $p $cmd]
    if {![dict exists $res qend]} { return [list 0 {}] }
    set end [dict get $res qend]
    if {$kind eq "removal"} {
        set ok [expr {![dict exists $res glitch] && ($f ? $end > 0.9*$v : $end < 0.1*$v)}]
        return [list $ok {}]
    }
    if {![dict exists $res tcq]} { return [list 0 {}] }
    set t [dict get $res tcq]
    set ok [expr {$q ? $end > 0.9*$v : $end < 0.1*$v}]
    if {[dict exists $res back] && [dict get $res back] < $tq} { set ok 0 }
    if {$tnom ne "" && $t > $flop::pushout * $tnom} { set ok 0 }
    list $ok $t
}

# Search one data edge in session p. window is {lo hi} to start from, or {}
# for the whole cycle; the boundary may lie outside a given window, which
# then widens. Returns {constraint tnom}.
proc flop::edgesearch {p cell cornername kind de v P cr dr window res tstep} {
    set hi0 [expr {0.4*$P - $dr}]
    set try [list flop::trial $p [cellinfo $cell] $cornername $kind $de]
    set args [list $v $P $cr $dr]
    lassign [{*}$try $hi0 {*}$args {} $tstep] ok tnom
    if {!$ok} { error "$cell $cornername: $kind $de fails even [format %.0f [expr {$hi0*1e12}]] ps from the edge" }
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
# The step is tstep, or a fiftieth of the slower ramp up to twice tstep: on
# 2.5 ns ramps that moves the constraints by 12 ps at most (0.5% of the ramp)
# and saves a quarter of the searches' time.
proc flop::pairsearch {cell netlist cornername cr dr jobs tstep} {
    set t [spice::seconds $tstep]
    set tstep [format %.4g [expr {max($t, min(2*$t, max($cr, $dr)/50.0))}]]
    lassign [trialcircuit $cell $netlist $cornername $cr $dr] circuit v P
    set p [spice::session $circuit]
    try {
        set out {}
        foreach job $jobs {
            lassign $job kind de window
            lappend out [edgesearch $p $cell $cornername $kind $de $v $P $cr $dr $window $flop::resolution $tstep]
        }
    } finally {
        spice::endsession $p
    }
    return $out
}

# Run searches concurrently, a task per pair of ramps. specs: a list of
# {key kind cr dr ?guess?} (dr: the ramp of the constrained pin) where guess,
# if given, is {rise C fall C halfwidth H}: start from C +- H instead of the
# whole cycle. Returns a dict key -> {rise C fall C tcq_rise T tcq_fall T}:
# the constraint for each edge of the data pin, and the nominal Tcq of the
# output edge it causes; for recovery and removal, of the asynchronous pin's
# release (rise) only.
proc flop::search {cell netlist cornername specs {tstep 25p}} {
    set pairs {}
    foreach spec $specs {
        lassign $spec key kind cr dr guess
        foreach de [expr {$kind in {setup hold} ? {rise fall} : {rise}}] {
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
            if {$kind in {setup hold}} {
                # setup trials: a rising D gives a rising Q; hold trials: the opposite
                set qe [expr {($kind eq "setup") == ($de eq "rise") ? "rise" : "fall"}]
                dict set out $key tcq_$qe $tnom
            }
        }
    }
    return $out
}

# Setup, hold and Tcq with the comparison bench's transitions.
proc flop::constraints {cell netlist cornername} {
    set r [ramp]
    set res [search $cell $netlist $cornername [lmap k [kinds $cell] {list $k $k $r $r}]]
    bench $res {}
}
# the constraints a cell has: setup and hold, and recovery and removal for a
# cell with an asynchronous pin
proc flop::kinds {cell} {
    expr {[llength [asyncpin [cellinfo $cell]]] ? {setup hold recovery removal} : {setup hold}}
}
# The comparison bench's figures from search results whose keys are the kind
# followed by `suffix`: {setup_rise S setup_fall S hold_rise H hold_fall H
# tcq_rise T tcq_fall T ?recovery R removal R?} (seconds).
proc flop::bench {res suffix} {
    set out {}
    foreach k {setup hold} {
        foreach de {rise fall} { dict set out ${k}_$de [dict get $res $k$suffix $de] }
    }
    foreach de {rise fall} { dict set out tcq_$de [dict get $res setup$suffix tcq_$de] }
    foreach k {recovery removal} {
        if {[dict exists $res $k$suffix]} { dict set out $k [dict get $res $k$suffix rise] }
    }
    return $out
}

# The timing of an asynchronous bench: {info f vdd P ta}, the forced value,
# the cycle and when the pin is asserted (in the inactive phase after the
# clock edge at t0 that captured the opposite value).
proc flop::asynctimes {cell cornername ar} {
    set info [cellinfo $cell]
    lassign [asyncpin $info] - f
    set P [expr {[period $cornername] + 4*$ar}]
    list $info $f [dict get [corner $cornername] vdd] $P [expr {$flop::t0 + $P/2 + $ar}]
}

# The asynchronous pin's arc: Q is captured opposite to the forced value by a
# clock edge, then the pin is asserted (falls, ramp ar) in the clock's
# inactive phase: one flop per load in `loads` (pF). asyncdeck writes the
# deck; asyncresult reads its results as {delay {..} transition {..} cap C}:
# delays from the pin to Q (50%), Q's 20-80% transitions (s), and the pin's
# capacitance (F, its charge over the ramp).
proc flop::asyncdeck {cell netlist cornername ar loads} {
    lassign [asynctimes $cell $cornername $ar] info f v P ta
    set d [spice::head $cornername $netlist]
    set j 0
    foreach L $loads {
        append d [spice::inst dut$j $netlist $cell [conn $info a vdd clk d q$j]] "\nCl$j q$j 0 ${L}p\n"
        incr j
    }
    append d [clock $info $cornername 1 {} $P] \n [data $cornername [expr {!$f}] {}] \n
    append d [spice::pwl a a [datapoints $v 1 [list $ta 0 [expr {$ta + $P/2}] 1] $ar]] \n
    append d ".control\nrun\n"
    set qd [expr {$f ? "RISE" : "FALL"}]
    set a [expr {$f ? 0.2 : 0.8}]; set b [expr {$f ? 0.8 : 0.2}]
    for {set j 0} {$j < [llength $loads]} {incr j} {
        append d [format "meas tran d%d TRIG v(a) VAL=%g FALL=1 TARG v(q%d) VAL=%g %s=1\n" $j [expr {$v/2}] $j [expr {$v/2}] $qd]
        append d [format "meas tran t%d TRIG v(q%d) VAL=%g %s=1 TARG v(q%d) VAL=%g %s=1\n" $j $j [expr {$a*$v}] $qd $j [expr {$b*$v}] $qd]
    }
    append d [format "meas tran qa INTEG i(va) FROM=%.5e TO=%.5e\n" [expr {$ta - $ar/2 - 20e-12}] [expr {$ta + $ar/2 + 20e-12}]]
    append d ".endc\n.tran 10p [format %.4e [expr {$ta + $P}]]\n.end\n"
}
proc flop::asyncresult {cell cornername res loads} {
    set v [dict get [corner $cornername] vdd]
    set out [dict create delay {} transition {}]
    for {set j 0} {$j < [llength $loads]} {incr j} {
        foreach k [list d$j t$j] { if {![dict exists $res $k]} { error "$cell $cornername: the asynchronous pin never moved Q (load [lindex $loads $j] pF)" } }
        dict lappend out delay [dict get $res d$j]
        dict lappend out transition [dict get $res t$j]
    }
    if {![dict exists $res qa]} { error "$cell $cornername: no charge on the asynchronous pin" }
    dict set out cap [expr {abs([dict get $res qa]) / $v / [llength $loads]}]
    return $out
}

# The narrowest width in [lo, hi] that still passes, by bisection to 10 ps.
# `trial`, a command prefix called with a width, returns {ok tcq}; the first
# trial, at hi, must pass (else the error names `what` and the width) and
# gives the nominal Tcq, which later trials that report one must keep within
# the push-out.
proc flop::narrowest {lo hi trial what} {
    set w $hi
    set first 1
    while 1 {
        lassign [{*}$trial $w] ok tcq
        if {$first} {
            if {!$ok} { error "$what fails even at [format %.0f [expr {$w*1e12}]] ps" }
            set tnom $tcq
            set first 0
        } elseif {$ok && ($tcq eq "" || $tcq <= $flop::pushout*$tnom)} { set hi $w } else { set lo $w }
        if {$hi - $lo <= 10e-12} break
        set w [expr {($lo + $hi)/2}]
    }
    return $hi
}

# The narrowest active pulse of the asynchronous pin (ramp ar) that still
# forces Q fully and for good, by bisection (a task). Returns seconds.
proc flop::asyncpw {cell netlist cornername ar} {
    lassign [asynctimes $cell $cornername $ar] info f v P ta
    set c [spice::head $cornername $netlist]
    append c [spice::inst dut $netlist $cell [conn $info a]] "\nCload q 0 $flop::load\n"
    append c [clock $info $cornername 1 {} $P] \n [data $cornername [expr {!$f}] {}] \n
    append c [spice::pwl a a [list 0 $v]] \n
    set p [spice::session $c]
    try {
        narrowest 0 [expr {[period $cornername]/2 + $ar}] [list flop::asyncpwtrial $p $f $v $P $ta $ar] \
            "$cell $cornername: an asynchronous pulse"
    } finally {
        spice::endsession $p
    }
}
# One trial of asyncpw in session p: the pin active for w from ta. {ok {}}
proc flop::asyncpwtrial {p f v P ta ar w} {
    set end [expr {$ta + $w + $P/2}]
    set cmd [spice::alterpwl a [datapoints $v 1 [list $ta 0 [expr {$ta + $w}] 1] $ar]]
    append cmd "tran 10p [format %.5e $end]\n"
    append cmd [format "meas tran qend FIND v(q) AT=%.5e\ndestroy all" [expr {$end - 10e-12}]]
    set res [spice::ask $p $cmd]
    list [expr {[dict exists $res qend] && ($f ? [dict get $res qend] > 0.9*$v : [dict get $res qend] < 0.1*$v)}] {}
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
# returns the Q sampled before each next edge. For a cell with an
# asynchronous pin, aevents is a list {time value ...} of its changes (it
# starts inactive, high).
proc flop::capture {cell netlist cornername bits {aevents {}}} {
    set info [cellinfo $cell]
    set P [period $cornername]
    set v [dict get [corner $cornername] vdd]
    set changes {}
    for {set k 1} {$k < [llength $bits]} {incr k} {
        lappend changes [expr {$flop::t0 + ($k - 1)*$P + $P/2}] [lindex $bits $k]
    }
    set body "[clock $info $cornername [llength $bits]]\n[data $cornername [lindex $bits 0] $changes]\n"
    set a {}
    if {[llength [asyncpin $info]]} {
        append body [spice::pwl a a [datapoints $v 1 $aevents [ramp]]] \n
        set a a
    } elseif {[llength $aevents]} { error "$cell has no asynchronous pin" }
    append body ".control\nrun\n"
    for {set k 0} {$k < [llength $bits]} {incr k} {
        append body [format "meas tran s%d FIND v(q) AT=%.5e\n" $k [sampletime $cornername $k]]
    }
    append body ".endc\n"
    set res [spice::run [deck $cell $netlist $cornername $body [expr {$flop::t0 + [llength $bits]*$P}] 10p $a]]
    set q {}
    for {set k 0} {$k < [llength $bits]} {incr k} {
        if {![dict exists $res s$k]} { lappend q x; continue }
        set s [dict get $res s$k]
        lappend q [expr {$s > 0.9*$v ? 1 : ($s < 0.1*$v ? 0 : "x")}]
    }
    return $q
}
proc flop::sampletime {cornername k} { expr {$flop::t0 + ($k + 0.9)*[period $cornername]} }

# Changes of the asynchronous pin for a capture of n bits: asserted and
# released within the inactive clock phase; asserted in the active phase
# after the pulse and released in the next one, an edge passing under it;
# asserted during the pulse that is capturing the opposite value; asserted in
# the inactive phase and released in the next active one. Returns {time value ...}.
# Each event is {k a kr r}: asserted a cycles after edge k (0: during the
# pulse), released r cycles after edge kr. Each sample (0.9) comes 0.2 cycles
# or more after the pin acts, each release 0.3 cycles or more from an edge.
namespace eval flop { variable asyncplan {8 0.55 8 0.7  14 0.3 15 0.45  20 0 20 0.7  26 0.6 27 0.45} }
proc flop::asyncevents {cornername n} {
    set P [period $cornername]
    set out {}
    foreach {k a kr r} $flop::asyncplan {
        if {$kr >= $n} break
        # during the pulse: 50 ps after the edge
        set ta [expr {$a == 0 ? $flop::t0 + $k*$P + 50e-12 : $flop::t0 + ($k + $a)*$P}]
        lappend out $ta 0 [expr {$flop::t0 + ($kr + $r)*$P}] 1
    }
    return $out
}

proc flop::area {magfile} {
    set f [open $magfile]; set txt [read $f]; close $f
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $txt - x1 y1 x2 y2]} { error "no FIXED_BBOX in $magfile" }
    set unit [expr {[regexp -line {^magscale 1 2$} $txt] ? 0.005 : 0.01}]
    expr {($x2-$x1)*$unit * ($y2-$y1)*$unit}
}
