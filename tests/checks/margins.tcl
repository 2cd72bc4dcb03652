# Margins (char/margins.tcl, mk/margins.mk) of every cell with a pulse, at
# every corner: the figures complete and consistent with the one judgement of
# a pulse; the same figures checked by char/verify_margins.tcl, decks and
# criteria of its own (verify_<corner>.rpt): each search's bracket on both
# sides by a looser and a stricter write criterion, the noise at every
# corner, the pulses (width, end, peak, trough, verdict) and fights measured
# another way. Planted: that judgement just inside and just past each of its
# limits (tests/cases/pulse.tcl); a margins result that misreports each
# figure (tests/cases/misreport.tcl); report lines just inside and past each
# tolerance, and reports missing a line or with one wrong line
# (tests/cases/verify.tcl); the fault of use case 3, P1 shrunk: LVS clean
# against its own CDL, P1's length wrong against the cell's, its pulse
# collapsed, its margin missed and its capture wrong.
source char/verify_margins.tcl
namespace eval margins_check {
    # a re-measured pulse width or end agrees within 5 ps (five time steps of
    # the pulse bench), a peak or trough within 1 point of VDD (a tenth of the
    # band a pulse must reach), a fight's ratio within 5%
    variable pulse_tol 5.0
    variable level_tol 1.0
    variable fight_tol 0.05
}

# a pulse's figures in words
proc pulse_words {m q v} {
    set end [dict get $m pulse_ends $q]
    format "P peaks at %.1f%% of VDD, PB falls to %.1f%%, the pulse ends %s" [expr {100*[dict get $m pulse_peaks $q]/$v}] \
        [expr {100*[dict get $m pulse_troughs $q]/$v}] \
        [expr {$end eq "" ? "never in its window" : [format "%.0f ps after the edge (at most %.0f)" [expr {$end*1e12}] [expr {[dict get $m pulse_endmax]*1e12}]]}]
}
# The judgement of one pulse (margins::pulsefail) on made-up figures.
proc pulse_case {v peak trough end endmax} {
    set fail [margins::pulsefail $v $peak $trough $end $endmax]
    list [expr {$fail eq ""}] [format "%s: peak %.17g V, trough %.17g V, end %s s (VDD %s V, bound %.17g s)" \
        [margins::verdict $fail] $peak $trough [expr {$end eq "" ? "none" : [format %.17g $end]}] $v $endmax]
}
# Both of a cell's pulses count (margins, a dict).
proc pulses_count {m} {
    set v [dict get [corner [dict get $m corner]] vdd]
    set why {}; set bad 0
    foreach q {q1 q0} {
        set fail [dict get $m pulse_fail $q]
        if {$fail ne ""} { incr bad }
        lappend why "$q: [margins::verdict $fail] ([pulse_words $m $q $v])"
    }
    list [expr {!$bad}] [join [lmap w $why {expr {$bad && [string match "*: counts *" $w] ? [continue] : $w}}] "; "]
}
proc pulse_counted {file} { pulses_count [slurp $file] }

