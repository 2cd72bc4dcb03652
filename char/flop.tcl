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
    variable trials 8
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
proc flop::clock {info cornername n} {
    set P [period $cornername]
    set r [ramp]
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
proc flop::data {cornername v0 changes} {
    set v [dict get [corner $cornername] vdd]
    set r [ramp]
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

# One deck testing several data-edge timings. kind: setup or hold; dedge: rise
# or fall (the data transition whose timing is swept); deltas: for setup, how
# long before the active edge the data changes; for hold, how long after.
proc flop::trialdeck {cell netlist cornername kind dedge deltas} {
    set info [cellinfo $cell]
    set P [period $cornername]
    set v [dict get [corner $cornername] vdd]
    set new [expr {$dedge eq "rise"}]
    set changes {}
    set meas ""
    set ce [expr {[dict get $info edge] eq "rise" ? "RISE" : "FALL"}]
    set i 0
    foreach delta $deltas {
        set ep [expr {$flop::t0 + 2*$i*$P}]
        set et [expr {$ep + $P}]
        if {$kind eq "setup"} {
            set vprep [expr {!$new}]; set vtest $new
            lappend changes [expr {$et - $delta}] $vtest [expr {$et + $P/2}] $vprep
        } else {
            set vprep $new; set vtest [expr {!$new}]
            lappend changes [expr {$ep + $P/2}] $vtest [expr {$et + $delta}] $vprep
        }
        set qe [expr {$vtest ? "RISE" : "FALL"}]
        set qb [expr {$vtest ? "FALL" : "RISE"}]
        set td [expr {$et - $P/4}]
        append meas [format "meas tran tcq%d TRIG v(clk) VAL=%g %s=1 TD=%.5e TARG v(q) VAL=%g %s=1 TD=%.5e\n" \
            $i [expr {$v/2}] $ce $td [expr {$v/2}] $qe $td]
        append meas [format "meas tran back%d WHEN v(q)=%g %s=1 TD=%.5e\n" $i [expr {$v/2}] $qb [expr {$et}]]
        append meas [format "meas tran qend%d FIND v(q) AT=%.5e\n" $i [expr {$et + 0.9*$P}]]
        incr i
    }
    set v0 [expr {$kind eq "setup" ? !$new : $new}]
    set body "[clock $info $cornername [expr {2*$i + 1}]]\n[data $cornername $v0 $changes]\n"
    append body ".control\nrun\n$meas.endc\n"
    list [deck $cell $netlist $cornername $body [expr {$flop::t0 + 2*$i*$P}]] $v
}

# Judge trial i of a result: captured the right value, not pushed out.
proc flop::trial {res i v kind dedge tnom P} {
    set vtest [expr {($kind eq "setup") == ($dedge eq "rise")}]
    if {![dict exists $res tcq$i] || ![dict exists $res qend$i]} { return [list 0 {}] }
    set t [dict get $res tcq$i]
    set q [dict get $res qend$i]
    set ok [expr {$vtest ? $q > 0.9*$v : $q < 0.1*$v}]
    # a crossing back before the end of the cycle is a glitch
    if {[dict exists $res back$i] && [dict get $res back$i] < ($flop::t0 + (2*$i+1)*$P + 0.9*$P)} { set ok 0 }
    if {$tnom ne "" && $t > $flop::pushout * $tnom} { set ok 0 }
    list $ok $t
}

# Searches for every (kind, dedge) at once. Returns a dict with
# setup_rise, setup_fall, hold_rise, hold_fall (seconds) and tcq_rise, tcq_fall.
proc flop::constraints {cell netlist cornername} {
    set P [period $cornername]
    set lo0 [expr {-0.4*$P}]; set hi0 [expr {0.4*$P}]
    set searches {}
    foreach kind {setup hold} {
        foreach de {rise fall} { dict set searches ${kind}_$de [list lo $lo0 hi $hi0 tnom {}] }
    }
    set K $flop::trials
    while 1 {
        set decks {}; set keys {}; set pts {}
        dict for {key s} $searches {
            if {[dict get $s hi] - [dict get $s lo] <= $flop::resolution} continue
            lassign [split $key _] kind de
            set lo [dict get $s lo]; set hi [dict get $s hi]
            set ds [list $hi0]
            if {[dict get $s tnom] eq ""} { lappend ds $lo }
            for {set j 1} {$j <= $K} {incr j} { lappend ds [expr {$lo + ($hi-$lo)*$j/($K+1.0)}] }
            lassign [trialdeck $cell $netlist $cornername $kind $de $ds] deck v
            lappend decks $deck; lappend keys $key; lappend pts $ds
        }
        if {![llength $decks]} break
        foreach res [spice::runall $decks] key $keys ds $pts {
            lassign [split $key _] kind de
            set s [dict get $searches $key]
            lassign [trial $res 0 $v $kind $de {} $P] ok tnom
            if {!$ok} { error "$cell $cornername: $kind $de fails even with data [expr {$hi0*1e12}] ps from the edge" }
            if {[dict get $s tnom] eq ""} { dict set s tnom $tnom }
            set tnom [dict get $s tnom]
            set first 1
            if {[llength $ds] == $K + 2} {
                lassign [trial $res 1 $v $kind $de $tnom $P] ok
                if {$ok} { error "$cell $cornername: $kind $de passes even at [expr {$lo0*1e12}] ps; widen the search" }
                set first 2
            }
            set newlo [dict get $s lo]; set newhi [dict get $s hi]
            for {set i $first} {$i < [llength $ds]} {incr i} {
                lassign [trial $res $i $v $kind $de $tnom $P] ok
                set x [lindex $ds $i]
                if {$ok} { set newhi [expr {min($newhi, $x)}]; break } else { set newlo $x }
            }
            dict set s lo $newlo
            dict set s hi $newhi
            dict set searches $key $s
        }
    }
    set out {}
    dict for {key s} $searches { dict set out $key [dict get $s hi] }
    # Tcq of the output rising and falling, with data long settled
    dict set out tcq_rise [dict get $searches setup_rise tnom]
    dict set out tcq_fall [dict get $searches setup_fall tnom]
    return $out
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
