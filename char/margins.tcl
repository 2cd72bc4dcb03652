#!/usr/bin/env tclsh
# Margins of a pulsed cell after extraction (use case 3): the pulse against
# the latch's minimum write width, the keeper's fight, and the charge the kept
# node holds. Any cell that cells/library.tcl gives a `pulse` is measured.
#
#   pulse width   the real generator, clocked by the bench's clock (60 ps,
#                 the corner's period), writes Q=1 then Q=0: the width of the
#                 pulse net between its 50% crossings, the narrower of the
#                 two; no crossing (a collapsed pulse) is width 0.
#   write width   the same extracted latch driven by an ideal pulse: the
#                 generator is overridden, not cut out: its clock pin is held
#                 inactive and ideal voltage sources drive the pulse net and
#                 its complement (v and vdd - v, the same edges, both 50%
#                 crossings together) at the nets' named nodes, so the latch
#                 sees the pulse through the extracted wiring. The edges are
#                 the real pulse's (10-90%), or the bench's 60 ps where the
#                 pulse collapsed. A write counts when Q is within 10% of the
#                 new rail one period after the pulse starts and, once there,
#                 never left that band. The narrowest such pulse is found by
#                 bisection to `wres`, for each value written; the minimum
#                 write width is the wider of the two.
#   margin        pulse width / minimum write width - 1.
#   fight         in the pulse-width bench, over the start of each write
#                 (from the writer's clocked gate net crossing 50% towards on
#                 to the kept node's 50% crossing), the writer's mean current
#                 over the keeper device's mean current towards the old
#                 value; a keeper whose current helps the write (its rails
#                 are the pulse nets) has no ratio ("helps").
#   noise         the latch closed (clock inactive, the real generator), D at
#                 the opposite value: a current pulse of `nwidth` (50%
#                 points, `nramp` edges) into the kept node, in the direction
#                 that flips it, for each stored value. Held: Q never crosses
#                 50% and is within 10% of its rail one period later. The
#                 largest charge held, by bisection to a ratio `nres`.
# usage: tclsh char/margins.tcl measure <cell> <corner> <netlist> <cell.cdl> <out.tcl>
#        tclsh char/margins.tcl verify  <cell> <corner> <netlist> <cell.cdl> <out.rpt> <margins.tcl>
# `verify` re-runs each search's final bracket as fresh batch decks (the
# ideal pulse just below the minimum write width must fail the write, the one
# at it pass; the charge just above the one held must flip Q, that one hold)
# and re-measures the pulse widths and fights another way (margins::verify).
source [file join [file dirname [info script]] flop.tcl]

namespace eval margins {
    variable wres 2e-12        ;# write-width bisection, final bracket
    variable wmax 2e-9         ;# widest ideal pulse tried
    variable nwidth 50e-12     ;# noise pulse, width at 50%
    variable nramp 10e-12      ;# noise pulse, 0-100% edges
    variable nres 1.02         ;# noise bisection, bracket ratio
    variable qmin 0.1e-15      ;# noise charges searched
    variable qmax 50e-15
    variable tstep 5p          ;# the searches' trials
    variable pstep 1p          ;# the pulse-width bench: its fight window is tens of ps
}