# The margins are complete and agree with themselves: each pulse's verdict
# is the one judgement's on its figures, the pulse width the narrower counted
# one, each write bracket one step wide, each noise bracket one ratio wide
# (or qmax held), the minimum write width and the margin from them.
proc margins_measured {file} {
    set m [slurp $file]
    set k [dict get $m corner]
    set v [dict get [corner $k] vdd]
    set why {}
    if {[dict get $m pulse_endmax] != [margins::endbound $k]} { lappend why "the bound on the end is [dict get $m pulse_endmax], not [margins::endbound $k]" }
    set counted {}
    foreach q {q1 q0} {
        set should [margins::pulsefail $v [dict get $m pulse_peaks $q] [dict get $m pulse_troughs $q] [dict get $m pulse_ends $q] [margins::endbound $k]]
        set said [dict get $m pulse_fail $q]
        if {$said ne $should} { lappend why "$q: verdict '[margins::verdict $said]' where its figures give '[margins::verdict $should]' ([pulse_words $m $q $v])" }
        lappend counted [expr {$said eq "" ? [dict get $m pulse_widths $q] : 0}]
        foreach x {peak trough rise fall pbfall pbrise} {
            if {![string is double -strict [dict get $m ideal $q $x]]} { lappend why "$q: no ideal pulse $x" }
        }
        foreach x {old data start} {
            if {![string is double -strict [dict get $m write_trial $q $x]]} { lappend why "$q: no write trial time $x" }
        }
        lassign [dict get $m write $q] lo hi
        if {!($lo >= 0 && $hi > $lo && $hi - $lo <= [dict get $m wres] + 1e-15)} { lappend why "$q: no write bracket ($lo, $hi)" }
        lassign [dict get $m noise $q] lo hi
        if {!($lo > 0 && ($hi eq "" ? $lo == [dict get $m qmax] : $hi > $lo && $hi/$lo <= [dict get $m nres]*(1 + 1e-9)))} {
            lappend why "$q: no noise bracket ($lo, $hi)"
        }
    }
    if {[dict get $m pulse_width] != [tcl::mathfunc::min {*}$counted]} {
        lappend why "pulse width [dict get $m pulse_width], the narrower counted pulse [tcl::mathfunc::min {*}$counted]"
    }
    set wmin [expr {max([lindex [dict get $m write q1] 1], [lindex [dict get $m write q0] 1])}]
    if {[dict get $m write_min] != $wmin} { lappend why "minimum write width [dict get $m write_min], the brackets give $wmin" }
    if {abs([dict get $m margin] - ([dict get $m pulse_width]/$wmin - 1)) > 1e-12} { lappend why "margin [dict get $m margin] is not pulse / write - 1" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why {; }] : [format "pulse %.0f ps (%s), write %.0f ps" \
        [expr {[dict get $m pulse_width]*1e12}] [join [lmap q {q1 q0} {format "%s %s" $q [margins::verdict [dict get $m pulse_fail $q]]}] ", "] \
        [expr {[dict get $m write_min]*1e12}]]}]
}

# One line of a verify report agrees: a limit trial gave what its side of
# the limit must, by each criterion; a re-measured figure is within its
# tolerance of the reported one ("-", no end, only with "-"; a fight's
# "helps" only with "helps"; a verdict only with itself). {ok why}.
proc verify_line {line} {
    set tol [list apply {{name a b unit tol what} {
        if {$a eq "-" || $b eq "-"} { return [list [expr {$a eq $b}] "$name: reported $a$unit, remeasured $b$unit"] }
        set ok [expr {abs($a - $b) <= $tol + 1e-9}]
        list $ok "$name: reported $a$unit, remeasured $b$unit[expr {$ok ? "" : " (more than $what apart)"}]"
    }}]
    # the stated criterion as expected; the looser one passes where a write
    # is expected, the stricter one fails where none is
    if {[regexp {^(write q=\d \S+ ps) expect (pass|fail) stated (pass|fail) looser (pass|fail) stricter (pass|fail)$} $line - name e c l s]} {
        set ok [expr {$c eq $e && ($e eq "pass" ? $l eq "pass" : $s eq "fail")}]
        return [list $ok "$name: expect $e, stated $c, looser $l, stricter $s"]
    }
    if {[regexp {^(noise q=\d \S+ fC) expect (pass|fail) got (pass|fail)$} $line - name e g]} {
        return [list [expr {$e eq $g}] "$name: expect $e, got $g"]
    }
    if {[regexp {^(pulse q=\S+ (?:width|end)) reported (\S+) ps remeasured (\S+) ps$} $line - name a b]} {
        return [{*}$tol $name $a $b " ps" $margins_check::pulse_tol "$margins_check::pulse_tol ps"]
    }
    if {[regexp {^(pulse q=\d (?:peak|trough)) reported (\S+)% remeasured (\S+)%$} $line - name a b]} {
        return [{*}$tol $name $a $b % $margins_check::level_tol "$margins_check::level_tol point of VDD"]
    }
    if {[regexp {^(pulse q=\d verdict) reported (.+) remeasured (.+)$} $line - name a b]} {
        return [list [expr {$a eq $b}] "$name: reported $a, remeasured $b"]
    }
    if {[regexp {^(fight q=\d) reported (\S+) remeasured (\S+)$} $line - name a b]} {
        set why "$name: reported $a, remeasured $b"
        if {![string is double -strict $a] || ![string is double -strict $b]} { return [list [expr {$a eq $b && $a ne "-"}] $why] }
        set ok [expr {abs($a - $b) <= $margins_check::fight_tol*abs($a) + 1e-9}]
        return [list $ok "$why[expr {$ok ? "" : " (more than [expr {100*$margins_check::fight_tol}]% apart)"}]"]
    }
    list 0 "unreadable line: $line"
}
proc verify_case {line} { verify_line $line }

