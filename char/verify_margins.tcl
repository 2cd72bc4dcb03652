#!/usr/bin/env tclsh
# The margins of a pulsed cell (char/margins.tcl) checked by other means:
# decks written here, batch runs (no session), stimuli and criteria of this
# file's own. From char/margins.tcl it takes only what says what a figure is:
# the extracted twins of the fight's CDL devices and the fight's ratio from
# the writer's and keeper's charges (margins::fightdevs, fightratio), and the
# one judgement of a pulse (margins::pulsefail, on what is measured here).
#   write  for each written value, the write trial the margins recorded
#          (the ideal pulses' shape: height, trough and edges; the times of
#          the wide pulse that writes the old value, of D's turn and of the
#          trial pulse), the trial pulse one bisection step (wres) below the
#          search bracket's lo (must not write) and one above its hi (must
#          write). Q is judged a period after the trial
#          pulse's 50% rise, by three criteria:
#            stated    the margins' own (written anew here): Q enters the
#                      10% band of the new rail by then and never leaves it
#            looser    Q crosses 50% towards the new value and never back
#            stricter  as stated, and Q ends within 5% of that rail
#          the bracket holds when the stated criterion fails below it and
#          passes above it, the looser one passes above and the stricter one
#          fails below. (Near the bracket the latch may not have resolved a
#          period later, so the looser one may pass below it and the stricter
#          one fail above it: both are reported.)
#   noise  for each stored value, the charge at the bracket's hi (must flip)
#          and lo (must hold), or qmax where the search found none that flips
#          (must hold). One active edge stores the value, the clock rests, D
#          turns, the current pulse comes a period after the edge. Held: Q's
#          extreme from the injection on stays on its side of 50% and Q ends
#          within 10% of its rail a period later.
#   pulse  the real generator, the bench's clock: each write's pulse in its
#          window (a quarter period before the edge to three quarters after):
#          its width, the time the pulse net spends above 50% (an integral);
#          its end, from the centre of that time (a second integral), or none
#          where the net is still above 50% at the window's end; its peak and
#          the complement's trough; the verdict margins::pulsefail gives on
#          these; and the narrower counted width, the one the margin uses.
#   fight  each write's ratio of the charges over the window found in the deck.
# Prints one line per figure, each with what the margins reported:
#   write q=<q> <w> ps expect pass|fail stated pass|fail looser pass|fail stricter pass|fail
#   noise q=<q> <c> fC expect pass|fail got pass|fail
#   pulse q=<q> width|end reported <x> ps remeasured <y> ps   (end: "-" for none)
#   pulse q=<q> peak|trough reported <x>% remeasured <y>%      (of VDD)
#   pulse q=<q> verdict reported <v> remeasured <v>
#   pulse q=either width reported <x> ps remeasured <y> ps
#   fight q=<q> reported <r>|helps|- remeasured <r>|helps|-
# usage: tclsh char/verify_margins.tcl <cell> <corner> <netlist> <cell.cdl> <margins.tcl> <out.rpt>
source [file join [file dirname [info script]] margins.tcl]

namespace eval verifymargins {
    variable strict 0.05       ;# the stricter write criterion's end band
}

