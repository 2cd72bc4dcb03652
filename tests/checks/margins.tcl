# Margins (char/margins.tcl, mk/margins.mk) of every cell with a pulse, at
# every corner: the pulse there and both values written by the ideal pulse;
# the same figures again as fresh decks (verify_<corner>.rpt): the write and
# hold criteria at their limits, the pulse widths and fights measured another
# way; their twin, a margins result that misreports each; the tolerances
# just inside and just past (tests/cases/verify.tcl); the planted fault of use
# case 3, P1 shrunk: LVS clean against its own CDL, yet its margin and its
# capture fail.
namespace eval margins_check {
    # a re-measured pulse width agrees within 5 ps (five time steps of the
    # pulse-width bench), a fight's ratio within 5%
    variable pulse_tol 5.0
    variable fight_tol 0.05
}

# the generator makes a pulse, and the ideal pulse writes both values (at
# ss: the tristate overturns the keeper for both) and the kept node holds
# some charge
proc margins_measured {file} {
    set m [slurp $file]
    set why {}
    if {[dict get $m pulse_width] <= 0} { lappend why "no pulse (collapsed)" }
    foreach q {q1 q0} {
        lassign [dict get $m write $q] lo hi
        if {!($hi > $lo && $hi - $lo <= [dict get $m wres] + 1e-15)} { lappend why "no write of $q" }
        lassign [dict get $m noise $q] lo hi
        if {!($lo > 0)} { lappend why "no charge held with $q" }
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why {; }] : [format "pulse %.0f ps, write %.0f ps" \
        [expr {[dict get $m pulse_width]*1e12}] [expr {[dict get $m write_min]*1e12}]]}]
}
# One line of a verify report agrees: a limit trial gave what its side of
# the limit must; a re-measured figure is within its tolerance of the
# reported one (a fight's "helps" only with "helps").
proc verify_line {line} {
    if {[regexp {^(write|noise) q=\d .* expect (\w+) got (\w+)$} $line - - e g]} { return [expr {$e eq $g}] }
    if {[regexp {^pulse q=\S+ reported (\S+) ps remeasured (\S+) ps$} $line - a b]} {
        return [expr {abs($a - $b) <= $margins_check::pulse_tol + 1e-9}]
    }
    if {[regexp {^fight q=\S+ reported (\S+) remeasured (\S+)$} $line - a b]} {
        if {![string is double -strict $a] || ![string is double -strict $b]} { return [expr {$a eq $b && $a ne "-"}] }
        return [expr {abs($a - $b) <= $margins_check::fight_tol*abs($a) + 1e-9}]
    }
    error "unreadable line: $line"
}
# Every line of the kinds given agrees; for limits, write trials for both values.
proc verify_agree {rpt kinds} {
    set lines [lsearch -all -inline -regexp [split [slurp $rpt] \n] "^([join $kinds |]) "]
    if {![llength $lines]} { return [list 0 "no $kinds lines in $rpt"] }
    if {"write" in $kinds && [llength [lsearch -all -regexp $lines {^write q=1 }]] * [llength [lsearch -all -regexp $lines {^write q=0 }]] == 0} {
        return [list 0 "write trials for one value only"]
    }
    set bad {}
    foreach l $lines { if {![verify_line $l]} { lappend bad $l } }
    list [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "[llength $lines] lines agree"}]
}
proc verify_case {line} { list [verify_line $line] $line }
# a margin goal of char/goals.tcl met by a margins result
proc margin_goal {cell id file} {
    set g [goals::judge $cell $id [slurp $file]]
    list [dict get $g met] "[dict get $g figure]: [dict get $g measured] (goal [dict get $g goal])"
}

set verify_kinds {limits {write noise} "pulse width re-measured" pulse "fight re-measured" fight}
foreach cell [dict keys $::library] {
    if {![dict exists $::library $cell pulse]} continue
    foreach k [concat [cornernames $::corners] [cornernames $::probe_corners]] {
        check "$cell margins measured at $k" 1 margins_measured build/$cell/margins_$k.tcl
        foreach {what kinds} $verify_kinds {
            check "$cell margins $what at $k" 1 verify_agree build/$cell/verify_$k.rpt $kinds
        }
    }
}
foreach {what kinds} $verify_kinds {
    check "cedar_pdff_1 margins $what at ss_100C_1v60, each figure misreported" 0 verify_agree build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt $kinds
}
source tests/cases/verify.tcl
foreach {name line expect} $::verify_cases {
    check "margins verify line, $name" $expect verify_case $line
}
# the planted fault (at ss_n40C_1v60 even the intact generator's pulse lasts
# until the clock falls: the fault shows at ss_100C_1v60)
set p1 build/damage/p1_shrunk/cedar_pdff_1
check "cedar_pdff_1 with P1 shrunk: lvs against its own CDL" 1 lvs_match $p1/lvs.rpt cedar_pdff_1
check "cedar_pdff_1 margins measured at ss_100C_1v60, P1 shrunk" 0 margins_measured $p1/margins_ss_100C_1v60.tcl
check "cedar_pdff_1 write margin at ss_100C_1v60, P1 shrunk" 0 margin_goal cedar_pdff_1 margin_ss100 $p1/margins_ss_100C_1v60.tcl
check "cedar_pdff_1 capture with P1 shrunk" 0 capture_match $p1/capture.rpt