# A verify report (text) on margins m, for one kind of line: limits (write
# and noise), pulse or fight. It holds every line of that kind the margins
# call for (the write trials at each value's bracket, the noise trials at
# each stored value's bracket or at qmax where it held, each pulse figure,
# each fight) and each of its lines agrees.
proc verify_judge {text m kind} {
    set lines [split [string trim $text] \n]
    set cell [dict get $m cell]; set k [dict get $m corner]
    if {[lindex $lines 0] ne "verify: $cell $k"} { return [list 0 "not a verify report of $cell at $k: [lindex $lines 0]"] }
    set want {}
    foreach q {1 0} {
        switch $kind {
            limits {
                lassign [verifymargins::writewidths $m q$q] lo hi
                foreach w [list $lo $hi] e {fail pass} {
                    set x [format %.1f [expr {$w*1e12}]]
                    lappend want "write q=$q $x ps expect $e " "write line for Q=$q at $x ps (expect $e)"
                }
                lassign [dict get $m noise q$q] lo hi
                foreach c [list $lo $hi] e {pass fail} {
                    if {$c eq ""} continue
                    set x [format %.3f [expr {$c*1e15}]]
                    lappend want "noise q=$q $x fC expect $e " "noise line for Q=$q at $x fC (expect $e)"
                }
            }
            pulse { foreach x {width end peak trough verdict} { lappend want "pulse q=$q $x " "pulse q=$q $x line" } }
            fight { lappend want "fight q=$q " "fight q=$q line" }
            default { error "no kind $kind of verify line" }
        }
    }
    if {$kind eq "pulse"} { lappend want "pulse q=either width " "pulse q=either width line" }
    set prefix [dict get {limits {^(write|noise) } pulse {^pulse } fight {^fight }} $kind]
    set mine [lsearch -all -inline -regexp [lrange $lines 1 end] $prefix]
    set why {}
    foreach {p desc} $want {
        if {[llength [lsearch -all -glob $mine "$p*"]] != 1} { lappend why "no $desc" }
    }
    foreach l $mine {
        lassign [verify_line $l] ok w
        if {!$ok} { lappend why $w }
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why {; }] : "[llength $mine] lines agree"}]
}
proc verify_agree {rpt mfile kind} { verify_judge [slurp $rpt] [slurp $mfile] $kind }
# a margin goal of char/goals.tcl met by a margins result
proc margin_goal {cell id file} {
    set g [goals::judge $cell $id [slurp $file]]
    list [dict get $g met] "[dict get $g figure]: [dict get $g measured] (goal [dict get $g goal])"
}

set verify_kinds {limits limits "pulses re-measured" pulse "fights re-measured" fight}
foreach cell [dict keys $::library] {
    if {![dict exists $::library $cell pulse]} continue
    foreach k [concat [cornernames $::corners] [cornernames $::probe_corners]] {
        set b build/$cell
        check "$cell margins measured at $k" 1 margins_measured $b/margins_$k.tcl
        foreach {what kind} $verify_kinds {
            check "$cell margins $what at $k" 1 verify_agree $b/verify_$k.rpt $b/margins_$k.tcl $kind
        }
    }
}
# the twin: a margins result that misreports each figure (tests/cases/misreport.tcl)
set mis build/damage/margins/cedar_pdff_1
fault "cedar_pdff_1 margins measured at ss_100C_1v60, each figure misreported" \
    {q[01]: verdict 'runt' where its figures give 'counts'} margins_measured $mis/margins_ss_100C_1v60.tcl