# An instance of the cell as the decks here wire it.
proc verifymargins::dut {cell netlist info} {
    set conn [dict create VPWR vdd VGND 0 VPB vdd VNB 0 \
        [dict get $info clock] clk [dict get $info data] d [dict get $info output] q]
    lassign [asyncpin $info] apin
    if {$apin ne ""} { dict set conn $apin vdd }
    return "[spice::inst dut $netlist $cell $conn]\nCload q 0 $flop::load\n"
}
proc verifymargins::net {n} { return "xdut.[string tolower $n]" }
# a PWL source between nodes `nodes` (a voltage's + and -, a current's from and to)
proc verifymargins::pwl {name nodes pts} {
    return "$name $nodes PWL([join [lmap {t x} $pts {format "%.6e %.6g" $t $x}]])\n"
}
# A ramp from `from` to `to` crossing h at time tc, 10-90% time e: its ends.
proc verifymargins::ramp {from to h tc e} {
    set d [expr {$e/0.8}]
    set t0 [expr {$tc - $d*($h - $from)/double($to - $from)}]
    list $t0 [expr {$t0 + $d}]
}
# A pulse from base to top and back, crossing h at t1 and t2, edges lead and
# trail (10-90%): its points; where the ramps overlap, they meet.
proc verifymargins::pulse {base top h t1 t2 lead trail} {
    lassign [ramp $base $top $h $t1 $lead] a0 a1
    lassign [ramp $top $base $h $t2 $trail] b0 b1
    if {$b0 >= $a1} { return [list $a0 $base $a1 $top $b0 $top $b1 $base] }
    set la [expr {$a1 - $a0}]; set lb [expr {$b1 - $b0}]
    set t [expr {($a0*$lb + $b1*$la)/($la + $lb)}]
    list $a0 $base $t [expr {$base + ($top - $base)*($t - $a0)/$la}] $b1 $base
}
# A clock whose active edges cross 50% at `edges`, each active for half a period.
proc verifymargins::clock {info v P edges} {
    set r [flop::ramp]
    lassign [expr {[dict get $info edge] eq "rise" ? [list 0 $v] : [list $v 0]}] off on
    set pts [list 0 $off]
    foreach e $edges {
        lappend pts [expr {$e - $r/2}] $off [expr {$e + $r/2}] $on [expr {$e + $P/2 - $r/2}] $on [expr {$e + $P/2 + $r/2}] $off
    }
    pwl Vclk "clk 0" $pts
}
# D from v0, changing to each value at its time (50%), flop::ramp edges.
proc verifymargins::data {v v0 changes} {
    set r [flop::ramp]
    set pts [list 0 [expr {$v0*$v}]]
    set cur $v0
    foreach {t x} $changes {
        lappend pts [expr {$t - $r/2}] [expr {$cur*$v}] [expr {$t + $r/2}] [expr {$x*$v}]
        set cur $x
    }
    pwl Vd "d 0" $pts
}
proc verifymargins::deck {cornername netlist body meas tstop tstep} {
    return "[spice::head $cornername $netlist]$body.control\nrun\n$meas.endc\n.tran $tstep [format %.5e $tstop]\n.end\n"
}

# A write deck: the write trial the margins recorded for q (margins'
# `write_trial`: the pulse of wmax that writes !q, D's turn, the trial pulse
# of width w, each of the shape `ideal`). Returns {deck judge}, judge a
# command prefix taking the results.
proc verifymargins::writedeck {cell cornername netlist m q w} {
    set info [cellinfo $cell]
    set v [dict get [corner $cornername] vdd]; set h [expr {$v/2}]
    set P [flop::period $cornername]
    set ideal [dict get $m ideal q$q]
    set times [dict get $m write_trial q$q]
    set tpulse [dict get $times start]
    lassign [dict get $info pulse] pnet pbnet
    set top [dict get $ideal peak]; set bottom [dict get $ideal trough]
    set tend [expr {$tpulse + $P}]
    set ppts [list 0 0]; set bpts [list 0 $v]
    foreach t1 [list [dict get $times old] $tpulse] x [list [dict get $m wmax] $w] {
        set t2 [expr {$t1 + $x}]
        lappend ppts {*}[pulse 0 $top $h $t1 $t2 [dict get $ideal rise] [dict get $ideal fall]]
        lappend bpts {*}[pulse $v $bottom $h $t1 $t2 [dict get $ideal pbfall] [dict get $ideal pbrise]]
    }
    foreach pts [list $ppts $bpts] {
        set t 0
        foreach {x -} [lrange $pts 2 end] {
            if {$x <= $t} { error "$cell $cornername: the ideal pulses ([dict values $ideal]) overlap at the recorded times ([dict values $times])" }
            set t $x
        }
    }
    set body [dut $cell $netlist $info]
    append body "Vclk clk 0 [expr {[dict get $info edge] eq "rise" ? 0 : $v}]\n"
    append body [data $v [expr {!$q}] [list [dict get $times data] $q]]
    append body [pwl Vp "[net $pnet] 0" $ppts] [pwl Vpb "[net $pbnet] 0" $bpts]
    set from [format %.5e [expr {$tpulse - 0.2e-9}]]
    set band [expr {$q ? 0.9*$v : 0.1*$v}]
    lassign [expr {$q ? {RISE FALL} : {FALL RISE}}] towards away
    set meas [format "meas tran qold FIND v(q) AT=%s\nmeas tran qend FIND v(q) AT=%.5e\n" $from $tend]
    append meas "meas tran c1 WHEN v(q)=$h CROSS=1 TD=$from\nmeas tran c2 WHEN v(q)=$h CROSS=2 TD=$from\n"
    append meas "meas tran bin WHEN v(q)=$band $towards=1 TD=$from\nmeas tran bout WHEN v(q)=$band $away=1 TD=$from\n"
    set d [deck $cornername $netlist $body $meas [expr {$tend + 0.05e-9}] $margins::tstep]
    list $d [list verifymargins::writejudge $cell $cornername $q $tend]
}
# The widths a write search's bracket is tried at: one bisection step (the
# margins' wres) below its lo and above its hi. Right at the bracket the
# latch has not resolved a period later and an independent deck may tip
# either way; a step outside, it has.
proc verifymargins::writewidths {m q} {
    lassign [dict get $m write $q] lo hi
    set g [dict get $m wres]
    list [expr {$lo - $g}] [expr {$hi + $g}]
}
# {stated looser stricter}, each 1 for a write
proc verifymargins::writejudge {cell cornername q tend r} {
    variable strict
    set v [dict get [corner $cornername] vdd]
    foreach k {qold qend} { if {![dict exists $r $k]} { error "$cell $cornername: the write deck of Q=$q measured no $k" } }
    set old [dict get $r qold]
    if {$q ? $old > 0.1*$v : $old < 0.9*$v} { error "$cell $cornername: the open latch did not store Q=[expr {!$q}] ([format %.3f $old] V)" }
    set end [dict get $r qend]
    set by [list apply {{r k tend} { expr {[dict exists $r $k] && [dict get $r $k] <= $tend} }}]
    set stated [expr {[{*}$by $r bin $tend] && ![dict exists $r bout] && ($q ? $end >= 0.9*$v : $end <= 0.1*$v)}]
    set looser [expr {[{*}$by $r c1 $tend] && ![{*}$by $r c2 $tend] && ($q ? $end > $v/2 : $end < $v/2)}]
    set stricter [expr {$stated && ($q ? $end >= (1 - $strict)*$v : $end <= $strict*$v)}]
    list $stated $looser $stricter
}