# ---- devices: a CDL device's twin in the extracted netlist
# Devices of a subcircuit: name -> {nets {d g s b} model M w W l L}.
proc margins::devices {netlist cell} {
    set f [open $netlist]; set txt [read $f]; close $f
    set txt [regsub -all {\n\+} $txt " "]
    set in 0
    set out {}
    foreach line [split $txt \n] {
        set w [regexp -inline -all {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [string equal -nocase [lindex $w 1] $cell]; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in || ![string match x* $k]} continue
        set p {}
        foreach a [lrange $w 6 end] { if {[regexp {^(\w+)=(\S+)$} $a - n v]} { dict set p [string tolower $n] $v } }
        if {![dict exists $p w] || ![dict exists $p l]} continue
        dict set out [lindex $w 0] [dict create nets [lrange $w 1 4] model [lindex $w 5] w [dict get $p w] l [dict get $p l]]
    }
    if {![llength $out]} { error "no devices of $cell in $netlist" }
    return $out
}
# The net of an extracted terminal: Magic names a terminal <net>.t<k> and a
# wire node <net>.n<k>; a net with no label is a_<x>_<y>.
proc margins::netof {node} { regsub {\.[tn]\d+$} $node "" }
proc margins::labelled {net} { expr {![regexp {^a_n?\d+_n?\d+$} $net]} }

# The extracted device that is CDL device `name`: the same model, W and L,
# and every terminal on the same net where the extraction names it (a net
# with no label stands for any CDL net the extraction does not name); source
# and drain either way round. Returns {inst X<k> flip 0|1}, flip 1 where the
# extracted drain is the CDL's source.
proc margins::twin {cdl netlist cell name} {
    set c [devices $cdl $cell]
    set e [devices $netlist $cell]
    if {![dict exists $c $name]} { error "$cell: no device $name in $cdl" }
    set labels {}
    dict for {k d} $e { foreach n [dict get $d nets] { set n [netof $n]; if {[labelled $n]} { lappend labels [string toupper $n] } } }
    set same [list apply {{labels a b} {
        set b [margins::netof $b]
        expr {[margins::labelled $b] ? [string equal -nocase $a $b] : [string toupper $a] ni $labels}
    }} $labels]
    set cd [dict get $c $name]
    lassign [dict get $cd nets] d g s b
    set found {}
    dict for {k x} $e {
        if {![string equal -nocase [dict get $x model] [dict get $cd model]]} continue
        if {abs([dict get $x w] - [dict get $cd w]) > 1e-3 || abs([dict get $x l] - [dict get $cd l]) > 1e-3} continue
        lassign [dict get $x nets] xd xg xs
        if {![{*}$same $g $xg]} continue
        foreach flip {0 1} {
            lassign [expr {$flip ? [list $xs $xd] : [list $xd $xs]}] a z
            if {[{*}$same $d $a] && [{*}$same $s $z]} { lappend found [list inst $k flip $flip] }
        }
    }
    if {[llength $found] != 1} {
        error "$cell: CDL device $name has [llength $found] twins in $netlist (want one)"
    }
    return [lindex $found 0]
}
# The ngspice vector of the drain current of extracted device `inst` under
# the bench's instance Xdut.
proc margins::idvec {inst model} { return "@m.xdut.[string tolower $inst].m[string tolower $model]\[id\]" }

# The fight's devices for each written value q: {q {writer W keeper K}}, each
# {vec V flip F kind n|p gate G}: G the CDL gate net, kind n or p.
proc margins::fightdevs {cell cdl netlist} {
    set info [cellinfo $cell]
    set c [devices $cdl $cell]
    set out {}
    foreach {q pair} [dict get $info fight] {
        foreach role {writer keeper} name $pair {
            set t [twin $cdl $netlist $cell $name]
            set model [dict get $c $name model]
            dict set out $q $role [dict create name $name vec [idvec [dict get $t inst] $model] \
                flip [dict get $t flip] kind [expr {[string match *nfet* $model] ? "n" : "p"}] \
                gate [lindex [dict get $c $name nets] 1]]
        }
    }
    return $out
}

# ---- benches
# ngspice's name of an internal net of the bench's instance
proc margins::node {net} { return "xdut.[string tolower $net]" }
proc margins::band {q v} { expr {$q ? 0.9*$v : 0.1*$v} }
proc margins::inband {x q v} { expr {$q ? $x >= 0.9*$v : $x <= 0.1*$v} }

# What the pulse-width benches use: {info pnet vdd vdd/2 period t0}.
proc margins::benchvars {cell cornername} {
    set info [cellinfo $cell]
    set v [dict get [corner $cornername] vdd]
    list $info [lindex [dict get $info pulse] 0] $v [expr {$v/2}] [flop::period $cornername] $flop::t0
}
# The pulse-width bench's clock and data, and the device currents it saves.
proc margins::pulsestimulus {info cornername devs} {
    set P [flop::period $cornername]
    set t0 $flop::t0
    set out "[flop::clock $info $cornername 3]\n"
    append out [flop::data $cornername 0 [list [expr {$t0 + 0.75*$P}] 1 [expr {$t0 + 1.75*$P}] 0]] \n
    set vecs {}
    dict for {q d} $devs { foreach r {writer keeper} { lappend vecs [dict get $d $r vec] } }
    append out ".save all [join [lsort -unique $vecs]]\n"
}
# The pulse-width bench (a task): edges 0, 1, 2 capture 0, 1, 0; D changes
# 3/4 of a period after each edge, far from every pulse. Returns
# {width W widths {q1 W q0 W} rise T fall T
#  fight {q1 {writer I keeper I ratio R} q0 {..}}}.
proc margins::pulsebench {cell netlist cornername devs} {
    lassign [benchvars $cell $cornername] info pnet v h P t0
    set c [spice::head $cornername $netlist]
    append c [spice::inst dut $netlist $cell [flop::conn $info]] "\nCload q 0 $flop::load\n"
    append c [pulsestimulus $info $cornername $devs]
    set p [spice::session $c]
    try {
        set cmd "tran $margins::pstep [format %.5e [expr {$t0 + 3*$P}]]\n"
        set pn [node $pnet]
        foreach k {1 2} q {1 0} {
            set e [expr {$t0 + $k*$P}]
            set td [format %.5e [expr {$e - $P/4}]]
            set wg [node [dict get $devs $q writer gate]]
            set wdir [expr {[dict get $devs $q writer kind] eq "n" ? "RISE" : "FALL"}]
            append cmd "meas tran pr$k WHEN v($pn)=$h RISE=1 TD=$td\n"
            append cmd "meas tran pf$k WHEN v($pn)=$h FALL=1 TD=$td\n"
            append cmd [format "meas tran tr%d TRIG v(%s) VAL=%g RISE=1 TD=%s TARG v(%s) VAL=%g RISE=1 TD=%s\n" $k $pn [expr {0.1*$v}] $td $pn [expr {0.9*$v}] $td]
            append cmd [format "meas tran tf%d TRIG v(%s) VAL=%g FALL=1 TD=%s TARG v(%s) VAL=%g FALL=1 TD=%s\n" $k $pn [expr {0.9*$v}] $td $pn [expr {0.1*$v}] $td]
            append cmd "meas tran sw$k WHEN v($wg)=$h $wdir=1 TD=$td\n"
            append cmd [format "meas tran q%d FIND v(q) AT=%.5e\n" $k [expr {$e + 0.7*$P}]]
        }
        set r [spice::ask $p $cmd]
        set out [dict create widths {} fight {}]
        set rise {}; set fall {}
        foreach k {1 2} q {1 0} {
            set e [expr {$t0 + $k*$P}]
            set w 0
            if {[dict exists $r pr$k] && [dict exists $r pf$k]} {
                lassign [list [dict get $r pr$k] [dict get $r pf$k]] a b
                if {$a < $e + $P/2 && $b > $a} { set w [expr {$b - $a}] }
            }
            dict set out widths q$q $w
            foreach x {tr tf} { if {[dict exists $r $x$k]} { lappend [expr {$x eq "tr" ? "rise" : "fall"}] [dict get $r $x$k] } }
            # the start of the write: from the writer's turning on to the
            # kept node's 50% crossing; the mean currents over it
            set x [node [dict get $info kept]]
            dict set out fight q$q [dict create writer {} keeper {} ratio {}]
            if {![dict exists $r sw$k]} continue
            set s [dict get $r sw$k]
            set xr [spice::ask $p [format "meas tran tx WHEN v(%s)=%g CROSS=1 TD=%.5e" $x $h $s]]
            if {![dict exists $xr tx]} continue
            set tx [dict get $xr tx]
            set i [spice::ask $p [format "meas tran iw AVG %s FROM=%.5e TO=%.5e\nmeas tran ik AVG %s FROM=%.5e TO=%.5e" \
                [dict get $devs $q writer vec] $s $tx [dict get $devs $q keeper vec] $s $tx]]
            if {![dict exists $i iw] || ![dict exists $i ik]} { error "$cell $cornername: no device currents at the write of Q=$q" }
            dict set out fight q$q [fightratio [dict get $devs $q] [dict get $i iw] [dict get $i ik]]
        }
        dict set out width [tcl::mathfunc::min {*}[dict values [dict get $out widths]]]
        # the ideal pulse's edges: the real pulse's slower ones
        dict set out rise [expr {[llength $rise] ? [tcl::mathfunc::max {*}$rise] : $flop::slew}]
        dict set out fall [expr {[llength $fall] ? [tcl::mathfunc::max {*}$fall] : $flop::slew}]
        return $out
    } finally {
        spice::endsession $p
    }
}
# From the drain currents (into the extracted drain) of the writer and the
# keeper: {writer I keeper I ratio R}, the writer's current (its magnitude),
# the keeper's current towards the old value (negative where it helps the
# write), and their ratio, {} where the keeper does not oppose.
proc margins::fightratio {d iw ik} {
    set k [dict get $d keeper]
    # current into the CDL drain, the side of the kept node
    set ik [expr {[dict get $k flip] ? -$ik : $ik}]
    # a pull-down keeper holds 0 by sinking current from its drain, a pull-up one holds 1 by sourcing it
    set hold [expr {[dict get $k kind] eq "n" ? $ik : -$ik}]
    set iw [expr {abs($iw)}]
    dict create writer $iw keeper $hold ratio [expr {$hold > 0 ? $iw/$hold : ""}]
}

# An ideal pulse's points, {t v ...}: 50% crossings at ts and ts + w, edges
# r and f (10-90%); a pulse too narrow for its edges peaks where they meet.
proc margins::pulsepoints {v ts w r f} {
    set r [expr {$r/0.8}]; set f [expr {$f/0.8}]
    set a [expr {$ts - $r/2}]
    set peak [expr {0.5 + $w/($r + $f)}]
    if {$peak >= 1} {
        return [list $a 0 [expr {$ts + $r/2}] $v [expr {$ts + $w - $f/2}] $v [expr {$ts + $w + $f/2}] 0]
    }
    return [list $a 0 [expr {$ts + $w*$r/($r + $f)}] [expr {$peak*$v}] [expr {$ts + $w + $f/2}] 0]
}

# The write trial's circuit: the cell with its clock held inactive, D, and
# the ideal sources on the pulse nets, with the points of `src` (a dict d,
# pulse, pulseb -> points; by default placeholders each trial replaces).
proc margins::writecircuit {cell netlist cornername {src {}}} {
    set info [cellinfo $cell]
    lassign [dict get $info pulse] pnet pbnet
    set v [dict get [corner $cornername] vdd]
    set src [dict merge [dict create d {0 0} pulse {0 0} pulseb [list 0 $v]] $src]
    set c [spice::head $cornername $netlist]
    append c [spice::inst dut $netlist $cell [flop::conn $info]] "\nCload q 0 $flop::load\n"
    append c "Vclk clk 0 [expr {[dict get $info edge] eq "rise" ? 0 : $v}]\n"
    foreach {s n} [list d d pulse [node $pnet] pulseb [node $pbnet]] { append c [spice::pwl $s $n [dict get $src $s]] \n }
    return $c
}
# A write trial's sources and times: a pulse of wmax writes the old value
# (not q), D turns to q, then the pulse of width w. Returns {sources ts tend}:
# sources a dict src -> points.
proc margins::writetrial {cornername q w r f} {
    set v [dict get [corner $cornername] vdd]
    set P [flop::period $cornername]
    # the old value written by the widest pulse a search tries
    set tp 0.2e-9; set wp $margins::wmax
    set td [expr {$tp + $wp + 0.4e-9}]; set ts [expr {$td + 0.5e-9}]
    set pts [list 0 0 {*}[pulsepoints $v $tp $wp $r $f] {*}[pulsepoints $v $ts $w $r $f]]
    set bar {}
    foreach {t x} $pts { lappend bar $t [expr {$v - $x}] }
    set src [dict create d [flop::datapoints $v [expr {!$q}] [list $td $q] [flop::ramp]] pulse $pts pulseb $bar]
    list $src $ts [expr {$ts + $P}]
}
# The measurements of a write trial, and its verdict from their values.
proc margins::writemeas {cornername q ts tend} {
    set v [dict get [corner $cornername] vdd]
    set out [format "meas tran qold FIND v(q) AT=%.5e\n" [expr {$ts - 0.45e-9}]]
    append out [format "meas tran qend FIND v(q) AT=%.5e\n" $tend]
    # leaving the band after entering it
    append out [format "meas tran qleft WHEN v(q)=%g %s=1 TD=%.5e\n" [band $q $v] [expr {$q ? "FALL" : "RISE"}] $ts]
}
proc margins::writeok {cell cornername q r} {
    set v [dict get [corner $cornername] vdd]
    if {![dict exists $r qold] || ![inband [dict get $r qold] [expr {!$q}] $v]} {
        error "$cell $cornername: the wide pulse did not write Q=[expr {!$q}] before the trial"
    }
    expr {[dict exists $r qend] && [inband [dict get $r qend] $q $v] && ![dict exists $r qleft]}
}

# Narrowest ideal pulse that writes q (a task). Returns {lo hi}: hi writes,
# lo does not, hi - lo <= wres.
proc margins::writesearch {cell netlist cornername q r f} {
    set p [spice::session [writecircuit $cell $netlist $cornername]]
    try {
        set try [list apply {{p cell cornername q r f w} {
            lassign [margins::writetrial $cornername $q $w $r $f] src ts tend
            set cmd ""
            dict for {s pts} $src { append cmd [spice::alterpwl $s $pts] }
            append cmd "tran $margins::tstep [format %.5e [expr {$tend + 0.1e-9}]]\n"
            append cmd [margins::writemeas $cornername $q $ts $tend] "destroy all"
            margins::writeok $cell $cornername $q [spice::ask $p $cmd]
        }} $p $cell $cornername $q $r $f]
        set hi 200e-12
        while {![{*}$try $hi]} {
            if {$hi >= $margins::wmax} { error "$cell $cornername: an ideal pulse of [format %.0f [expr {$hi*1e12}]] ps does not write Q=$q" }
            set hi [expr {min(2*$hi, $margins::wmax)}]
        }
        set lo 0
        while {$hi - $lo > $margins::wres} {
            set m [expr {($lo + $hi)/2}]
            if {[{*}$try $m]} { set hi $m } else { set lo $m }
        }
        return [list $lo $hi]
    } finally {
        spice::endsession $p
    }
}

# The noise trial's circuit: one active edge at t0 stores q (D = q until 3/4
# of a period later, then not q), then the clock rests inactive; the current
# source into the kept node is a placeholder.
proc margins::noisecircuit {cell netlist cornername q {pts {0 0}}} {
    set info [cellinfo $cell]
    set P [flop::period $cornername]
    set c [spice::head $cornername $netlist]
    append c [spice::inst dut $netlist $cell [flop::conn $info]] "\nCload q 0 $flop::load\n"
    append c [flop::clock $info $cornername 1] \n
    append c [flop::data $cornername $q [list [expr {$flop::t0 + 0.75*$P}] [expr {!$q}]]] \n
    # into the kept node where it holds 0 (Q=1), out of it where it holds 1
    set x [node [dict get $info kept]]
    append c [expr {$q ? "Inoise 0 $x" : "Inoise $x 0"}] " PWL([join [lmap t $pts {format %.6e $t}]])\n"
    return $c
}
# A noise trial of charge qc: {points ti tend}, injected a period after the edge.
proc margins::noisetrial {cornername qc} {
    set P [flop::period $cornername]
    set ti [expr {$flop::t0 + $P}]
    set i [expr {$qc / $margins::nwidth}]
    set a [expr {$ti - $margins::nramp/2}]; set b [expr {$ti + $margins::nwidth - $margins::nramp/2}]
    list [list 0 0 $a 0 [expr {$a + $margins::nramp}] $i $b $i [expr {$b + $margins::nramp}] 0] $ti [expr {$ti + $P}]
}
proc margins::noisemeas {cornername q ti tend} {
    set v [dict get [corner $cornername] vdd]
    set out [format "meas tran qbefore FIND v(q) AT=%.5e\n" [expr {$ti - 0.1e-9}]]
    append out [format "meas tran qend FIND v(q) AT=%.5e\n" $tend]
    append out [format "meas tran qcross WHEN v(q)=%g CROSS=1 TD=%.5e\n" [expr {$v/2}] $ti]
}
proc margins::noiseok {cell cornername q r} {
    set v [dict get [corner $cornername] vdd]
    if {![dict exists $r qbefore] || ![inband [dict get $r qbefore] $q $v]} {
        error "$cell $cornername: the noise bench did not store Q=$q"
    }
    expr {[dict exists $r qend] && [inband [dict get $r qend] $q $v] && ![dict exists $r qcross]}
}
# Largest charge the kept node holds with Q=q (a task): {lo hi}, lo held, hi
# flips, hi/lo <= nres; {qmax {}} where even qmax is held.
proc margins::noisesearch {cell netlist cornername q} {
    set p [spice::session [noisecircuit $cell $netlist $cornername $q]]
    try {
        set try [list apply {{p cell cornername q qc} {
            lassign [margins::noisetrial $cornername $qc] pts ti tend
            set cmd "alter @inoise\[pwl\] = \[ [join [lmap x $pts {format %.6e $x}]] \]\n"
            append cmd "tran $margins::tstep [format %.5e [expr {$tend + 0.1e-9}]]\n"
            append cmd [margins::noisemeas $cornername $q $ti $tend] "destroy all"
            margins::noiseok $cell $cornername $q [spice::ask $p $cmd]
        }} $p $cell $cornername $q]
        if {[{*}$try $margins::qmax]} { return [list $margins::qmax {}] }
        set lo $margins::qmin
        if {![{*}$try $lo]} { error "$cell $cornername: Q=$q flips with only [expr {$lo*1e15}] fC" }
        set hi $margins::qmax
        while {$hi/$lo > $margins::nres} {
            set m [expr {sqrt($lo*$hi)}]
            if {[{*}$try $m]} { set lo $m } else { set hi $m }
        }
        return [list $lo $hi]
    } finally {
        spice::endsession $p
    }
}

# Every margin of a cell at a corner: a dict (seconds, amperes, coulombs).
# The pulse-width bench first (the write searches take its edges), then the
# four searches as tasks side by side.
proc margins::measure {cell cornername netlist cdl} {
    set info [cellinfo $cell]
    if {![dict exists $info pulse]} { error "$cell has no pulse (cells/library.tcl)" }
    set devs [fightdevs $cell $cdl $netlist]
    lassign [spice::parallel [list [list {} [list margins::pulsebench $cell $netlist $cornername $devs]]]] pw
    set r [dict get $pw rise]; set f [dict get $pw fall]
    set res [spice::parallel [list \
        [list {} [list margins::writesearch $cell $netlist $cornername 1 $r $f]] \
        [list {} [list margins::writesearch $cell $netlist $cornername 0 $r $f]] \
        [list {} [list margins::noisesearch $cell $netlist $cornername 1]] \
        [list {} [list margins::noisesearch $cell $netlist $cornername 0]]]]
    lassign $res w1 w0 n1 n0
    set out [dict create cell $cell corner $cornername pulse_width [dict get $pw width] \
        pulse_widths [dict get $pw widths] pulse_rise $r pulse_fall $f fight [dict get $pw fight] \
        write [dict create q1 $w1 q0 $w0] noise [dict create q1 $n1 q0 $n0]]
    set wmin [expr {max([lindex $w1 1], [lindex $w0 1])}]
    dict set out write_min $wmin
    dict set out margin [expr {[dict get $pw width] / $wmin - 1}]
    dict set out noise_held [expr {min([lindex $n1 0], [lindex $n0 0])}]
    foreach k {wres nwidth nramp nres qmax pstep tstep} { dict set out $k [set margins::$k] }
    return $out
}

# The figures again, as fresh batch decks, none of them a session:
#   limits: for each written value, the ideal pulse at the search bracket's
#           lo (must fail) and hi (must write); for each stored value, the
#           charge at the bracket's hi (must flip) and lo (must hold);
#   pulse:  each write's pulse width, measured another way (the time the
#           pulse net spends above 50%, an integral), beside the reported one;
#   fight:  each write's ratio from the charges (integrals) over the window
#           found in the deck itself, beside the reported one.
# Returns report lines:
#   write|noise q=<q> <value> expect pass|fail got pass|fail
#   pulse|fight q=<q>|either reported <x> remeasured <y>
proc margins::verify {cell cornername netlist cdl m} {
    set decks {}; set what {}
    set r [dict get $m pulse_rise]; set f [dict get $m pulse_fall]
    foreach q {1 0} {
        lassign [dict get $m write q$q] lo hi
        foreach w [list $lo $hi] expect {fail pass} {
            lassign [writetrial $cornername $q $w $r $f] src ts tend
            set c [writecircuit $cell $netlist $cornername $src]
            lappend decks "$c.control\nrun\n[writemeas $cornername $q $ts $tend].endc\n.tran $margins::tstep [format %.5e [expr {$tend + 0.1e-9}]]\n.end\n"
            lappend what [list write $q $w $expect]
        }
        lassign [dict get $m noise q$q] lo hi
        if {$hi eq ""} continue
        foreach qc [list $hi $lo] expect {fail pass} {
            lassign [noisetrial $cornername $qc] pts ti tend
            set c [noisecircuit $cell $netlist $cornername $q $pts]
            lappend decks "$c.control\nrun\n[noisemeas $cornername $q $ti $tend].endc\n.tran $margins::tstep [format %.5e [expr {$tend + 0.1e-9}]]\n.end\n"
            lappend what [list noise $q $qc $expect]
        }
    }
    set devs [fightdevs $cell $cdl $netlist]
    lappend decks [remeasuredeck $cell $netlist $cornername $devs]
    lappend what remeasure
    set lines {}
    foreach res [spice::runall $decks] w $what {
        if {$w eq "remeasure"} {
            set widths {}
            foreach k {1 2} q {1 0} {
                set width [expr {[dict exists $res w$k] ? [dict get $res w$k] : 0}]
                lappend widths $width
                lappend lines [format "pulse q=%d reported %.1f ps remeasured %.1f ps" $q [expr {[dict get $m pulse_widths q$q]*1e12}] [expr {$width*1e12}]]
                set again [expr {[dict exists $res qw$k] && [dict exists $res qk$k] ? [dict get [fightratio [dict get $devs $q] [dict get $res qw$k] [dict get $res qk$k]] ratio] : "-"}]
                set word [expr {$again eq "" ? "helps" : "-"}]
                if {[string is double -strict $again]} { set word [format %.3f $again] }
                lappend lines "fight q=$q reported [fightword [dict get $m fight q$q]] remeasured $word"
            }
            # the width the margin uses: the narrower
            lappend lines [format "pulse q=either reported %.1f ps remeasured %.1f ps" [expr {[dict get $m pulse_width]*1e12}] [expr {[tcl::mathfunc::min {*}$widths]*1e12}]]
            continue
        }
        lassign $w kind q x expect
        set ok [expr {$kind eq "write" ? [writeok $cell $cornername $q $res] : [noiseok $cell $cornername $q $res]}]
        set unit [expr {$kind eq "write" ? [format "%.1f ps" [expr {$x*1e12}]] : [format "%.3f fC" [expr {$x*1e15}]]}]
        lappend lines "$kind q=$q $unit expect $expect got [expr {$ok ? "pass" : "fail"}]"
    }
    return $lines
}
# a fight as one word: its ratio, "helps" where the keeper helps, "-" unmeasured
proc margins::fightword {f} {
    if {[dict get $f ratio] ne ""} { return [format %.3f [dict get $f ratio]] }
    expr {[dict get $f keeper] ne "" ? "helps" : "-"}
}
# The pulse-width bench's stimulus in one batch deck that measures, for
# writes 1 and 2, the time the pulse net is above 50% (w<k>) and the writer's
# and keeper's charges (qw<k>, qk<k>) from the writer's gate crossing 50%
# towards on to the kept node's crossing, both found in the deck.
proc margins::remeasuredeck {cell netlist cornername devs} {
    lassign [benchvars $cell $cornername] info pnet v h P t0
    set body "[pulsestimulus $info $cornername $devs].control\nrun\n"
    append body "let above = v([node $pnet]) gt $h\n"
    foreach k {1 2} q {1 0} {
        set e [expr {$t0 + $k*$P}]
        set d [dict get $devs $q]
        append body [format "meas tran w%d INTEG above FROM=%.5e TO=%.5e\n" $k [expr {$e - $P/4}] [expr {$e + 3*$P/4}]]
        append body [format "meas tran s%d WHEN v(%s)=%g %s=1 TD=%.5e\n" $k [node [dict get $d writer gate]] $h \
            [expr {[dict get $d writer kind] eq "n" ? "RISE" : "FALL"}] [expr {$e - $P/4}]]
        append body [format "meas tran x%d WHEN v(%s)=%g CROSS=1 TD=\$&s%d\n" $k [node [dict get $info kept]] $h $k]
        append body [format "meas tran qw%d INTEG %s FROM=\$&s%d TO=\$&x%d\n" $k [dict get $d writer vec] $k $k]
        append body [format "meas tran qk%d INTEG %s FROM=\$&s%d TO=\$&x%d\n" $k [dict get $d keeper vec] $k $k]
    }
    append body ".endc\n"
    flop::deck $cell $netlist $cornername $body [expr {$t0 + 3*$P}] $margins::pstep
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv mode cell cornername netlist cdl out m
    if {!($mode eq "measure" && [llength $::argv] == 6 || $mode eq "verify" && [llength $::argv] == 7)} {
        puts stderr "usage: margins.tcl measure cell corner netlist cell.cdl out.tcl\n       margins.tcl verify cell corner netlist cell.cdl out.rpt margins.tcl"
        exit 2
    }
    if {[catch {cellinfo $cell} info]} { puts stderr "margins: $info"; exit 2 }
    if {[catch {corner $cornername} err]} { puts stderr "margins: $err"; exit 2 }
    foreach f [list $netlist $cdl {*}$m] { if {![file exists $f]} { puts stderr "margins: no file $f"; exit 2 } }
    set t [clock milliseconds]
    if {$mode eq "measure"} {
        if {[catch {margins::measure $cell $cornername $netlist $cdl} m]} { puts stderr "margins: $cell $cornername: $m"; exit 1 }
        dict set m seconds [expr {([clock milliseconds] - $t)/1000.0}]
        spice::save $out $m
        puts [format "margins: %s %s pulse %.0f ps, write %.0f ps, margin %+.0f%%, noise held %.2f fC (%.0f s)" $cell $cornername \
            [expr {[dict get $m pulse_width]*1e12}] [expr {[dict get $m write_min]*1e12}] [expr {[dict get $m margin]*100}] \
            [expr {[dict get $m noise_held]*1e15}] [dict get $m seconds]]
    } else {
        set h [open $m]; set r [read $h]; close $h
        if {[dict get $r cell] ne $cell || [dict get $r corner] ne $cornername} { puts stderr "margins: $m is for [dict get $r cell] at [dict get $r corner]"; exit 2 }
        if {[catch {margins::verify $cell $cornername $netlist $cdl $r} lines]} { puts stderr "margins: $cell $cornername: $lines"; exit 1 }
        spice::save $out "verify: $cell $cornername\n[join $lines \n]"
        puts "margins: $cell $cornername verified: [llength $lines] lines"
    }
}