foreach {what kind term} {
    "write bracket"  limits {write q=\d \S+ ps: expect pass, stated fail, }
    "noise bracket"  limits {noise q=\d \S+ fC: expect pass, got fail}
    "pulse widths"   pulse  {pulse q=[01] width: reported \S+ ps, remeasured \S+ ps \(more than}
    "pulse ends"     pulse  {pulse q=[01] end: reported \S+ ps, remeasured \S+ ps}
    "pulse peaks"    pulse  {pulse q=[01] peak: reported \S+%, remeasured \S+% \(more than}
    "pulse troughs"  pulse  {pulse q=[01] trough: reported \S+%, remeasured \S+% \(more than}
    "pulse verdicts" pulse  {pulse q=[01] verdict: reported runt, remeasured counts}
    "pulse width"    pulse  {pulse q=either width: reported \S+ ps, remeasured \S+ ps \(more than}
    "fights"         fight  {fight q=[01]: reported [0-9.]+, remeasured \S+}
} {
    fault "cedar_pdff_1 margins at ss_100C_1v60, the $what misreported" $term verify_agree $mis/verify_ss_100C_1v60.rpt $mis/margins_ss_100C_1v60.tcl $kind
}
# the write brackets moved by half a bisection step, inside the verifier's
# step: its trials still fall either side of the true bracket
set in build/damage/margins_inside/cedar_pdff_1
check "cedar_pdff_1 margins at ss_100C_1v60, the write brackets half a step low" 1 verify_agree $in/verify_ss_100C_1v60.rpt $in/margins_ss_100C_1v60.tcl limits
# each line's tolerance and criterion, just inside and just past; reports
# missing a line, or with one line wrong
source tests/cases/verify.tcl
foreach {name line term} $::verify_cases {
    if {$term eq ""} { check "margins verify line, $name" 1 verify_case $line } else { fault "margins verify line, $name" $term verify_case $line }
}
foreach {name text m kind term} $::verify_reports {
    if {$term eq ""} { check "margins verify report, $name" 1 verify_judge $text $m $kind } else { fault "margins verify report, $name" $term verify_judge $text $m $kind }
}
# the judgement of a pulse just inside and just past each limit
source tests/cases/pulse.tcl
foreach {name fail args} $::pulse_cases {
    if {$fail eq ""} { check "pulse judgement, $name" 1 pulse_case {*}$args } else { fault "pulse judgement, $name" "^$fail: " pulse_case {*}$args }
}
fault "a cell's pulses, the write-0 one a runt" {^q0: runt \([^;]*$} pulses_count $::pulse_margins
# the planted fault of use case 3, P1 shrunk (tests/cases/damage.tcl): drawn
# and described alike, so LVS matches its own CDL and P1's length differs
# from the cell's; the benches must catch it at ss_100C_1v60 (at
# ss_n40C_1v60 even the intact generator's pulse is not ended)
set p1 build/damage/p1_shrunk/cedar_pdff_1
check "cedar_pdff_1 with P1 shrunk: lvs against its own CDL" 1 lvs_match $p1/lvs.rpt cedar_pdff_1
fault "cedar_pdff_1 with P1 shrunk: lvs against the cell's CDL" \
    {property errors: layout sky130_fd_pr__pfet_01v8_hvt:\S+ [lL]=1\.0 / reference sky130_fd_pr__pfet_01v8_hvt:P1 L=0\.15} lvs_match $p1/lvs_original.rpt cedar_pdff_1
fault "cedar_pdff_1 pulses at ss_100C_1v60, P1 shrunk" {^q[01]: collapsed \(} pulse_counted $p1/margins_ss_100C_1v60.tcl
fault "cedar_pdff_1 write margin at ss_100C_1v60, P1 shrunk" {^write margin at ss_100C_1v60: -100% \(pulse 0 ps: q1 collapsed, q0 collapsed,} \
    margin_goal cedar_pdff_1 margin_ss100 $p1/margins_ss_100C_1v60.tcl
fault "cedar_pdff_1 capture with P1 shrunk" {: MISMATCH; ngspice Q differs at bit \d+} capture_match $p1/capture.rpt