# A noise deck: Q=q stored, then charge qc into the kept node.
proc verifymargins::noisedeck {cell cornername netlist m q qc} {
    set info [cellinfo $cell]
    set v [dict get [corner $cornername] vdd]; set h [expr {$v/2}]
    set P [flop::period $cornername]
    set e $flop::t0
    set ti [expr {$e + $P}]; set tend [expr {$ti + $P}]
    set nw [dict get $m nwidth]; set nr [dict get $m nramp]
    set i [expr {$qc/$nw}]
    set body [dut $cell $netlist $info]
    append body [clock $info $v $P [list $e]]
    append body [data $v $q [list [expr {$e + 0.75*$P}] [expr {!$q}]]]
    # the kept node is Q's complement (Q is its inverter's output): the
    # current pulls it towards Q's value, into it where it holds 0
    set x [net [dict get $info kept]]
    set pts [list 0 0 [expr {$ti - $nr/2}] 0 [expr {$ti + $nr/2}] $i [expr {$ti + $nw - $nr/2}] $i [expr {$ti + $nw + $nr/2}] 0]
    append body [pwl Inoise [expr {$q ? "0 $x" : "$x 0"}] $pts]
    set before [format %.5e [expr {$ti - 0.1e-9}]]
    set meas "meas tran qbefore FIND v(q) AT=$before\nmeas tran xbefore FIND v($x) AT=$before\n"
    append meas [format "meas tran qext %s v(q) FROM=%.5e TO=%.5e\n" [expr {$q ? "MIN" : "MAX"}] [expr {$ti - $nr}] $tend]
    append meas [format "meas tran qend FIND v(q) AT=%.5e\n" $tend]
    set d [deck $cornername $netlist $body $meas [expr {$tend + 0.05e-9}] $margins::tstep]
    list $d [list verifymargins::noisejudge $cell $cornername $q]
}
# 1 where Q held
proc verifymargins::noisejudge {cell cornername q r} {
    set v [dict get [corner $cornername] vdd]
    foreach k {qbefore xbefore qext qend} { if {![dict exists $r $k]} { error "$cell $cornername: the noise deck of Q=$q measured no $k" } }
    lassign [list [dict get $r qbefore] [dict get $r xbefore]] qb xb
    if {!($q ? $qb > 0.9*$v && $xb < 0.1*$v : $qb < 0.1*$v && $xb > 0.9*$v)} {
        error "$cell $cornername: the noise deck did not store Q=$q (Q [format %.3f $qb] V, kept node [format %.3f $xb] V)"
    }
    set ext [dict get $r qext]; set end [dict get $r qend]
    expr {$q ? $ext > $v/2 && $end >= 0.9*$v : $ext < $v/2 && $end <= 0.1*$v}
}

