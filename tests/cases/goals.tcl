# Each kind of goal of char/goals.tcl judged from made-up measurements at its
# limit and one ulp (the next double) past it: the verdict of goals::judge,
# which the datasheets, the list and its checks all take. The figures are
# chosen so that the value judged is exact (ratios over 1.0).
#   name  cell  goal  measurements (as goals::judge reads them)  1: met, 0: missed
# the double next to x towards +inf (dir 1) or -inf (dir -1)
proc nextafter {x dir} {
    set x [expr {double($x)}]
    if {$x == 0} { return [expr {$dir * 4.9406564584124654e-324}] }
    binary scan [binary format Q $x] W b
    incr b [expr {($x > 0) == ($dir > 0) ? 1 : -1}]
    binary scan [binary format W $b] Q y
    return $y
}
set ::goal_cases [list \
    "ratio at its limit"            cedar_pdff_1 area   [list cell {area 1.0} ref {area 1.0}] 1 \
    "ratio one ulp past its limit"  cedar_pdff_1 area   [list cell [list area [nextafter 1.0 1]] ref {area 1.0}] 0 \
    "ratio 0.60 at its limit"       cedar_pdff_1 tsq_tt [list cell {sum 0.60} ref {sum 1.0}] 1 \
    "ratio one ulp past 0.60"       cedar_pdff_1 tsq_tt [list cell [list sum [nextafter 0.60 1]] ref {sum 1.0}] 0 \
    "setup one ulp below zero"      cedar_pdff_1 setup  [list cell [list setup [nextafter 0 -1]]] 1 \
    "setup at zero"                 cedar_pdff_1 setup  [list cell {setup 0.0}] 0 \
    "Dmin at its limit"             cedar_pdff_1 dmin   [list cell {dmin 0.0} ref {dmin -1e-10}] 1 \
    "Dmin one ulp past its limit"   cedar_pdff_1 dmin   [list cell [list dmin [nextafter 0 1]] ref {dmin -1e-10}] 0 \
    "load at the kit's"             cedar_pdff_1 load   [list maxcap 0.16 kitcap 0.16] 1 \
    "load one ulp short"            cedar_pdff_1 load   [list maxcap [nextafter 0.16 -1] kitcap 0.16] 0 \
    "margin at its limit"           cedar_pdff_1 margin_ss100 [list margin 0.30 pulse_width 390e-12 write_min 300e-12] 1 \
    "margin one ulp short"          cedar_pdff_1 margin_ss100 [list margin [nextafter 0.30 -1] pulse_width 390e-12 write_min 300e-12] 0 \
    "margin 0 at tt, its limit"     cedar_pdff_1 margin_tt [list margin 0.0 pulse_width 300e-12 write_min 300e-12] 1 \
    "margin one ulp below 0 at tt"  cedar_pdff_1 margin_tt [list margin [nextafter 0 -1] pulse_width 300e-12 write_min 300e-12] 0 \
    "margin of a failed pulse"      cedar_pdff_1 margin_ff [list margin -1.0 pulse_width 0 write_min 300e-12 pulse_fail {q1 {} q0 runt}] 0 \
    "capture matched"               cedar_pdff_1 capture_ss_n40C {capture "capture: cedar_pdff_1 ss_n40C_1v60 40 bits, load 5 fF: match"} 1 \
    "capture mismatched"            cedar_pdff_1 capture_ss_n40C {capture "capture: cedar_pdff_1 ss_n40C_1v60 40 bits, load 5 fF: MISMATCH"} 0 \
]
