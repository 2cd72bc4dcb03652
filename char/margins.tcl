#!/usr/bin/env tclsh
# Margins of a pulsed cell after extraction (use case 3): the pulse against
# the latch's minimum write width, the keeper's fight, and the charge the kept
# node holds. Any cell that cells/library.tcl gives a `pulse` is measured.
#
#   pulse         the real generator, clocked by the bench's clock (60 ps,
#                 the corner's period), writes Q=1 then Q=0. For each write,
#                 in the window from a quarter period before the active edge
#                 to three quarters after it: the width of the pulse net
#                 between its 50% crossings, its peak and its complement's
#                 trough, its end (the falling 50% crossing, from the active
#                 edge) and its edges (10-90% of its own swing). A pulse
#                 counts (margins::pulsefail) only when it reaches within
#                 `pulseband` of the rail (the pulse net's peak and its
#                 complement's trough) and the generator ends it by `endfrac`
#                 of the clock's active phase; else it failed: "collapsed" (no
#                 50% crossing), "runt" or "not ended", and its width is 0 for
#                 the margin. The pulse width is the narrower counted one.
#   write width   the same extracted latch driven by an ideal pulse: the
#                 generator is overridden, not cut out: its clock pin is held
#                 inactive and ideal voltage sources drive the pulse net and
#                 its complement at the nets' named nodes, so the latch sees
#                 the pulse through the extracted wiring. Like with like: the
#                 ideal pulse that writes q has the shape of the real one that
#                 wrote q: the pulse net rises to the real peak, its
#                 complement falls to the real trough, each with the real
#                 edges, both crossing 50% of VDD together at the start and
#                 the end of the width tried. Where the real pulse falls short
#                 of the band, the ideal one reaches the band's edge (the
#                 lowest a counted pulse reaches); where its edges were not
#                 measured (a collapsed pulse), they are the bench's 60 ps. A
#                 write counts when Q is within 10% of the new rail one period
#                 after the pulse starts and, once there, never left that
#                 band. The narrowest such pulse is found by bisection to
#                 `wres`, for each value written; the minimum write width is
#                 the wider of the two.
#   margin        pulse width / minimum write width - 1 (-100% where a pulse
#                 failed).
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
# usage: tclsh char/margins.tcl <cell> <corner> <netlist> <cell.cdl> <out.tcl>
# char/verify_margins.tcl checks the figures with decks and criteria of its own.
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
    # A pulse counts when the pulse net peaks within 10% of VDD and its
    # complement falls within 10% of ground: a runt leaves the tristate only
    # part-way on, so its 50% width overstates the write it gives.
    variable pulseband 0.1
    # ... and when the generator ends it: its falling 50% crossing no later
    # than the active edge plus 3/4 of the clock's active phase (3P/8: 937 ps
    # at tt, 1312 at ss, 750 at ff). A pulse the generator does not end lasts
    # until the clock's inactive edge, half a period after the active one,
    # plus a gate: its width is the bench's half period, not the cell's. The
    # generator's own pulse ends about half-way through the phase at ss (a
    # few gates after the edge, then its width); the bound leaves a quarter
    # period (312 ps at tt, 437 at ss, 250 at ff: the clock's 75 ps ramp and
    # several gates) between the latest end that counts and the earliest a
    # pulse the clock ends can have, so neither kind lies near the line.
    variable endfrac 0.75
}
# The judgement of a pulse, from what the bench measured: VDD v, the pulse
# net's peak, its complement's trough, its end (the falling 50% crossing
# after the active edge; {} where none came in the window) and the latest end
# allowed (endbound). Returns {} for a pulse that counts, else why it failed:
# collapsed (never reached 50%), runt (short of the band), not ended.
proc margins::pulsefail {v peak trough end endmax} {
    if {$peak < $v/2} { return collapsed }
    if {$peak < [peakmin $v] || $trough > [troughmax $v]} { return runt }
    if {$end eq "" || $end > $endmax} { return "not ended" }
    return ""
}
proc margins::peakmin {v} { expr {(1 - $margins::pulseband)*$v} }
proc margins::troughmax {v} { expr {$margins::pulseband*$v} }
proc margins::endbound {cornername} { expr {$margins::endfrac*[flop::period $cornername]/2} }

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
# 3/4 of a period after each edge, far from every pulse. Each write's pulse
# is read in its window, a quarter period before its edge to three quarters
# after. Returns, each a dict q1 .. q0 .. where not said:
#   widths  the time between the pulse net's 50% crossings (0 where it
#           never rose through 50%; to the window's end where it did not fall)
#   peaks   the pulse net's highest voltage, troughs its complement's lowest
#   ends    the falling 50% crossing, from the active edge ({}: none)
#   fail    margins::pulsefail's verdict ({}: the pulse counts)
#   ideal   the shape of the ideal pulse the write search tries: {peak V
#           trough V rise T fall T pbfall T pbrise T}
#   fight   {writer I keeper I ratio R}
#   width   the narrower counted width, 0 where a pulse failed
#   endmax  the latest end that counts (endbound)
proc margins::pulsebench {cell netlist cornername devs} {
    lassign [benchvars $cell $cornername] info pnet v h P t0
    set pbnet [lindex [dict get $info pulse] 1]
    set endmax [endbound $cornername]
    set c [spice::head $cornername $netlist]
    append c [spice::inst dut $netlist $cell [flop::conn $info]] "\nCload q 0 $flop::load\n"
    append c [pulsestimulus $info $cornername $devs]
    set p [spice::session $c]
    try {
        set cmd "tran $margins::pstep [format %.5e [expr {$t0 + 3*$P}]]\n"
        set pn [node $pnet]; set pbn [node $pbnet]
        foreach k {1 2} q {1 0} {
            set e [expr {$t0 + $k*$P}]
            set td [format %.5e [expr {$e - $P/4}]]; set tw [format %.5e [expr {$e + 3*$P/4}]]
            set wg [node [dict get $devs $q writer gate]]
            set wdir [expr {[dict get $devs $q writer kind] eq "n" ? "RISE" : "FALL"}]
            append cmd "meas tran pr$k WHEN v($pn)=$h RISE=1 TD=$td\n"
            append cmd "meas tran pf$k WHEN v($pn)=$h FALL=1 TD=$td\n"
            append cmd "meas tran pk$k MAX v($pn) FROM=$td TO=$tw\n"
            append cmd "meas tran tb$k MIN v($pbn) FROM=$td TO=$tw\n"
            append cmd "meas tran sw$k WHEN v($wg)=$h $wdir=1 TD=$td\n"
        }
        set r [spice::ask $p $cmd]
        set out [dict create widths {} peaks {} troughs {} ends {} fail {} ideal {} fight {} endmax $endmax]
        set counted {}
        foreach k {1 2} q {1 0} {
            set e [expr {$t0 + $k*$P}]
            set td [expr {$e - $P/4}]; set tw [expr {$e + 3*$P/4}]
            foreach x {pk tb} { if {![dict exists $r $x$k]} { error "$cell $cornername: the pulse nets of the write of Q=$q were not measured" } }
            set pk [dict get $r pk$k]; set tb [dict get $r tb$k]
            # the rise within the active phase, the fall after it within the window
            set w 0; set end {}
            if {[dict exists $r pr$k] && [dict get $r pr$k] < $e + $P/2} {
                set a [dict get $r pr$k]
                if {[dict exists $r pf$k] && [dict get $r pf$k] > $a && [dict get $r pf$k] <= $tw} {
                    set w [expr {[dict get $r pf$k] - $a}]
                    set end [expr {[dict get $r pf$k] - $e}]
                } else {
                    set w [expr {$tw - $a}]
                }
            }
            set fail [pulsefail $v $pk $tb $end $endmax]
            dict set out widths q$q $w
            dict set out peaks q$q $pk
            dict set out troughs q$q $tb
            dict set out ends q$q $end
            dict set out fail q$q $fail
            lappend counted [expr {$fail eq "" ? $w : 0}]
            # the ideal pulse: the real one's height, at least the band's
            # edge, and its edges, 10-90% of each net's own swing
            set ideal [dict create peak [expr {max($pk, [peakmin $v])}] trough [expr {min($tb, [troughmax $v])}]]
            set edges {rise {} fall {} pbfall {} pbrise {}}
            if {$w > 0} {
                set lo [expr {0.1*$pk}]; set hi [expr {0.9*$pk}]
                set bhi [expr {$v - 0.1*($v - $tb)}]; set blo [expr {$v - 0.9*($v - $tb)}]
                set m ""
                foreach {x net a da b db} [list rise $pn $lo RISE $hi RISE  fall $pn $hi FALL $lo FALL \
                                                pbfall $pbn $bhi FALL $blo FALL  pbrise $pbn $blo RISE $bhi RISE] {
                    append m [format "meas tran e%s TRIG v(%s) VAL=%g %s=1 TD=%.5e TARG v(%s) VAL=%g %s=1 TD=%.5e\n" \
                        $x $net $a $da $td $net $b $db $td]
                }
                set got [spice::ask $p $m]
                foreach x [dict keys $edges] { if {[dict exists $got e$x]} { dict set edges $x [dict get $got e$x] } }
            }
            dict for {x t} $edges { dict set ideal $x [expr {$t eq "" ? $flop::slew : $t}] }
            dict set out ideal q$q $ideal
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
        dict set out width [tcl::mathfunc::min {*}$counted]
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

# An ideal pulse's points, {t v ...}: from `base` to `top` and back, crossing
# h (50% of VDD) at ts and at ts + w, its edges lead and trail (10-90% of
# its swing); a pulse too narrow to reach `top` peaks where its edges meet.
proc margins::pulsepoints {base top h ts w lead trail} {
    set r [expr {$lead/0.8}]; set f [expr {$trail/0.8}]
    # the share of the swing below h
    set s [expr {($h - $base)/double($top - $base)}]
    set a [expr {$ts - $s*$r}]
    set c [expr {$ts + $w - (1 - $s)*$f}]
    if {$c >= $a + $r} {
        return [list $a $base [expr {$a + $r}] $top $c $top [expr {$c + $f}] $base]
    }
    set t [expr {($r*$f + $a*$f + $c*$r)/($r + $f)}]
    return [list $a $base $t [expr {$base + ($top - $base)*($t - $a)/$r}] [expr {$c + $f}] $base]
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
# The times of a write trial with pulses of shape `ideal` (pulsebench):
# {old data start}, the 50% rise of the pulse of wmax that writes the old
# value, D's turn and the 50% rise of the trial pulse. Each gap is clear of
# the nets' edges, however slow: the old pulse starts rising at 0.2 ns, D
# turns 0.2 ns after it ended, the trial starts rising 0.3 ns after that.
proc margins::trialtimes {cornername ideal} {
    set v [dict get [corner $cornername] vdd]
    set h [expr {$v/2}]
    # how long the nets' edges take before a pulse's 50% rise and after its 50% fall
    set sp [expr {$h/[dict get $ideal peak]}]; set sb [expr {($v - $h)/($v - [dict get $ideal trough])}]
    set lead [expr {max($sp*[dict get $ideal rise], $sb*[dict get $ideal pbfall])/0.8}]
    set trail [expr {max((1 - $sp)*[dict get $ideal fall], (1 - $sb)*[dict get $ideal pbrise])/0.8}]
    set old [expr {0.2e-9 + $lead}]
    set data [expr {$old + $margins::wmax + $trail + 0.2e-9}]
    dict create old $old data $data start [expr {$data + 0.3e-9 + $lead}]
}
# A write trial's sources and times: the pulse of wmax writes the old value
# (not q), D turns to q, then the pulse of width w, each of shape `ideal`, at
# the times of trialtimes. Returns {sources ts tend}: sources a dict src ->
# points; Q is judged at tend, a period after the trial pulse's 50% rise.
proc margins::writetrial {cornername q w ideal} {
    set v [dict get [corner $cornername] vdd]
    set P [flop::period $cornername]
    set h [expr {$v/2}]
    set times [trialtimes $cornername $ideal]
    set tp [dict get $times old]; set wp $margins::wmax
    set td [dict get $times data]; set ts [dict get $times start]
    set pts [list 0 0]; set bar [list 0 $v]
    foreach t [list $tp $ts] x [list $wp $w] {
        lappend pts {*}[pulsepoints 0 [dict get $ideal peak] $h $t $x [dict get $ideal rise] [dict get $ideal fall]]
        lappend bar {*}[pulsepoints $v [dict get $ideal trough] $h $t $x [dict get $ideal pbfall] [dict get $ideal pbrise]]
    }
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

# Narrowest ideal pulse of shape `ideal` that writes q (a task). Returns
# {lo hi}: hi writes, lo does not, hi - lo <= wres.
proc margins::writesearch {cell netlist cornername q ideal} {
    set p [spice::session [writecircuit $cell $netlist $cornername]]
    try {
        set try [list apply {{p cell cornername q ideal w} {
            lassign [margins::writetrial $cornername $q $w $ideal] src ts tend
            set cmd ""
            dict for {s pts} $src { append cmd [spice::alterpwl $s $pts] }
            append cmd "tran $margins::tstep [format %.5e [expr {$tend + 0.1e-9}]]\n"
            append cmd [margins::writemeas $cornername $q $ts $tend] "destroy all"
            margins::writeok $cell $cornername $q [spice::ask $p $cmd]
        }} $p $cell $cornername $q $ideal]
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

# Every margin of a cell at a corner: a dict (seconds, amperes, coulombs,
# volts). The pulse-width bench first (the write searches take the shapes of
# its pulses), then the four searches as tasks side by side.
proc margins::measure {cell cornername netlist cdl} {
    set info [cellinfo $cell]
    if {![dict exists $info pulse]} { error "$cell has no pulse (cells/library.tcl)" }
    set devs [fightdevs $cell $cdl $netlist]
    lassign [spice::parallel [list [list {} [list margins::pulsebench $cell $netlist $cornername $devs]]]] pw
    set res [spice::parallel [list \
        [list {} [list margins::writesearch $cell $netlist $cornername 1 [dict get $pw ideal q1]]] \
        [list {} [list margins::writesearch $cell $netlist $cornername 0 [dict get $pw ideal q0]]] \
        [list {} [list margins::noisesearch $cell $netlist $cornername 1]] \
        [list {} [list margins::noisesearch $cell $netlist $cornername 0]]]]
    lassign $res w1 w0 n1 n0
    set out [dict create cell $cell corner $cornername pulse_width [dict get $pw width]]
    foreach k {widths peaks troughs ends fail endmax} { dict set out pulse_$k [dict get $pw $k] }
    dict set out ideal [dict get $pw ideal]
    foreach q {q1 q0} { dict set out write_trial $q [trialtimes $cornername [dict get $pw ideal $q]] }
    dict set out fight [dict get $pw fight]
    dict set out write [dict create q1 $w1 q0 $w0]
    dict set out noise [dict create q1 $n1 q0 $n0]
    set wmin [expr {max([lindex $w1 1], [lindex $w0 1])}]
    dict set out write_min $wmin
    dict set out margin [expr {[dict get $pw width] / $wmin - 1}]
    dict set out noise_held [expr {min([lindex $n1 0], [lindex $n0 0])}]
    foreach k {wres wmax nwidth nramp nres qmax pstep tstep pulseband endfrac} { dict set out $k [set margins::$k] }
    return $out
}
# a pulse's verdict in words: "counts" or why it failed
proc margins::verdict {fail} { expr {$fail eq "" ? "counts" : $fail} }

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv cell cornername netlist cdl out
    if {[llength $::argv] != 5} {
        puts stderr "usage: margins.tcl cell corner netlist cell.cdl out.tcl"
        exit 2
    }
    if {[catch {cellinfo $cell} info]} { puts stderr "margins: $info"; exit 2 }
    if {[catch {corner $cornername} err]} { puts stderr "margins: $err"; exit 2 }
    foreach f [list $netlist $cdl] { if {![file exists $f]} { puts stderr "margins: no file $f"; exit 2 } }
    set t [clock milliseconds]
    if {[catch {margins::measure $cell $cornername $netlist $cdl} m]} { puts stderr "margins: $cell $cornername: $m"; exit 1 }
    dict set m seconds [expr {([clock milliseconds] - $t)/1000.0}]
    spice::save $out $m
    set v [dict get [corner $cornername] vdd]
    set pulses [lmap q {q1 q0} {format "%s %s (peak %.0f%%, end %s)" $q [margins::verdict [dict get $m pulse_fail $q]] \
        [expr {100*[dict get $m pulse_peaks $q]/$v}] [expr {[dict get $m pulse_ends $q] eq "" ? "-" : [format "%.0f ps" [expr {[dict get $m pulse_ends $q]*1e12}]]}]}]
    puts [format "margins: %s %s pulse %.0f ps (%s), write %.0f ps, margin %+.0f%%, noise held %.2f fC (%.0f s)" $cell $cornername \
        [expr {[dict get $m pulse_width]*1e12}] [join $pulses {; }] [expr {[dict get $m write_min]*1e12}] [expr {[dict get $m margin]*100}] \
        [expr {[dict get $m noise_held]*1e15}] [dict get $m seconds]]
}