# The pulse deck: edges 0, 1, 2 store 0, 1, 0 (D turns 3/4 of a period after
# each); writes 1 and 2 are read.
proc verifymargins::pulsedeck {cell cornername netlist devs} {
    set info [cellinfo $cell]
    set v [dict get [corner $cornername] vdd]; set h [expr {$v/2}]
    set P [flop::period $cornername]
    set t0 $flop::t0
    lassign [dict get $info pulse] pnet pbnet
    set body [dut $cell $netlist $info]
    append body [clock $info $v $P [list $t0 [expr {$t0 + $P}] [expr {$t0 + 2*$P}]]]
    append body [data $v 0 [list [expr {$t0 + 0.75*$P}] 1 [expr {$t0 + 1.75*$P}] 0]]
    set vecs {}
    dict for {q d} $devs { foreach role {writer keeper} { lappend vecs [dict get $d $role vec] } }
    append body ".save all [join [lsort -unique $vecs]]\n"
    set p [net $pnet]
    set meas "let above = v($p) gt $h\nlet tabove = above * time\n"
    foreach k {1 2} q {1 0} {
        set e [expr {$t0 + $k*$P}]
        set from [format %.5e [expr {$e - $P/4}]]; set to [format %.5e [expr {$e + 3*$P/4}]]
        set d [dict get $devs $q]
        append meas "meas tran w$k INTEG above FROM=$from TO=$to\nmeas tran m$k INTEG tabove FROM=$from TO=$to\n"
        append meas "meas tran pk$k MAX v($p) FROM=$from TO=$to\nmeas tran tb$k MIN v([net $pbnet]) FROM=$from TO=$to\n"
        append meas "meas tran last$k FIND v($p) AT=$to\n"
        append meas [format "meas tran s%d WHEN v(%s)=%g %s=1 TD=%s\n" $k [net [dict get $d writer gate]] $h \
            [expr {[dict get $d writer kind] eq "n" ? "RISE" : "FALL"}] $from]
        append meas [format "meas tran x%d WHEN v(%s)=%g CROSS=1 TD=\$&s%d\n" $k [net [dict get $info kept]] $h $k]
        append meas [format "meas tran qw%d INTEG %s FROM=\$&s%d TO=\$&x%d\n" $k [dict get $d writer vec] $k $k]
        append meas [format "meas tran qk%d INTEG %s FROM=\$&s%d TO=\$&x%d\n" $k [dict get $d keeper vec] $k $k]
    }
    deck $cornername $netlist $body $meas [expr {$t0 + 3*$P}] $margins::pstep
}
# The pulse deck's figures per write: {q1 {width W end E peak V trough V
# fail F fight R} q0 ..}, end {} where none.
proc verifymargins::pulsefigures {cell cornername devs r} {
    set v [dict get [corner $cornername] vdd]
    set P [flop::period $cornername]
    set out {}
    foreach k {1 2} q {1 0} {
        foreach x {w m pk tb last} { if {![dict exists $r $x$k]} { error "$cell $cornername: the pulse deck measured no $x$k" } }
        set e [expr {$flop::t0 + $k*$P}]
        set w [dict get $r w$k]
        # the end: the centre of the time above 50%, plus half of it
        set end [expr {$w > 0 && [dict get $r last$k] <= $v/2 ? [dict get $r m$k]/$w + $w/2 - $e : ""}]
        set pk [dict get $r pk$k]; set tb [dict get $r tb$k]
        set fail [margins::pulsefail $v $pk $tb $end [margins::endbound $cornername]]
        set f "-"
        if {[dict exists $r qw$k] && [dict exists $r qk$k]} {
            set ratio [dict get [margins::fightratio [dict get $devs $q] [dict get $r qw$k] [dict get $r qk$k]] ratio]
            set f [expr {$ratio eq "" ? "helps" : [format %.3f $ratio]}]
        }
        dict set out q$q [dict create width $w end $end peak $pk trough $tb fail $fail fight $f]
    }
    return $out
}
# a reported fight as one word: its ratio, "helps" where the keeper helps, "-" unmeasured
proc verifymargins::fightword {f} {
    if {[dict get $f ratio] ne ""} { return [format %.3f [dict get $f ratio]] }
    expr {[dict get $f keeper] ne "" ? "helps" : "-"}
}
proc verifymargins::ps {t} { expr {$t eq "" ? "-" : [format %.1f [expr {$t*1e12}]]} }

# Every line of the report on margins `m`.
proc verifymargins::verify {cell cornername netlist cdl m} {
    set v [dict get [corner $cornername] vdd]
    set devs [margins::fightdevs $cell $cdl $netlist]
    set decks [list [pulsedeck $cell $cornername $netlist $devs]]
    set what [list pulse]
    foreach q {1 0} {
        # one bisection step outside the bracket (at it the latch is metastable)
        lassign [writewidths $m q$q] lo hi
        foreach w [list $lo $hi] expect {fail pass} {
            lassign [writedeck $cell $cornername $netlist $m $q $w] d judge
            lappend decks $d; lappend what [list write $q $w $expect $judge]
        }
        # where no charge flipped Q, the largest tried must hold
        lassign [dict get $m noise q$q] lo hi
        foreach qc [list $hi $lo] expect {fail pass} {
            if {$qc eq ""} continue
            lassign [noisedeck $cell $cornername $netlist $m $q $qc] d judge
            lappend decks $d; lappend what [list noise $q $qc $expect $judge]
        }
    }
    set word {1 pass 0 fail}
    set lines {}
    foreach r [spice::runall $decks] w $what {
        lassign $w kind q x expect judge
        switch $kind {
            write {
                lassign [{*}$judge $r] stated looser stricter
                lappend lines [format "write q=%d %.1f ps expect %s stated %s looser %s stricter %s" $q [expr {$x*1e12}] $expect \
                    [dict get $word $stated] [dict get $word $looser] [dict get $word $stricter]]
            }
            noise {
                lappend lines [format "noise q=%d %.3f fC expect %s got %s" $q [expr {$x*1e15}] $expect [dict get $word [{*}$judge $r]]]
            }
            pulse {
                set got [pulsefigures $cell $cornername $devs $r]
                set pulselines {}; set fightlines {}; set counted {}
                foreach q {1 0} {
                    set g [dict get $got q$q]
                    lappend pulselines [format "pulse q=%d width reported %s ps remeasured %s ps" $q [ps [dict get $m pulse_widths q$q]] [ps [dict get $g width]]]
                    lappend pulselines [format "pulse q=%d end reported %s ps remeasured %s ps" $q [ps [dict get $m pulse_ends q$q]] [ps [dict get $g end]]]
                    foreach {x key} {peak pulse_peaks trough pulse_troughs} {
                        lappend pulselines [format "pulse q=%d %s reported %.1f%% remeasured %.1f%%" $q $x \
                            [expr {100*[dict get $m $key q$q]/$v}] [expr {100*[dict get $g $x]/$v}]]
                    }
                    lappend pulselines "pulse q=$q verdict reported [margins::verdict [dict get $m pulse_fail q$q]] remeasured [margins::verdict [dict get $g fail]]"
                    lappend fightlines "fight q=$q reported [fightword [dict get $m fight q$q]] remeasured [dict get $g fight]"
                    lappend counted [expr {[dict get $g fail] eq "" ? [dict get $g width] : 0}]
                }
                lappend pulselines [format "pulse q=either width reported %s ps remeasured %s ps" [ps [dict get $m pulse_width]] [ps [tcl::mathfunc::min {*}$counted]]]
                lappend lines {*}$pulselines {*}$fightlines
            }
        }
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv cell cornername netlist cdl mfile out
    if {[llength $::argv] != 6} {
        puts stderr "usage: verify_margins.tcl cell corner netlist cell.cdl margins.tcl out.rpt"
        exit 2
    }
    if {[catch {cellinfo $cell} info]} { puts stderr "verify_margins: $info"; exit 2 }
    if {[catch {corner $cornername} err]} { puts stderr "verify_margins: $err"; exit 2 }
    foreach f [list $netlist $cdl $mfile] { if {![file exists $f]} { puts stderr "verify_margins: no file $f"; exit 2 } }
    set h [open $mfile]; set m [read $h]; close $h
    if {[dict get $m cell] ne $cell || [dict get $m corner] ne $cornername} {
        puts stderr "verify_margins: $mfile is for [dict get $m cell] at [dict get $m corner]"; exit 2
    }
    set t [clock milliseconds]
    if {[catch {verifymargins::verify $cell $cornername $netlist $cdl $m} lines]} { puts stderr "verify_margins: $cell $cornername: $lines"; exit 1 }
    spice::save $out "verify: $cell $cornername\n[join $lines \n]"
    puts [format "verify_margins: %s %s: %d lines (%.0f s)" $cell $cornername [llength $lines] [expr {([clock milliseconds] - $t)/1000.0}]]
}
